# ----------------------------------------------------------------------------
# probe_corner_case.tcl    A corner line in capitals
# ----------------------------------------------------------------------------

cell   probe
corner TT 27

request M1  {device nmos  l 0.75  gmid 15  id 2.5e-6  vds 0.3  vsb 0}
request M2  {device nmos  l 0.75  gmid 12  id 2.5e-6  vds 0.3  vsb 0}
