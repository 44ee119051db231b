# ----------------------------------------------------------------------------
# design_no_size.tcl    A device with a model and no size
# ----------------------------------------------------------------------------

cell nosize

mos  M1        sg13_lv_nmos   2.0      1.0    1
mos  MX        sg13_lv_nmos
