* ----------------------------------------------------------------------------
* netlist_multiplier.spice    A multiplier on an instance line
* ----------------------------------------------------------------------------

.subckt multiplier IN OUT VSS
XM1    OUT  IN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1 m=3
.ends multiplier
