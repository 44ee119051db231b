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
netlisted and not drawn, so every figure below is from its schematic.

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
copy to its partner in model, W, L, fingers and count. The sizes of this
revision are below.

======  =============  ======  ======  =======  ======================  ===========================================
Device  Model          W (um)  L (um)  Fingers  Set by                  Reason
======  =============  ======  ======  =======  ======================  ===========================================
MPB     sg13_lv_pmos   8.68    8       2        csa's MP, gm/ID 8       Diode that makes VBP_CSA
M2R     sg13_lv_nmos   3.04    1       1        csa's M2, gm/ID 19      Replica's upper device
M1R     sg13_lv_nmos   1.00    0.75    1        csa's M1, VGS 0.383 V   Replica's lower device, gate on REP
MPR     sg13_lv_pmos   8.68    8       2        csa's MP, gm/ID 8       Replica's load, 2.5 uA at the pixel's VDS
MFR     sg13_lv_pmos   1.51    10      1        Request, gm/ID 29       IF mirror input, near the gm/ID plateau
MFM     sg13_lv_pmos   1.51    10      1        MFR's request, group    IF mirror output into VF, 1:1
MFP     sg13_lv_nmos   1.19    8       1        csa's MF, gm/ID 31.5    Diode that sets VF above REP
MTB     sg13_lv_pmos   1.99    8       1        Loop's MT, gm/ID 20     Diode that makes VB_LEAK
MRD     sg13_lv_nmos   0.88    10      1        Loop's MR, VGS 0.10 V   Diode that makes VR_LEAK above REP
======  =============  ======  ======  =======  ======================  ===========================================

MFR and MFM carry 4 nA even at the longest tabulated length, 10 um, and so
sit in weak inversion at any width the tables allow. Their request is near
the gm/ID plateau, where a larger area, and not a lower gm/ID, improves how
well MFM copies MFR.

5 Operating points
==================

The sizer's operating point of each request at tt, 27 C is below, from
``build/sizes/column_bias.op.csv`` as ``make
build/netlists/column_bias.spice`` wrote it. The voltages of the PMOS
devices are magnitudes. VDS is the request's, which for a copy is that of
the device it copies and not its own.

======  ===========  ========  ======  ======  =======  =======  =======
Device  gm/ID (1/V)  ID        W (um)  L (um)  Fingers  VGS (V)  VDS (V)
======  ===========  ========  ======  ======  =======  =======  =======
MPB     8.00         2.5 uA    8.68    8       2        0.573    0.820
M2R     18.98        2.5 uA    3.04    1       1        0.298    0.300
M1R     11.77        2.5 uA    1.00    0.75    1        0.383    0.083
MPR     8.00         2.5 uA    8.68    8       2        0.573    0.820
MFR     29.00        4 nA      1.51    10      1        0.293    0.300
MFM     29.00        4 nA      1.51    10      1        0.293    0.300
MFP     31.49        4 nA      1.19    8       1        0.170    0.100
MTB     19.99        50 nA     1.99    8       1        0.377    0.300
MRD     32.58        0.26 nA   0.88    10      1        0.100    0.100
======  ===========  ========  ======  ======  =======  =======  =======

6 Outputs at the corners
========================

The deck ``benches/column/column.sp`` feeds the cell with the currents of
section 3 and puts one csa beside it at rest, as in the charge bench with
BWLIM low. A second csa has its IN held at the first one's IN by an ideal
source and its OUT 200 mV above it, and the current in that IN's source is
the current of MF. The figures below are from ``tclsh benches/column/run.tcl
build/netlists CORNER TEMP build/study/column_CORNER_TEMP``, one ngspice
operating point on one thread at each corner and temperature, on the
netlists of this revision. Each run writes its report.txt into its folder.

=========  =========  ========  ========  ========  ========  ========  ========
Corner     Temp (C)   REP (V)   REP less  VF (V)    VBP_CSA   MF at     VR_LEAK
                                baseline            (V)       200 mV    (V)
                                (mV)                          (nA)
=========  =========  ========  ========  ========  ========  ========  ========
tt         -20        0.4018    +0.10     0.615     0.622     3.98      0.556
tt         27         0.3831    +0.12     0.552     0.626     4.14      0.482
ss         -20        0.4530    +0.11     0.709     0.574     3.83      0.650
ss         27         0.4345    +0.12     0.646     0.577     3.99      0.576
ff         -20        0.3529    +0.09     0.526     0.672     4.12      0.465
ff         27         0.3343    +0.10     0.462     0.678     4.27      0.393
=========  =========  ========  ========  ========  ========  ========  ========

