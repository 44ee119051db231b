# ----------------------------------------------------------------------------
# probe_wide_finger.tcl    A finger width that draws the device off target
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

request M1  {device nmos  l 0.75  gmid 15  id 2.5e-6  vds 0.3  vsb 0  finger 5.0}
