# ----------------------------------------------------------------------------
# design_mos_on_cap.tcl    A transistor model on a cap line
# ----------------------------------------------------------------------------

cell mosoncap

mos  M1        sg13_lv_nmos   2.0      1.0    1
cap  MX        sg13_lv_nmos   2.0      1.0
