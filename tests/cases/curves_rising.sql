-- ----------------------------------------------------------------------------
-- curves_rising.sql    A 1 um curve whose gm/ID peaks at its last point
-- ----------------------------------------------------------------------------

UPDATE point SET gm = ids * (40 + vgs_mv / 100.0)
    WHERE finger_nm = 1000 AND length_nm = 1000 AND vsb_mv = 0 AND vds_mv = 600;
