* ----------------------------------------------------------------------------
* netlist_no_subckt.spice    Devices with no subcircuit around them
* ----------------------------------------------------------------------------

XM1    OUT  IN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1
