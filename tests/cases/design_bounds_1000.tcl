# ----------------------------------------------------------------------------
# design_bounds_1000.tcl    Fingers and counts on the bound
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

#    instance  model          W        L      fingers  count
mos  M1        sg13_lv_nmos   300      0.13   1000     1000
cap  CF        cap_cmim       1.15     1.15            1000
res  RB        rppd           0.5      2.5             1000
