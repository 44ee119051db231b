* ----------------------------------------------------------------------------
* netlist_outside.spice    An ideal resistor outside the subcircuit
* ----------------------------------------------------------------------------

.subckt outside IN OUT VSS
XM1    OUT  IN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1
.ends outside

R1     IN   OUT  1k
