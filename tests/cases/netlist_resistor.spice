* ----------------------------------------------------------------------------
* netlist_resistor.spice    An ideal resistor inside the subcircuit
* ----------------------------------------------------------------------------

.subckt resistor IN OUT VSS
XM1    OUT  IN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1
R1     IN   OUT  1k
.ends resistor
