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

The diode-connected PMOS MPB makes the load gate, which reaches VBP_CSA
through the long PMOS RBP and is held there by CBP to VDDA. M1R and M2R
copy the csa's self-cascode with their gates tied to the drain at node REP,
and MPR, a copy of the load MP on VBP_CSA, feeds them. REP thus stands at
the input device's VGS, which is where each pixel's IN and OUT rest. The
mirror MFR and MFM sources IF from AVDD_F into VF, where the
diode-connected MFP, a copy of MF with its source on REP, sets VF, and CVF
holds VF to VSS. Each pixel's MF then sees the VGS of MFP and carries IF
once its OUT lies a few UT above IN. MTB, a copy of the loop's tail MT,
makes the gate of the OTA's tail. MRD, a copy of the loop's resistor MR
with its source on REP, makes the gate VR_LEAK of MR and MRI. MR sits near
the pixel's baseline at nearly zero VDS, so its conductance is about
IR/UT, near 100 MOhm for IR = 0.26 nA, set by IR and UT and not by a tied
gate. During a hit MR saturates near IR, which keeps the OUT side of the
OTA still.

MPB, M1R, M2R, MPR, MFR, MFM and MFP are each 16 parallel copies of the
pixel's geometry, at 16 times the pixel's current, so that their mismatch
reaches REP and VF divided by four. Each copy is its own instance, and
none carries m=.

2 Ports
=======

The ports are listed in the order of the subcircuit.

========  =========  ====================================================
Port      Direction  Meaning
========  =========  ====================================================
VF        output     Discharge gate voltage to each pixel's MF
VBP_CSA   output     Gate of the pixel loads, filtered
VB_LEAK   output     Gate of the leakage OTA's tail, tail reference sunk
                     here
VR_LEAK   output     Gate of the loop's resistors MR and MRI, IR sourced
                     in here
IREF_P    input      Load reference, 40 uA sunk here into MPB
IREF_F    input      IF reference, 64 nA sunk here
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
IREF_P   Sunk into VSS                       40 uA
IREF_F   Sunk into VSS                       64 nA
VB_LEAK  Sunk into VSS                       50 nA
VR_LEAK  Sourced from VDDA                   0.26 nA
AVDD_F   Held at {vdd}                       1.2 V
=======  ==================================  ==========

IREF_P and IREF_F are 16 times the pixel's load current of 2.5 uA and its
IF of 4 nA. The 50 nA of the tail reference is the current of the loop's
tail MT, and IR is the current of MRD and of MR.

4 Devices
=========

Every transistor is a request in ``design/column_bias.tcl`` at tt, 27 C,
apart from the fixed line of RBP, and the capacitors are fixed ``cap``
lines. ``make build/netlists/column_bias.spice`` sizes and netlists them. A
copy repeats the request of the device it copies, VDS included, so that the
sizer draws it exactly as that device, and a count of 16 repeats it.
``tests/benches.test`` holds each copy to its partner in model, W, L and
fingers, and its count to 16 times the partner's. The sizes of the
uncommitted tree on d12ef16, from ``build/sizes/column_bias.csv``, are
below. W is a copy's own width.

======  =============  ======  ======  =======  =====  ======================  ===========================================
Device  Model          W (um)  L (um)  Fingers  Count  Set by                  Reason
======  =============  ======  ======  =======  =====  ======================  ===========================================
MPB     sg13_lv_pmos   6.96    5       2        16     csa's MP, gm/ID 9       Diode that makes the load gate
RBP     sg13_lv_pmos   0.3     5       1        1      Fixed line              Resistor into VBP_CSA, gate at VSS
CBP     cap_cmim       37      37      1        2      Fixed ``cap``           4.1 pF from VBP_CSA to VDDA
M2R     sg13_lv_nmos   4.13    1       1        16     csa's M2, gm/ID 20.7    Replica's upper device
M1R     sg13_lv_nmos   1.00    2       1        16     csa's M1, VGS 0.419 V   Replica's lower device, gate on REP
MPR     sg13_lv_pmos   6.96    5       2        16     csa's MP, gm/ID 9       Replica's load at the pixel's VDS
MFR     sg13_lv_pmos   1.51    10      1        16     Request, gm/ID 29       IF mirror input, near the gm/ID plateau
MFM     sg13_lv_pmos   1.51    10      1        16     MFR's request, group    IF mirror output into VF, 1:1
MFP     sg13_lv_nmos   2.41    8       1        16     csa's MF, VGS 0.145 V   Diode that sets VF above REP
CVF     cap_cmim       44      44      1        2      Fixed ``cap``           5.8 pF from VF to VSS
MTB     sg13_lv_pmos   2.00    8       2        1      Loop's MT, gm/ID 20     Diode that makes VB_LEAK, fingers of 1.0 um
MRD     sg13_lv_nmos   0.88    10      1        1      Loop's MR, VGS 0.10 V   Diode that makes VR_LEAK above REP
======  =============  ======  ======  =======  =====  ======================  ===========================================

