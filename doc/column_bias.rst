.. ----------------------------------------------------------------------------
.. column_bias.rst    Column bias datasheet
.. ----------------------------------------------------------------------------

===========
Column bias
===========

1 Function
==========

The cell ``column_bias`` sits in the periphery, one for each column, and is
not part of the channel's current budget. It turns reference currents into
the bias voltages that every pixel of the column shares. The cell is
netlisted and not drawn, so every figure below is from its schematic, and
the sign-off benches keep an inline copy of its devices (section 7).

The diode-connected PMOS MPB makes the load gate VBP_CSA. M1R and M2R copy
the csa's self-cascode with their gates tied to the drain at node REP, and
MPR, a copy of the load MP on VBP_CSA, feeds them the same 2.5 uA. REP thus
stands at the input device's VGS, which is where each pixel's IN and OUT
rest. The mirror MFR and MFM sources IF from AVDD_F into VF, where the
diode-connected MFP, a copy of MF with its source on REP, sets VF. Each
pixel's MF then sees the VGS of MFP and carries IF once its OUT lies a few
UT above IN. MTB, a copy of the loop's tail MT, makes the gate of the
OTA's tail. MRD, a copy of the loop's resistor MR with its source on REP,
makes MR's gate VR_LEAK. MR sits near the pixel's baseline at nearly zero
VDS, so its conductance is about IR/UT, near 100 MOhm for IR = 0.26 nA,
set by IR and UT and not by a tied gate. During a hit MR saturates near
IR, which keeps the OUT side of the OTA still.

2 Ports
=======

The ports are listed in the order of the subcircuit.

========  =========  ====================================================
Port      Direction  Meaning
========  =========  ====================================================
VF        output     Discharge gate voltage to each pixel's MF
VBP_CSA   output     Gate of the pixel loads, 2.5 uA sunk here
VB_LEAK   output     Gate of the leakage OTA's tail, tail reference sunk
                     here
VR_LEAK   output     Gate of the loop's resistor MR, IR sourced in here
IREF_F    input      IF reference, 4 nA sunk here
AVDD_F    supply     Supply of the IF mirror, 1.2 V
VDDA      supply     Analog supply, 1.2 V
VSS       supply     Ground
========  =========  ====================================================

3 Reference currents
====================

The benches feed the cell with the ideal currents below, and no ideal
element stands inside the cell.

=======  ==================================  ==========
Pin      Direction of the bench current      Value
=======  ==================================  ==========
VBP_CSA  Sunk into VSS                       2.5 uA
IREF_F   Sunk into VSS                       4 nA
VB_LEAK  Sunk into VSS                       50 nA
VR_LEAK  Sourced from VDDA                   0.26 nA
AVDD_F   Held at {vdd}                       1.2 V
=======  ==================================  ==========

The 50 nA of the tail reference is the current of the loop's tail MT, and
IR is the current of MRD and of MR.

4 Devices
=========

Every device is a request in ``design/column_bias.tcl`` at tt, 27 C, and
``make build/netlists/column_bias.spice`` sizes and netlists them. A copy
repeats the request of the device it copies, VDS included, so that the
sizer draws it exactly as that device. ``tests/benches.test`` holds each
copy to its partner in model, W, L, fingers and count. The sizes of commit
9b7a68d, from ``build/sizes/column_bias.csv``, are below.

======  =============  ======  ======  =======  ======================  ===========================================
Device  Model          W (um)  L (um)  Fingers  Set by                  Reason
======  =============  ======  ======  =======  ======================  ===========================================
MPB     sg13_lv_pmos   6.96    5       2        csa's MP, gm/ID 9       Diode that makes VBP_CSA
M2R     sg13_lv_nmos   3.04    1       1        csa's M2, gm/ID 19      Replica's upper device
M1R     sg13_lv_nmos   1.00    0.75    1        csa's M1, VGS 0.383 V   Replica's lower device, gate on REP
MPR     sg13_lv_pmos   6.96    5       2        csa's MP, gm/ID 9       Replica's load, 2.5 uA at the pixel's VDS
MFR     sg13_lv_pmos   1.51    10      1        Request, gm/ID 29       IF mirror input, near the gm/ID plateau
MFM     sg13_lv_pmos   1.51    10      1        MFR's request, group    IF mirror output into VF, 1:1
MFP     sg13_lv_nmos   1.19    8       1        csa's MF, gm/ID 31.5    Diode that sets VF above REP
MTB     sg13_lv_pmos   2.00    8       2        Loop's MT, gm/ID 20     Diode that makes VB_LEAK, fingers of 1.0 um
MRD     sg13_lv_nmos   0.88    10      1        Loop's MR, VGS 0.10 V   Diode that makes VR_LEAK above REP
======  =============  ======  ======  =======  ======================  ===========================================

