# The csa with VF and VBP_CSA exchanged.
[[cell]]
name       = "csa"
ports      = "IN OUT VBP_CSA VF BWLIM VDDA VSS"

[[cell]]
name   = "column_bias"
ports  = "VF VBP_CSA VB_LEAK VR_LEAK IREF_P IREF_F AVDD_F VDDA VSS"
