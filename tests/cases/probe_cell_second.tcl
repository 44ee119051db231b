# ----------------------------------------------------------------------------
# probe_cell_second.tcl   A second design file of cell probe
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

request M1  {device nmos  l 0.75  gmid 15  id 2.5e-6  vds 0.3  vsb 0}
