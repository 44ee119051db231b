# ----------------------------------------------------------------------------
# probe_fixed_finger.tcl    A device whose finger width and fingers are fixed
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

request M1  {device nmos  l 0.75  gmid 15  id 2.5e-6  vds 0.3  vsb 0  finger 5.0  fingers 1}
