# ----------------------------------------------------------------------------
# design_no_cell.tcl    A design file without its cell line
# ----------------------------------------------------------------------------

corner tt 27

#    instance  model          W        L      fingers
mos  M1        sg13_lv_nmos   2.0      1.0    1
request M2  {device nmos  l 1.0  gmid 15  id 4e-6  vds 0.6  vsb 0}
