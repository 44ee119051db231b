# The column bias without IREF_P, as before the load gate had its filter.
[[cell]]
name       = "csa"
ports      = "IN OUT VF VBP_CSA BWLIM VDDA VSS"

[[cell]]
name   = "column_bias"
ports  = "VF VBP_CSA VB_LEAK VR_LEAK IREF_F AVDD_F VDDA VSS"
