# ----------------------------------------------------------------------------
# design_cap_count_1001.tcl    A capacitor repeated once past the bound
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

cap  CF  cap_cmim  1.15  1.15  1001