MPB and MPR repeat the request of the csa's load MP, gm/ID 9 at 5 um in
two fingers, and MTB repeats that of the loop's tail MT, two fingers of
1.0 um at VDS 0.55 V. The loop's MT and MC mirror MTB in two and three
fingers of that one width. MFR and MFM carry 4 nA even at the longest
tabulated length, 10 um, and so sit in weak inversion at any width the
tables allow. Their request is near the gm/ID plateau, where a larger area,
and not a lower gm/ID, improves how well MFM copies MFR.

5 Operating points
==================

The sizer's operating point of each request at tt, 27 C is below, from
``build/sizes/column_bias.op.csv`` as ``make
build/netlists/column_bias.spice`` wrote it for commit 9b7a68d. The
voltages of the PMOS devices are magnitudes. VDS is the request's, which
for a copy is that of the device it copies and not its own.

======  ===========  ========  ======  ======  =======  =======  =======
Device  gm/ID (1/V)  ID        W (um)  L (um)  Fingers  VGS (V)  VDS (V)
======  ===========  ========  ======  ======  =======  =======  =======
MPB     8.99         2.5 uA    6.96    5       2        0.542    0.820
M2R     18.98        2.5 uA    3.04    1       1        0.298    0.300
M1R     11.77        2.5 uA    1.00    0.75    1        0.383    0.083
MPR     8.99         2.5 uA    6.96    5       2        0.542    0.820
MFR     29.00        4 nA      1.51    10      1        0.293    0.300
MFM     29.00        4 nA      1.51    10      1        0.293    0.300
MFP     31.49        4 nA      1.19    8       1        0.170    0.100
MTB     20.39        50 nA     2.00    8       2        0.372    0.550
MRD     32.58        0.26 nA   0.88    10      1        0.100    0.100
======  ===========  ========  ======  ======  =======  =======  =======

MTB's finger width is fixed at 1.0 um, as MT's is, so the sizer gives the
operating point of that width, gm/ID 20.39, and not the requested 20.

6 Outputs at the corners
========================

The deck ``benches/column/column.sp`` feeds the cell with the currents of
section 3 and puts one csa beside it at rest, as in the charge bench with
BWLIM low. A second csa has its IN held at the first one's IN by an ideal
source and its OUT 200 mV above it, and the current in that IN's source is
the current of MF. The figures below are from ``tclsh benches/column/run.tcl
build/netlists CORNER TEMP build/study/column_CORNER_TEMP``, one ngspice
operating point on one thread at each corner and temperature, on the
netlists of commit 9b7a68d. Each run writes its report.txt into its folder.

=========  =========  ========  ========  ========  ========  ========  ========  ========
Corner     Temp (C)   REP (V)   REP less  VF (V)    VBP_CSA   MF at     VR_LEAK   VB_LEAK
                                baseline            (V)       200 mV    (V)       (V)
                                (mV)                          (nA)
=========  =========  ========  ========  ========  ========  ========  ========  ========
tt         -20        0.4019    +0.10     0.616     0.650     3.98      0.556     0.803
tt         27         0.3833    +0.12     0.552     0.657     4.14      0.482     0.828
ss         -20        0.4531    +0.11     0.709     0.602     3.83      0.650     0.754
ss         27         0.4346    +0.12     0.646     0.608     3.99      0.576     0.778
ff         -20        0.3531    +0.09     0.526     0.700     4.12      0.465     0.856
ff         27         0.3345    +0.10     0.462     0.709     4.27      0.393     0.881
=========  =========  ========  ========  ========  ========  ========  ========  ========

REP stands 0.09 to 0.12 mV above the pixel's baseline at every corner. The
replica carries IF and IR on top of the 2.5 uA, about 4.3 nA more into a
diode of about 36 uS at tt, 27 C. MF carries 3.83 to 4.27 nA, within 7 %
of IF. MFP's VDS is its own VGS, 0.26 V at ss, -20 C and 0.13 V at ff,
27 C, while MF's is 0.2 V, so MF takes a little less than IF at the first
and a little more at the second. In a scratch copy of the same deck with
OUT held at MFP's own VGS above IN, MF carried 4.02 nA at ss, -20 C and
4.03 nA at ff, 27 C, and AVDD_F gave 8.01 and 8.02 nA to MFR and MFM
together. That copy was not kept.

