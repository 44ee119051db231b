-- ----------------------------------------------------------------------------
-- curves_text.sql    A word in place of a current
-- ----------------------------------------------------------------------------

UPDATE point SET ids = 'none'
    WHERE finger_nm = 1000 AND length_nm = 500 AND vsb_mv = 0 AND vds_mv = 600 AND vgs_mv = 300;
