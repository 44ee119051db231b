* noise_csa.spice    Schematic csa for the device names

.subckt csa IN OUT VF VBP_CSA BWLIM VDDA VSS
XM1   MID     IN       VSS    VSS    sg13_lv_nmos w=1u l=0.75u ng=1
XM2   OUT     IN       MID    VSS    sg13_lv_nmos w=3.04u l=1u ng=1
XMP   OUT     VBP_CSA  VDDA   VDDA   sg13_lv_pmos w=6.96u l=5u ng=2
XCF   IN      OUT      cap_cmim w=1.15u l=1.15u
.ends csa
