* ----------------------------------------------------------------------------
* netlist_open.spice    A subcircuit that is never closed
* ----------------------------------------------------------------------------

.subckt open IN OUT VSS
XM1    OUT  IN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1
