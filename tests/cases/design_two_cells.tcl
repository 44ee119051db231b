# ----------------------------------------------------------------------------
# design_two_cells.tcl    Two cell lines in one design file
# ----------------------------------------------------------------------------

cell first

mos  M1        sg13_lv_nmos   2.0      1.0    1

cell second

mos  M2        sg13_lv_nmos   4.0      0.35   2
