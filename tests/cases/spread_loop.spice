* ----------------------------------------------------------------------------
* spread_loop.spice    Small leakage loop with a repeated device
* ----------------------------------------------------------------------------

.subckt leakage_loop IN OUT VB_LEAK VR_LEAK VDDA VSS
XMT   TAIL    VB_LEAK  VDDA    VDDA    sg13_lv_pmos w=1.99u l=8u ng=1
XMA   OTA     OUTF     TAIL    TAIL    sg13_lv_pmos w=4.33u l=2u ng=1
XMB   DIODE   IN       TAIL    TAIL    sg13_lv_pmos w=4.33u l=2u ng=1
XMD   DIODE   DIODE    VSS     VSS     sg13_lv_nmos w=1.95u l=10u ng=1
XMM_1 OTA     DIODE    VSS     VSS     sg13_lv_nmos w=1.95u l=10u ng=1
XMM_2 OTA     DIODE    VSS     VSS     sg13_lv_nmos w=1.95u l=10u ng=1
XMG   OTA     OTA      VSS     VSS     sg13_lv_nmos w=0.47u l=10u ng=1
XRL_1 DRIVE   DRIVE    GL      VSS     sg13_lv_nmos w=0.5u l=10u ng=1
XML   IN      GL       VDDA    VDDA    sg13_lv_pmos w=0.63u l=0.5u ng=1
.ends leakage_loop
