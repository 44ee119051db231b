# ----------------------------------------------------------------------------
# probe_group_refused.tcl    A mirror group with one member off its table
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

request MA  {device nmos  l 0.75  gmid 15  id 2.5e-6  vds 0.3  vsb 0}
request MB  {device nmos  l 0.75  gmid 60  id 2.5e-6  vds 0.3  vsb 0}
group   MA MB
