# ----------------------------------------------------------------------------
# design_fingers_1001.tcl    A transistor with one finger past the bound
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

#    instance  model          W        L      fingers  count
mos  M1        sg13_lv_nmos   300.3    0.13   1001
