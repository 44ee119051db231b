-- ----------------------------------------------------------------------------
-- sizer_negated.sql    One curve with its drain current negated
-- ----------------------------------------------------------------------------

UPDATE point SET ids = -ids
    WHERE finger_nm = 1000 AND length_nm = 500 AND vsb_mv = 0 AND vds_mv = 500;
