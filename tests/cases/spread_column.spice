* ----------------------------------------------------------------------------
* spread_column.spice    Small column bias with the copy MFP
* ----------------------------------------------------------------------------

.subckt column_bias VF VBP_CSA VB_LEAK VR_LEAK IREF_F AVDD_F VDDA VSS
XMPB  VBP_CSA  VBP_CSA  VDDA    VDDA    sg13_lv_pmos w=8.68u l=8u ng=2
XM1R  MID      REP      VSS     VSS     sg13_lv_nmos w=1u l=0.75u ng=1
XMFP  VF       VF       REP     VSS     sg13_lv_nmos w=1.19u l=8u ng=1
XMFPB VF       VF       REP     VSS     sg13_lv_nmos w=1.19u l=8u ng=1
.ends column_bias
