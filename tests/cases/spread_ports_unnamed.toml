# A cell whose ports come before its name.
[[cell]]
ports      = "IN OUT VF VBP_CSA BWLIM VDDA VSS"
name       = "csa"