MFR and MFM carry 4 nA a copy even at the longest tabulated length, 10 um,
and so sit in weak inversion at any width the tables allow. Their request
is near the gm/ID plateau, where a larger area, and not a lower gm/ID,
improves how well MFM copies MFR.

RBP and CBP filter the load gate. MPB's diode is about 2.8 kOhm, so a
capacitor alone would need some 600 pF for a pole under 100 kHz. RBP, a
0.3/5 um PMOS with its gate at VSS, sits in triode at 0.4 to 1.3 MOhm over
the corners. It carries no current but the gate leakage of the loads on
the line, about 50 pA for each MP-sized gate at tt, 27 C, and so RBP is
kept short. The 16 MPR and the bench's one MP put about 0.85 nA through
it, which lifts VBP_CSA 0.54 mV above MPB's gate at tt, 27 C. MPR sits on VBP_CSA
and not on MPB's gate, so the replica sees the same shift as the pixels.
VF needs no resistor, since MFP's 16 copies at 64 nA make a node of about
0.5 MOhm.

5 Operating points
==================

The sizer's operating point of each request at tt, 27 C is below, from
``build/sizes/column_bias.op.csv`` as ``make
build/netlists/column_bias.spice`` wrote it on the uncommitted tree on
d12ef16. It is the point of one copy. The voltages of the PMOS devices are
magnitudes. VDS is the request's, which for a copy is that of the device it
copies and not its own.

======  ===========  ========  ======  ======  =======  =======  =======
Device  gm/ID (1/V)  ID        W (um)  L (um)  Fingers  VGS (V)  VDS (V)
======  ===========  ========  ======  ======  =======  =======  =======
MPB     8.99         2.5 uA    6.96    5       2        0.542    0.820
M2R     20.67        2.5 uA    4.13    1       1        0.284    0.287
M1R     8.69         2.5 uA    1.00    2       1        0.419    0.132
MPR     8.99         2.5 uA    6.96    5       2        0.542    0.820
MFR     29.00        4 nA      1.51    10      1        0.293    0.300
MFM     29.00        4 nA      1.51    10      1        0.293    0.300
MFP     32.12        4 nA      2.41    8       1        0.146    0.100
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
the current of MF. Two AC runs then drive VBP_CSA and VF in turn with a
unit current and read each line's impedance, whose -3 dB point is the pole
that filters the line's noise. The figures below are from ``tclsh
benches/column/run.tcl build/netlists CORNER TEMP
build/study/column_CORNER_TEMP``, one ngspice run on one thread at each
corner and temperature, on the uncommitted tree on d12ef16. Each run writes
its report.txt into its folder.

=========  =========  ========  ========  ========  ========  ========  ========  ========
Corner     Temp (C)   REP (V)   REP less  VF (V)    VBP_CSA   MF at     VR_LEAK   VB_LEAK
                                baseline            (V)       200 mV    (V)       (V)
                                (mV)                          (nA)
=========  =========  ========  ========  ========  ========  ========  ========  ========
tt         -20        0.4281    +0.12     0.620     0.650     4.06      0.585     0.803
tt         27         0.4186    +0.14     0.564     0.658     4.23      0.521     0.828
ss         -20        0.4757    +0.13     0.707     0.602     3.91      0.675     0.754
ss         27         0.4665    +0.15     0.651     0.609     4.09      0.612     0.778
ff         -20        0.3823    +0.10     0.537     0.701     4.19      0.497     0.856
ff         27         0.3726    +0.10     0.481     0.709     4.37      0.436     0.881
=========  =========  ========  ========  ========  ========  ========  ========  ========

REP stands 0.09 to 0.14 mV above the pixel's baseline at every corner. The
replica carries IF and IR on top of its 40 uA. MF carries 3.91 to 4.37 nA,
within 10 % of IF. MFP's VDS is its own VGS, while MF's is 0.2 V here, so
MF takes a little less than IF at ss, -20 C and a little more at ff, 27 C.

The table below gives the decoupling of both lines from the same runs.

