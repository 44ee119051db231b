* ----------------------------------------------------------------------------
* netlist_clean.spice    Kit devices only, with look-alike names
* ----------------------------------------------------------------------------

.subckt clean IN OUT VDDA VSS
* R1 IN OUT 1k
XM1_1  OUT  IN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1
XM1_2  OUT  IN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1
XMP    OUT  IN   VDDA  VDDA  sg13_lv_pmos w=1u l=4u
+ ng=2
XRB    OUT  MID  VSS   rppd w=0.5u l=2.5u
XCF    IN   MID  cap_cmim w=1.6u l=1.6u
.ends clean
