* ----------------------------------------------------------------------------
* netlist_continued.spice    A multiplier on a continuation line
* ----------------------------------------------------------------------------

.subckt continued IN OUT VSS
XM1    OUT  IN   VSS   VSS   sg13_lv_nmos w=2u l=1u
+ ng=1 M = 2
.ends continued
