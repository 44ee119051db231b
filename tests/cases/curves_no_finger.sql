-- ----------------------------------------------------------------------------
-- curves_no_finger.sql    The tiny table without its 1 um fingers
-- ----------------------------------------------------------------------------

DELETE FROM point WHERE finger_nm = 1000;
UPDATE meta SET value = '500' WHERE key = 'finger_nm';
