# ----------------------------------------------------------------------------
# design_no_length.tcl    A device with a width and no length
# ----------------------------------------------------------------------------

cell nolength

mos  M1        sg13_lv_nmos   2.0      1.0    1
mos  MX        sg13_lv_nmos   2.0
