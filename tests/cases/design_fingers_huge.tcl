# ----------------------------------------------------------------------------
# design_fingers_huge.tcl    A finger count that scan %d would clamp
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

#    instance  model          W        L      fingers               count
mos  M1        sg13_lv_nmos   2.0      1.0    99999999999999999999
