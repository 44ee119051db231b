-- ----------------------------------------------------------------------------
-- sizer_type_pmos.sql    An NMOS table whose meta gives type pmos
-- ----------------------------------------------------------------------------

UPDATE meta SET value = 'pmos' WHERE key = 'type';
