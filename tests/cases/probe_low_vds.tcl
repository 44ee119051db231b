# ----------------------------------------------------------------------------
# probe_low_vds.tcl    Requests between VDS 0 and the first grid point
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

request MV05 {device nmos  l 0.75  vgs  0.383  id 2.5e-6  vds 0.005  vsb 0}
request MV10 {device nmos  l 0.75  vgs  0.383  id 2.5e-6  vds 0.010  vsb 0}
request MG05 {device nmos  l 0.75  gmid 15     id 2.5e-6  vds 0.005  vsb 0}
request MG10 {device nmos  l 0.75  gmid 15     id 2.5e-6  vds 0.010  vsb 0}
