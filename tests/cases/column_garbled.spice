* column_garbled.spice    Column bias with a device line cut short

.subckt column_bias VF VBP_CSA VB_LEAK VR_LEAK IREF_F AVDD_F VDDA VSS
XMPB  VBP_CSA  VBP_CSA  VDDA    VDDA    sg13_lv_pmos w=4.06u l=8u ng=2
XM1R  MID      REP      VSS     VSS     sg13_lv_nmos w=0.69u l=0.5u ng=1
XM2R  REP      REP      MID
XMPR  REP      VBP_CSA  VDDA    VDDA    sg13_lv_pmos w=4.06u l=8u ng=2
XMFR  IREF_F   IREF_F   AVDD_F  AVDD_F  sg13_lv_pmos w=1.51u l=10u ng=1
XMFM  VF       IREF_F   AVDD_F  AVDD_F  sg13_lv_pmos w=1.51u l=10u ng=1
XMFP  VF       VF       REP     VSS     sg13_lv_nmos w=0.58u l=8u ng=1
XMTB  VB_LEAK  VB_LEAK  VDDA    VDDA    sg13_lv_pmos w=0.73u l=8u ng=1
XMRD  VR_LEAK  VR_LEAK  REP     VSS     sg13_lv_nmos w=0.72u l=10u ng=1
.ends column_bias
