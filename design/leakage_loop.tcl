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
# MG and MGD are stacks of five of MD's fingers, diodes on the OTA output
# and on MD's drain. The pair sees them alike, so they add no offset, and
# MG holds the OTA gain between 5.5 and 6.7 at every corner. Each device is
# requested at the current one finger carries with the OTA output at MD's
# level, so that the group draws them alike and MS in three fingers.
request MD  {device nmos  l 10    gmid 25    id 2.083e-8 vds 0.2   vsb 0}
request MM  {device nmos  l 10    gmid 25    id 2.083e-8 vds 0.2   vsb 0}
request MG  {device nmos  l 10    gmid 25    id 2.083e-8 vds 0.2   vsb 0  count 5}
request MGD {device nmos  l 10    gmid 25    id 2.083e-8 vds 0.2   vsb 0  count 5}
request MS  {device nmos  l 10    gmid 25    id 6.25e-8  vds 0.2   vsb 0}
group   MD MM MG MGD MS

# subtraction mirror
request MQ  {device nmos  l 10    gmid 22    id 3e-8     vds 0.19  vsb 0}
request MK  {device nmos  l 10    gmid 22    id 3e-8     vds 0.93  vsb 0}
group   MQ MK

# DRIVE pull-up
# MU takes the first 12 nA of MK, so that ML is off while MK carries less.
# Its size sets the leakage at which the OTA sits at its rest level, near
# 6 nA at tt, 27 C.
request MU  {device pmos  l 10    gmid 20    id 1.2e-8   vds 0.3   vsb 0}

# ML and its reference
# ML is narrow because its gate current at ss, -20 C, a few fA, has to
# cross RL towards DRIVE, where RL conducts only its own leakage.
request MLD {device pmos  l 0.5   vgs  0.32  id 1e-8     vds 0.32  vsb 0}
request ML  {device pmos  l 0.5   vgs  0.32  id 1e-8     vds 0.8   vsb 0}
group   MLD ML

# OUT-side and IN-side low passes
# MR and MRI rest at a VDS of microvolts and carry IR only while a hit
# saturates them, so they are requested at that current a few UT into
# saturation, as their copy MRD in the column bias is.
request MR  {device nmos  l 10    vgs  0.10  id 2.6e-10  vds 0.1   vsb 0.4}
request MRI {device nmos  l 10    vgs  0.10  id 2.6e-10  vds 0.1   vsb 0.4}
cap     CLP       cap_cmim       20.5   20.5

# loop low pass
# RL is four 0.5 um fingers in series. Its 3.5 pA at 10 mV is the least
# current that the ff, 27 C table holds at VGS 0 or above, so that the
# invariant check finds it at every corner. It rests near 0.93 V above VSS,
# past the tables' greatest VSB of 0.6 V. A 0.15 um finger leaks more than
# this one at ff, 27 C and far less at ss, -20 C, so it is not used.
request RL  {device nmos  l 10    vgs  0     id 3.5e-12  vds 0.01  vsb 0.6  finger 0.5  fingers 1  count 4}
cap     CL        cap_cmim       18.0   18.0

# lead across RL
# CF passes DRIVE to GL above the zero at RL's resistance and CF, near
# 190 times the loop's first pole, which gives back the phase that RL's
# inner nodes and the OUT-side low pass take at ff, 27 C.
cap     CF        cap_cmim       1.3    1.3

# reset switch
# MX is requested with its source on DRIVE at power-up, 0.7 V above VSS.
request MX  {device nmos  l 0.13  vgs  0.5   id 1.4e-7   vds 0.1   vsb 0.6}
