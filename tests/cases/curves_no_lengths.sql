-- ----------------------------------------------------------------------------
-- curves_no_lengths.sql    A header without its lengths
-- ----------------------------------------------------------------------------

DELETE FROM meta WHERE key = 'length_nm';
