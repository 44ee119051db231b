-- ----------------------------------------------------------------------------
-- curves_no_vds.sql    The tiny table without its VDS 0.6 V points
-- ----------------------------------------------------------------------------

DELETE FROM point WHERE vds_mv = 600;
UPDATE meta SET value = '500' WHERE key = 'vds_mv';