=========  =========  ==========  ==========  ==========  ==========
Corner     Temp (C)   VBP_CSA     VBP_CSA     VF          VF
                      (MOhm)      pole (kHz)  (MOhm)      pole (kHz)
=========  =========  ==========  ==========  ==========  ==========
tt         -20        0.61        28.2        0.403       62.0
tt         27         0.64        27.1        0.474       52.7
ss         -20        1.31        12.7        0.403       57.0
ss         27         1.24        13.5        0.473       48.5
ff         -20        0.38        46.4        0.403       68.1
ff         27         0.41        43.0        0.469       58.4
=========  =========  ==========  ==========  ==========  ==========

Both poles lie under 100 kHz at every corner, VBP_CSA's at 12.7 to 46.4
kHz and VF's at 48.5 to 68.1 kHz, with one pixel on the cell. The gates
of a column's pixels only lower them. The 16 MPR add about 4.5 pF of gate
to CBP's 4.1 pF on VBP_CSA. VBP_CSA's pole moves with RBP, which is
highest at ss, where the load gate lies lowest. The noise design aid gives
the lines' share of the csa's noise (CSA noise design aid, section 5).

``tests/column.test`` runs the deck at tt, 27 C and compares its figures
with the sizer's operating points, each within 10 mV or 10 %, and the two
poles with their RC from the cell's own capacitors at the kit's 1.5
fF/um2 and the gates on each line from the sizer's cgg. ``tclsh
tests/column.test`` passed all 18 of its tests on the uncommitted tree on
d12ef16, with the figures below. Apart is the simulated figure less the
hand value.

=========================  ============  ===================================  =========
Figure                     Simulated     Hand value                           Apart
=========================  ============  ===================================  =========
REP                        0.4186 V      VGS of M1, 0.4189 V                  -0.3 mV
VF less REP                0.1456 V      VGS of MF, 0.1462 V                  -0.6 mV
VBP_CSA                    0.6577 V      1.2 V less VGS of MP, 0.6581 V       -0.4 mV
VR_LEAK less REP           0.1027 V      VGS of MRD, 0.1001 V                 +2.6 mV
VB_LEAK                    0.8280 V      1.2 V less VGS of MTB, 0.8279 V      +0.1 mV
MF at 200 mV               4.23 nA       IF, 4 nA                             +5.7 %
VF's impedance             0.474 MOhm    1 / (16 gm of MF), 0.486 MOhm        -2.6 %
VBP_CSA's pole             27.1 kHz      8.90 pF (CBP, 17 MP gates), 28.1     -3.7 %
                                         kHz
VF's pole                  52.7 kHz      6.33 pF (CVF, 17 MF gates), 53.1     -0.7 %
                                         kHz
=========================  ============  ===================================  =========

MRD's request takes MR's VSB of 0.4 V, while REP holds MRD's source at
0.419 V, which is most of the 2.6 mV between VR_LEAK and its hand value.

7 Benches and the inline copy
=============================

The cell is netlisted and not drawn, and signoff judges a bench on the
schematic while any of its cells is undrawn. A sign-off bench that placed
``column_bias`` would therefore judge the csa's schematic and not its
extraction. The charge and headroom benches and the BWLIM step deck hold
the cell's devices inline instead, as the comment in ``benches/charge.sp``
says: MPB with RBP and CBP, M1R, M2R and MPR, and MFP with CVF, each as
many times as the size table repeats it, with an ideal 64 nA in place of
the IF mirror MFR and MFM. ``tests/benches.test`` holds every inline line
to the built size table in model, W, L and fingers, and the number of
lines of each device to its count. The design aids place the cell itself,
in the deck of section 6, in ``make loop``, ``make noise`` and ``make
tot-spread``.

Before this revision the inline copy was a load mirror and one MFP on a
replica csa, whose MF put a second gate on VF and let VF follow OUT through
MF's gate-drain capacitance. CVF now holds VF still, which takes the
charge gain up by several per cent on the same csa (CSA noise design aid,
section 3.1).

8 Notes and open points
=======================

The cell is netlisted and not drawn, and signoff/pending holds it as
plan:cell:column_bias. The sign-off benches bias the extracted csa through
the inline copy of section 7. The charge bench's mismatch samples vary that
copy together with its one pixel, so they do not split the spread of IF
between columns from its spread between the pixels of one column. The ToT
spread page gives the column's share of the ToT spread from ``make
tot-spread``, which places the cell itself. The gate leakage that crosses
RBP grows with the number of pixels on the line, about 50 pA each at tt,
27 C, and no run with a whole column's loads is kept.
