* ----------------------------------------------------------------------------
* netlist_source.spice    A lower-case ideal source inside the subcircuit
* ----------------------------------------------------------------------------

.SUBCKT source IN OUT VSS
XM1    OUT  IN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1
vbias  IN   VSS  0.4
.ENDS source