``tests/column.test`` runs the deck at tt, 27 C and compares its figures
with the sizer's operating points, each within 10 mV or 10 %. ``tclsh
tests/column.test -verbose pse`` passed all 15 of its tests on commit
9b7a68d, with the figures below. Apart is the simulated figure less the
hand value.

=========================  ============  ===============================  =========
Figure                     Simulated     Hand value                       Apart
=========================  ============  ===============================  =========
REP                        0.3833 V      VGS of M1, 0.3833 V              -0.02 mV
VF less REP                0.1686 V      VGS of MF, 0.1695 V              -0.9 mV
VBP_CSA                    0.6572 V      1.2 V less VGS of MP, 0.6581 V   -0.9 mV
VR_LEAK less REP           0.0986 V      VGS of MRD, 0.1001 V             -1.5 mV
VB_LEAK                    0.8280 V      1.2 V less VGS of MTB, 0.8279 V  +0.1 mV
MF at 200 mV               4.14 nA       IF, 4 nA                         +3.4 %
=========================  ============  ===============================  =========

MRD's request takes MR's VSB of 0.4 V, while REP holds MRD's source at
0.383 V. A scratch call of the sizer at MRD's own VDS of 0.099 V and VSB
of 0.383 V, with its finger held at 0.88 um, gave a VGS of 0.0979 V,
0.7 mV from the simulation.

7 Benches and the inline copy
=============================

The cell is netlisted and not drawn, and signoff judges a bench on the
schematic while any of its cells is undrawn. A sign-off bench that placed
``column_bias`` would therefore judge the csa's schematic and not its
extraction. The charge and headroom benches and the BWLIM step deck keep
an inline copy of the cell's devices instead, as the comment in
``benches/charge.sp`` says. Each holds a load mirror drawn as MPB
(6.96/5 um in two fingers) and an MFP (1.19/8 um) whose source sits on a
replica csa with its IN tied to its OUT, so that VF tracks the input
device's VGS as REP does here. ``tests/benches.test`` holds the mirror and
MFP of each deck to the csa's MP and MF. The design aids place the cell
itself, in the deck of section 6, in ``make loop`` and in ``make
tot-spread``.

The table below sets the two ways side by side on the schematic of commit
9b7a68d. The inline figures are from ``signoff sim signoff/pixel.toml
charge --schematic --at bwlim=0,1 --out build/study/charge_schematic -j 2``
(the charge-sensitive amplifier datasheet, section 9). The cell figures
are from a scratch copy of ``benches/charge.sp`` whose bias is one
column_bias fed as in section 3, run with the kit headers of
``benches/spice.tcl``, one ngspice run at each corner, temperature and
BWLIM setting. That copy was not kept.

=========  =========  ========  ==============  ==============
Corner     Temp (C)   Baseline  Gain BWLIM 0    Gain BWLIM 1
                      (V)       (mV/ke-)        (mV/ke-)
=========  =========  ========  ==============  ==============
tt         -20        0.4018    27.08 / 26.62   24.70 / 24.26
tt         27         0.3832    26.06 / 25.64   23.75 / 23.35
ss         -20        0.4530    27.02 / 26.58   24.58 / 24.16
ss         27         0.4345    26.03 / 25.62   23.65 / 23.27
ff         -20        0.3530    27.13 / 26.64   24.81 / 24.35
ff         27         0.3344    26.10 / 25.66   23.86 / 23.44
=========  =========  ========  ==============  ==============

Each pair is inline copy / cell. The baseline is the same to 10 uV, and the
cell reads the gain 0.38 to 0.49 mV/ke- lower, under 2 %. The difference
comes from VF's capacitance and not from REP. The inline replica is a whole
csa, whose MF adds a second gate of about 17 fF (MF's cgg in the sizer's
operating point) to VF. When OUT rises, MF's gate-drain capacitance lifts
VF, and with less capacitance on VF it rises further, so MF drains more
during the rise. The same scratch deck with 17.2 fF added from VF to VSS
gave 26.03 mV/ke- at tt, 27 C with BWLIM low, against 26.06 mV/ke- with
the inline copy. On the chip VF carries the MF gates of the whole column,
so a bench with one pixel on the cell reads the gain a little low.

8 Notes and open points
=======================

The cell is netlisted and not drawn. The sign-off run on commit 9b7a68d
lists it among the cells not laid out and among the cells that no bench
measured, and signoff/pending holds it as plan:cell:column_bias. The
sign-off benches bias the extracted csa through the inline copy of
section 7. The charge bench's mismatch samples vary that copy together with
its one pixel, so they do not split the spread of IF between columns from
its spread between the pixels of one column. The ToT spread page gives the
column replica's share of the ToT spread from ``make tot-spread``, which
places the cell itself.
