-- ----------------------------------------------------------------------------
-- curves_no_length.sql    A length in the meta without its points
-- ----------------------------------------------------------------------------

UPDATE meta SET value = '500 1000 2000' WHERE key = 'length_nm';
