* ----------------------------------------------------------------------------
* column_bias.spice    Column bias, size template
* ----------------------------------------------------------------------------

.subckt column_bias VF VBP_CSA VB_LEAK VR_LEAK IREF_P IREF_F AVDD_F VDDA VSS

* load gate and its filter
XMPB  IREF_P   IREF_P    VDDA    VDDA    {{MPB}}
XRBP  IREF_P   VSS      VBP_CSA VDDA    {{RBP}}
XCBP  VBP_CSA  VDDA     {{CBP}}

* replica of the csa core
XM1R  MID      REP      VSS     VSS     {{M1R}}
XM2R  REP      REP      MID     VSS     {{M2R}}
XMPR  REP      VBP_CSA  VDDA    VDDA    {{MPR}}

* discharge gate
XMFR  IREF_F   IREF_F   AVDD_F  AVDD_F  {{MFR}}
XMFM  VF       IREF_F   AVDD_F  AVDD_F  {{MFM}}
XMFP  VF       VF       REP     VSS     {{MFP}}
XCVF  VF       VSS      {{CVF}}

* leakage loop gates
XMTB  VB_LEAK  VB_LEAK  VDDA    VDDA    {{MTB}}
XMRD  VR_LEAK  VR_LEAK  REP     VSS     {{MRD}}

.ends column_bias
