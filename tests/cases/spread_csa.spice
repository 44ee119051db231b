* ----------------------------------------------------------------------------
* spread_csa.spice    Small csa with look-alike names and mm_ok set
* ----------------------------------------------------------------------------

.subckt csa IN OUT VF VBP_CSA BWLIM VDDA VSS
* XM9 IN OUT VSS VSS sg13_lv_nmos w=1u l=1u
XM1   MID     IN       VSS    VSS    sg13_lv_nmos w=1u l=0.75u ng=1
XM2   OUT     IN       MID    VSS    sg13_lv_nmos w=3.04u l=1u ng=1
XM10  MID     IN       VSS    VSS    sg13_lv_nmos w=1u l=1u ng=1
XMP   OUT     VBP_CSA  VDDA   VDDA   sg13_lv_pmos w=8.68u l=8u ng=2 mm_ok=1
XCF   IN      OUT      cap_cmim w=1.15u l=1.15u
XMF   OUT     VF       IN     VSS    sg13_lv_nmos w=1.19u l=8u
+ ng=1 mm_ok = 1
XRB   BW      VSS      rppd w=0.5u l=2u
XBUF  BW      OUT      VSS    buffer
.ends csa
