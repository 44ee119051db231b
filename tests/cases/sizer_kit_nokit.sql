-- ----------------------------------------------------------------------------
-- sizer_kit_nokit.sql    A table whose meta names another kit
-- ----------------------------------------------------------------------------

UPDATE meta SET value = 'nokit' WHERE key = 'kit';
