# ----------------------------------------------------------------------------
# probe_typos.tcl    Bad requests beside one good one
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

request MGOOD  {device nmos          l 0.75  gmid 15  id 2.5e-6   vds 0.3  vsb 0}
request MFIELD {device nmos          l 0.75  gmd 15   id 2.5e-6   vds 0.3  vsb 0}
request MUNIT  {device nmos          l 0.75  gmid 15  id 2.5u     vds 0.3  vsb 0}
request MVSB   {device nmos          l 0.75  gmid 15  id 2.5e-6   vds 0.3}
request MSIGN  {device nmos          l 0.75  gmid 15  id -2.5e-6  vds 0.3  vsb 0}
request MZERO  {device nmos          l 0.75  gmid 15  id 0        vds 0.3  vsb 0}
request MKIT   {device sg13_lv_nmos  l 0.75  gmid 15  id 2.5e-6   vds 0.3  vsb 0}
