# ----------------------------------------------------------------------------
# design_res_count_1001.tcl    A resistor repeated once past the bound
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

res  RB  rppd  0.5  2.5  1001
