# ----------------------------------------------------------------------------
# column_bias.tcl    Sizing requests of the column bias
# ----------------------------------------------------------------------------

cell   column_bias
corner tt 27

# Each copy repeats the request of the device it copies, VDS included, so
# that the sizer draws it exactly as that device even where its own VDS
# differs. The load gate, the replica and the IF mirror are 16 parallel
# copies of the pixel's geometry at 16 times its current, so that their
# mismatch reaches VF and REP divided by four.

# load gate
request MPB {device pmos  l 5.0   gmid 9     id 2.5e-6   vds 0.82  vsb 0    fingers 2  count 16}

# load gate filter
# MPB's diode is near 3 kOhm, so VBP_CSA is decoupled behind a long PMOS
# with its gate at VSS, in triode near 0.5 MOhm. It carries the gate leakage
# of every load on the line, about 70 pA a load at tt, 27 C, so a larger
# resistor would move VBP_CSA by millivolts.
mos     RBP       sg13_lv_pmos   0.3    5      1
cap     CBP       cap_cmim       37.0   37.0   2

# replica of the csa core
request M2R {device nmos  l 1.0   gmid 19    id 2.5e-6   vds 0.300 vsb 0.083  count 16}
request M1R {device nmos  l 0.75  vgs  0.383 id 2.5e-6   vds 0.083 vsb 0      count 16}
request MPR {device pmos  l 5.0   gmid 9     id 2.5e-6   vds 0.82  vsb 0      fingers 2  count 16}

# discharge gate
# MFR and MFM carry IF = 4 nA at the longest tabulated L. Even there they
# sit in weak inversion, so the request is near the gm/ID plateau where
# area, and not gm/ID, sets how well MFM copies MFR. Both carry MFR's
# request, so the group draws them alike.
request MFR {device pmos  l 10    gmid 29    id 4e-9     vds 0.30  vsb 0     count 16}
request MFM {device pmos  l 10    gmid 29    id 4e-9     vds 0.30  vsb 0     count 16}
group   MFR MFM
request MFP {device nmos  l 8.0   gmid 31.5  id 4e-9     vds 0.10  vsb 0.38  count 16}

# discharge gate decoupling
cap     CVF       cap_cmim       44.0   44.0   2

# leakage loop gates
request MTB {device pmos  l 8.0   gmid 20    id 5e-8     vds 0.55  vsb 0  finger 1.0  fingers 2}
request MRD {device nmos  l 10    vgs  0.10  id 2.6e-10  vds 0.1   vsb 0.4}
