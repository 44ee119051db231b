# ----------------------------------------------------------------------------
# design_sizes.tcl    One device of each kind, sized once
# ----------------------------------------------------------------------------

cell sample

#    instance  model          W        L      fingers  count
mos  M1        sg13_lv_nmos   2.0      1.0    1
mos  M2        sg13_lv_nmos   4.0      0.35   2
mos  MP        sg13_lv_pmos   1.0      0.1234 3        3
cap  CF        cap_cmim       1.6      1.6
res  RB        rppd           0.5      2.5
