# ----------------------------------------------------------------------------
# csa.tcl    Sizing requests of the charge-sensitive amplifier
# ----------------------------------------------------------------------------

cell   csa
corner tt 27

# self-cascode gain stage
# M1 is the self-cascode's lower device, in triode, and its gate is the
# input at the baseline, so it is requested by VGS and ID. Its 2 um2 sets
# the input's share of the ToT spread, since IN is MF's source. It is long
# and narrow, because a low W/L lets a narrower M2 hold A0 at 100 at ss,
# -20 C, and M2's overlap lies directly from IN to OUT.
request M2  {device nmos  l 1.0   gmid 20.7  id 2.5e-6  vds 0.287  vsb 0.132}
request M1  {device nmos  l 2.0   vgs  0.419 id 2.5e-6  vds 0.132  vsb 0}

# current-source load
# gm/ID 9, against the first load's 5.7, lowers its saturation voltage
# and lifts the knee with it.
request MP  {device pmos  l 5.0   gmid 9     id 2.5e-6  vds 0.82   vsb 0      fingers 2}

# feedback and discharge
# MF carries IF = 4 nA from the CSA output into IN during the discharge.
# It sits on the flat top of its gm/ID curve, where a gm/ID target hardly
# sets the width, so it is requested by VGS at twice the area of the last
# cell, for half the variance of its threshold. Its VDS is the output
# 100 mV above the baseline near the end of the time over threshold.
cap     CF        cap_cmim       1.15   1.15
request MF  {device nmos  l 8.0   vgs  0.145 id 4e-9    vds 0.10   vsb 0.42}

# bandwidth limit
# The switches are requested by their on-resistance, ID over a small VDS.
# MSN is requested with OUT at its baseline as its source. MSP, with its
# gate at VSS and its well at VDDA, barely conducts there, so it is
# requested with OUT near the 0.8 V of a large hit, where it takes over.
# MIN, MIP and MH have their gates at a rail but are requested at 1.0 V,
# so that the slow corner still gives their on-resistance inside the
# table's 1.2 V.
cap     CBW       cap_cmim       2.5    2.5
request MSN {device nmos  l 0.13  vgs  0.8   id 4e-6    vds 0.02   vsb 0.4}
request MSP {device pmos  l 0.13  vgs  0.8   id 4e-6    vds 0.02   vsb 0.4}
request MIN {device nmos  l 0.13  vgs  1.0   id 1e-5    vds 0.01   vsb 0}
request MIP {device pmos  l 0.13  vgs  1.0   id 5e-6    vds 0.01   vsb 0}

# C_BW hold while BWLIM is low
request MH  {device nmos  l 0.13  vgs  1.0   id 1e-5    vds 0.01   vsb 0}
