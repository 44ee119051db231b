# ----------------------------------------------------------------------------
# design_lines.tcl    Requests on known lines, one in a loop
# ----------------------------------------------------------------------------

cell   probe

#    instance  model          W        L      fingers
mos  MS        sg13_lv_nmos   0.5      0.13   1

corner tt 27

request M1  {device nmos  l 1.0  gmid 15  id 4e-6  vds 0.6  vsb 0}
request MP  {
    device pmos  l 1.0  gmid 12  id 4e-6  vds 0.6  vsb 0
}

foreach name {MA MB} {
    request $name {device nmos  l 1.0  gmid 15  id 4e-6  vds 0.6  vsb 0}
}
