# ----------------------------------------------------------------------------
# probe_corner_temp.tcl    A corner line at an untabulated temperature
# ----------------------------------------------------------------------------

cell   probe
corner tt 25

request M1  {device nmos  l 0.75  gmid 15  id 2.5e-6  vds 0.3  vsb 0}
