# ----------------------------------------------------------------------------
# worked_ota.tcl    Five-transistor OTA, the sizer datasheet's worked cell
# ----------------------------------------------------------------------------

cell   ota
corner tt 27

# input pair
request MA  {device nmos  l 0.5   gmid 15  id 5e-7   vds 0.5   vsb 0.3}
request MB  {device nmos  l 0.5   gmid 15  id 5e-7   vds 0.5   vsb 0.3}
group   MA MB

# mirror load
request MC  {device pmos  l 1.0   gmid 12  id 5e-7   vds 0.4   vsb 0}
request MD  {device pmos  l 1.0   gmid 12  id 5e-7   vds 0.4   vsb 0}
group   MC MD

# tail
request MT  {device nmos  l 2.0   gmid 12  id 1e-6   vds 0.3   vsb 0}
