-- ----------------------------------------------------------------------------
-- curves_no_vsb.sql    The tiny table without its VSB 0 points
-- ----------------------------------------------------------------------------

DELETE FROM point WHERE vsb_mv = 0;
UPDATE meta SET value = '200' WHERE key = 'vsb_mv';
