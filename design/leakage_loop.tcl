# ----------------------------------------------------------------------------
# leakage_loop.tcl    Sizing requests of the leakage loop
# ----------------------------------------------------------------------------

cell   leakage_loop
corner tt 27

# tail and subtraction sources
# MT and MC mirror the column's MTB in 2 and 3 fingers of one width. A
# group cannot set that ratio, so both give the finger width and count.
request MT  {device pmos  l 8.0   gmid 20    id 5e-8     vds 0.55  vsb 0  finger 1.0  fingers 2}
request MC  {device pmos  l 8.0   gmid 20    id 7.5e-8   vds 1.0   vsb 0  finger 1.0  fingers 3}

# input pair
# Each half of the pair has its bulk on TAIL, so its VSB is zero.
request MA  {device pmos  l 2.0   gmid 30.5  id 2.5e-8   vds 0.54  vsb 0}
request MB  {device pmos  l 2.0   gmid 30.5  id 2.5e-8   vds 0.53  vsb 0}
group   MA MB

# mirror load, gain limit and steering device
# MG is a diode on the OTA output, one finger of MD's four, which holds the
# OTA gain near 4. Each device is requested at the current it carries with
# the OTA output at MD's level, so that the group draws them in proportion,
# MS at all of MC's 75 nA.
request MD  {device nmos  l 10    gmid 30.5  id 2.5e-8   vds 0.13  vsb 0}
request MM  {device nmos  l 10    gmid 30.5  id 1.9e-8   vds 0.12  vsb 0}
request MG  {device nmos  l 10    gmid 30.5  id 6e-9     vds 0.12  vsb 0}
request MS  {device nmos  l 10    gmid 30.5  id 7.5e-8   vds 0.19  vsb 0}
group   MD MM MG MS

# subtraction mirror
request MQ  {device nmos  l 10    gmid 22    id 3e-8     vds 0.19  vsb 0}
request MK  {device nmos  l 10    gmid 22    id 3e-8     vds 0.93  vsb 0}
group   MQ MK

# ML and its reference
# ML is short and narrow because the gate current of a longer ML, on the
# order of RL's own leakage at ss, -20 C, would hold GL high.
request MLD {device pmos  l 0.35  vgs  0.27  id 2e-8     vds 0.27  vsb 0}
request ML  {device pmos  l 0.35  vgs  0.27  id 1e-8     vds 0.82  vsb 0}
group   MLD ML

# OUT-side low pass
# MR rests at a VDS of microvolts and carries IR only while a hit
# saturates it, so it is requested at that current a few UT into
# saturation, as its copy MRD in the column bias is.
request MR  {device nmos  l 10    vgs  0.10  id 2.6e-10  vds 0.1   vsb 0.4}
cap     CLP       cap_cmim       23.0   23.0

# loop low pass
# RL is one 0.5 um finger. Its 3.5 pA at 10 mV is the least current that
# the ff, 27 C table holds at VGS 0 or above, so that the invariant check
# finds it at every corner. It rests near 0.93 V above VSS, past the
# tables' greatest VSB of 0.6 V.
request RL  {device nmos  l 10    vgs  0     id 3.5e-12  vds 0.01  vsb 0.6  finger 0.5  fingers 1  count 2}
cap     CL        cap_cmim       18.0   18.0