REP stands 0.09 to 0.12 mV above the pixel's baseline at every corner. The
replica carries IF and IR on top of the 2.5 uA, about 4.3 nA more into a
diode of about 36 uS at tt, 27 C. MF carries 3.83 to 4.27 nA, within 7 %
of IF. MFP's VDS is its own VGS, 0.26 V at ss, -20 C and 0.13 V at ff,
27 C, while MF's is 0.2 V, so MF takes a little less than IF at the first
and a little more at the second. In a scratch run of the same deck with
OUT held at MFP's own VGS above IN, MF carried 4.02 nA at ss, -20 C and
4.03 nA at ff, 27 C, and AVDD_F gave 8.01 and 8.02 nA to MFR and MFM
together. VB_LEAK lies at 0.752 to 0.874 V.

``tests/column.test`` runs the deck at tt, 27 C and compares its figures
with the sizer's operating points, each within 10 mV or 10 %, as below.

=========================  ============  ==============================  =========
Figure                     Simulated     Hand value                      Apart
=========================  ============  ==============================  =========
REP                        0.3831 V      VGS of M1, 0.3833 V             -0.2 mV
VF less REP                0.1686 V      VGS of MF, 0.1695 V             -0.9 mV
VBP_CSA                    0.6265 V      1.2 V less VGS of MP, 0.627 V   -0.5 mV
VR_LEAK less REP           0.0986 V      VGS of MRD, 0.100 V             -1.6 mV
VB_LEAK                    0.8237 V      1.2 V less VGS of MTB, 0.823 V  +0.3 mV
MF at 200 mV               4.14 nA       IF, 4 nA                        +3.4 %
=========================  ============  ==============================  =========

MRD's request takes MR's VSB of 0.4 V, while REP holds MRD's source at
0.383 V. A scratch call of the sizer at MRD's own VDS of 0.099 V and VSB
of 0.383 V gave a VGS of 0.0979 V, 0.7 mV from the simulation.

7 Benches on the column bias
============================

The charge and headroom benches and the BWLIM step deck take their bias
from one column bias fed as in section 3. Before, each had inline kit
devices, a load mirror drawn as MP and an MFP drawn as MF whose source sat
on a second csa with its IN tied to its OUT. Both ways were run on this
revision's csa schematic. The run after the move is ``signoff sim
signoff/pixel.toml charge --schematic --at bwlim=0,1 --out
build/study/column_charge``, and the same for headroom into
build/study/column_headroom. The run before is the same command on the
decks of the last commit, with their mirrors set to this revision's MP and
MF, in a scratch configuration under build/study/column_before_resized.

=========  =========  ========  =============  =============  =============  =============
Corner     Temp (C)   Baseline  Gain BWLIM 0   Gain BWLIM 1   Headroom       Headroom
                      (V)       (mV/ke-)       (mV/ke-)       BWLIM 0 (mV)   BWLIM 1 (mV)
=========  =========  ========  =============  =============  =============  =============
tt         -20        0.4017    27.31 / 26.83  24.93 / 24.48  134.0 / 139.7  157.8 / 163.8
tt         27         0.3830    26.27 / 25.84  23.95 / 23.55  149.7 / 154.8  173.5 / 178.9
ss         -20        0.4529    27.26 / 26.81  24.81 / 24.38  81.5 / 86.7    104.4 / 110.1
ss         27         0.4344    26.24 / 25.83  23.86 / 23.47  96.4 / 101.1   119.3 / 124.4
ff         -20        0.3528    27.34 / 26.85  25.04 / 24.57  184.7 / 190.8  208.7 / 215.2
ff         27         0.3342    26.30 / 25.85  24.07 / 23.65  201.3 / 206.7  225.3 / 230.9
=========  =========  ========  =============  =============  =============  =============

Each pair is before / after. The baseline is the same to 0.2 uV. The gain
falls by 0.38 to 0.50 mV/ke-, under 2 %, and the headroom rises by 4.7 to
6.4 mV as the peak falls. On the schematic the csa headroom row (at least
100 mV) now holds at ss, 27 C with BWLIM low, by 1.1 mV, and at ss, -20 C
with BWLIM low it still misses at 86.7 mV.

The change comes from VF's capacitance and not from REP. The old replica
was a whole csa, whose MF added a second gate of about 17 fF to VF. When
OUT rises, MF's gate-drain capacitance lifts VF, and with half the
capacitance VF rises 3.3 mV at tt, 27 C with BWLIM low against 2.2 mV
before, so MF drains more during the rise. A scratch run of the new charge
deck with 17 fF more on VF gave 26.23 mV/ke- against 26.27 before. On the
chip VF carries the MF gates of the whole column, so the one-pixel bench
reads the gain a little low.

The same charge command also runs the 40 fixed-seed mismatch samples of
the row charge_gain_mismatch at each corner, temperature and BWLIM setting.
The 480 samples gave 21.64 to 29.00 mV/ke- against at least 15, the least
at ss, 27 C with BWLIM set.

8 Notes and open points
=======================

The cell is netlisted and not drawn. signoff holds it as a cell with no
layout, and the benches simulate its schematic netlist beside the
extracted csa. The charge bench's mismatch samples vary the column bias
together with its one pixel, so they do not split the spread of IF between
columns from its spread between the pixels of one column.
