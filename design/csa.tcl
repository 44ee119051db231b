# ----------------------------------------------------------------------------
# csa.tcl    Hand sizes of the charge-sensitive amplifier
# ----------------------------------------------------------------------------

cell csa

# self-cascode gain stage
#    instance  model          W      L      fingers
mos  M1        sg13_lv_nmos   0.7    0.5    1
mos  M2        sg13_lv_nmos   4.0    1.0    2

# current-source load
mos  MP        sg13_lv_pmos   4.0    8.0    2

# feedback and discharge
cap  CF        cap_cmim       1.15   1.15
mos  MF        sg13_lv_nmos   0.5    8.0    1

# bandwidth limit
mos  MSN       sg13_lv_nmos   0.3    0.13   1
mos  MSP       sg13_lv_pmos   0.3    0.13   1
cap  CBW       cap_cmim       3.1    3.1
mos  MIN       sg13_lv_nmos   0.3    0.13   1
mos  MIP       sg13_lv_pmos   0.3    0.13   1

# C_BW hold while BWLIM is low
mos  MH        sg13_lv_nmos   0.3    0.13   1
