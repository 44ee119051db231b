-- ----------------------------------------------------------------------------
-- curves_pmos.sql    A PMOS header on the tiny table
-- ----------------------------------------------------------------------------

UPDATE meta SET value = 'sg13_lv_pmos' WHERE key = 'device';
UPDATE meta SET value = 'pmos'         WHERE key = 'type';
