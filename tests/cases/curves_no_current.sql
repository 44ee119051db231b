-- ----------------------------------------------------------------------------
-- curves_no_current.sql    No current, then a negative one, on a curve
-- ----------------------------------------------------------------------------

-- The negative current at VGS 0.1 V comes with a negative gm, so its gm/ID
-- stays the curve's peak and only the sign of ID can leave it out.

UPDATE point SET ids = 0
    WHERE finger_nm = 1000 AND length_nm = 1000 AND vsb_mv = 0 AND vds_mv = 600 AND vgs_mv = 0;
UPDATE point SET ids = -ids, gm = -gm
    WHERE finger_nm = 1000 AND length_nm = 1000 AND vsb_mv = 0 AND vds_mv = 600 AND vgs_mv = 100;
