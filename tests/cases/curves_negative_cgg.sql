-- ----------------------------------------------------------------------------
-- curves_negative_cgg.sql    A negative gate capacitance on the falling range
-- ----------------------------------------------------------------------------

UPDATE point SET cgg = -cgg
    WHERE finger_nm = 1000 AND length_nm = 500 AND vsb_mv = 0 AND vds_mv = 600 AND vgs_mv = 400;
