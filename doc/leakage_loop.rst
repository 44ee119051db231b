.. ----------------------------------------------------------------------------
.. leakage_loop.rst    Leakage loop datasheet
.. ----------------------------------------------------------------------------

============
Leakage loop
============

1 Function
==========

The cell ``leakage_loop`` sits in each pixel and feeds the detector's
leakage into the csa's input, so that MF carries no standing current at
the baseline. An OTA compares OUT, through an OUT-side low pass, with IN
and steers the PMOS ML, which sources the leakage from VDDA into IN
through the low pass of RL and CL.

The OTA is a PMOS pair, MA with its gate on OUTF and MB with its gate on
IN, each with its bulk on the common source TAIL, fed by the tail MT from
VB_LEAK. The NMOS mirror MD and MM has its diode on MB's side, so the OTA
output OTA, the drain of MA, falls when OUT rises above IN. MG, a diode of
one MD finger on the OTA output, holds the OTA's gain near 4 (section 8).
The OUT-side low pass is MR from OUT to OUTF, its gate on VR_LEAK from the
column bias, and CLP from OUTF to VSS.

The OTA output drives ML through a subtraction stage. MC, a second mirror
of the column's MTB, sources 75 nA into node SPLIT, where MS, with its
gate on the OTA output, sinks part of it and the diode MQ takes the rest.
MK copies MQ's current out of the PMOS diode MLD at node DRIVE, and ML,
half of MLD, copies it into IN through RL and CL. A falling OTA output
therefore raises ML's current, and an OTA output at its highest level
leaves ML nearly off at every corner, at 0.41 nA or less (section 4.5).
RL is two long NMOS in series from DRIVE to GL, each with its gate on its
terminal towards DRIVE, and CL lies from GL to VDDA.

The cell is netlisted and not drawn, so every figure below is from its
schematic, with the csa and the column bias of this revision at transistor
level.

2 Ports
=======

The ports are listed in the order of the subcircuit.

========  =========  ====================================================
Port      Direction  Meaning
========  =========  ====================================================
IN        in/out     csa input, sensed by MB and fed by ML
OUT       input      csa output, sensed through MR and CLP
VB_LEAK   input      Gate of MT and MC, from MTB in the column bias
VR_LEAK   input      Gate of MR, from MRD in the column bias
VDDA      supply     Analog supply, 1.2 V
VSS       supply     Ground
========  =========  ====================================================

The benches sink 50 nA from VB_LEAK and source IR = 0.26 nA into VR_LEAK,
as ``doc/column_bias.rst`` gives.

3 Devices
=========

Every transistor is a request in ``design/leakage_loop.tcl`` at tt, 27 C,
with its VDS and VSB at the channel's operating point at 10 nA, and CLP and
CL are fixed ``cap`` lines. ``make build/netlists/leakage_loop.spice`` sizes
and netlists them. The sizes of this revision are below.

======  =============  ======  ======  =======  ===========================  ================================================
Device  Model          W (um)  L (um)  Fingers  Set by                       Reason
======  =============  ======  ======  =======  ===========================  ================================================
MT      sg13_lv_pmos   2       8       2        gm/ID 20, 50 nA, 1 um        Tail, two fingers of MTB's width
MC      sg13_lv_pmos   3       8       3        gm/ID 20, 75 nA, 1 um        Subtraction source, three fingers
MA, MB  sg13_lv_pmos   4.07    2       1        gm/ID 30.5, 25 nA, group     Pair, 8.1 um2 each for offset
MD      sg13_lv_nmos   6.8     10      4        gm/ID 30.5, 25 nA, group     Mirror diode
MM      sg13_lv_nmos   5.1     10      3        gm/ID 30.5, 19 nA, group     Mirror output, three of MD's four fingers
MG      sg13_lv_nmos   1.7     10      1        gm/ID 30.5, 6 nA, group      Gain limit, one of MD's fingers
MS      sg13_lv_nmos   20.4    10      12       gm/ID 30.5, 75 nA, group     Sinks MC's current at the OTA's rest level
MQ, MK  sg13_lv_nmos   0.58    10      1        gm/ID 22, 30 nA, group       Subtraction mirror
MLD     sg13_lv_pmos   1.1     0.35    2        VGS 0.27 V, 20 nA, group     ML's reference, twice ML
ML      sg13_lv_pmos   0.55    0.35    1        VGS 0.27 V, 10 nA, group     Short and narrow for its gate current
MR      sg13_lv_nmos   0.88    10      1        VGS 0.10 V, 0.26 nA          Resistor near UT/IR, as MRD
CLP     cap_cmim       23      23      1        Fixed ``cap``                0.79 pF, time constant of 50 us or more
RL      sg13_lv_nmos   0.5     10      1        One finger, 3.5 pA at 10 mV  Two in series, each 2.9 GOhm at VGS 44 mV
CL      cap_cmim       18      18      1        Fixed ``cap``                0.49 pF, under the plan's 0.5 pF
======  =============  ======  ======  =======  ===========================  ================================================

MT and MC give their finger width and count, since a group sets each
member's count from its own width and cannot make two and three fingers of
one width. The column's MTB repeats MT's request and MRD repeats MR's, so
that ``tests/benches.test`` finds them drawn alike. RL gives its finger,
so its current only sets the point that the sizer reports. 3.5 pA at 10 mV
is the least current that the ff, 27 C table holds at VGS 0 or above, so
that ``make check-invariant`` finds RL at all six corners. In the loop RL
sits at VGS 0, near 0.93 V above VSS at tt, 27 C, past the tables'
greatest VSB of 0.6 V, and the runs give its effect in place.
MR is requested a few UT into saturation, where it carries IR during a hit,
since at rest its VDS is tens of microvolts and it carries no current.

The sizes give the OTA an input offset of about 1.3 mV rms by hand, from
the kit's mismatch (2.2 mV um for the PMOS pair over 8.1 um2 each, 1.1 mV,
and 3.9 mV um for MD against MM, 0.7 mV at equal gm). The offset is no
figure of a run.

4 Results
=========

``tclsh benches/loop/corners.tcl build/netlists build/loop/corners`` runs
the channel (csa, column bias and loop) at tt, ss and ff at -20 and 27 C,
with ss on wcs and ff on bcs passives as signoff pairs them. At each corner
it first settles the circuit through the leakage levels in one transient
run, then finds the operating point of each level from that settled state
and runs the AC analyses there (section 7). Leakage is drawn out of IN to
VSS. The figures below are from that run on this revision's netlists.

4.1 Leakage
-----------

The loop carries 0 to 10 nA at every corner. OUT - IN stays within
1.13 mV at 1 nA, and reaches -4.01 mV without leakage and +4.67 mV at
10 nA. The baseline shift between 0 and 10 nA is at most 6.09 mV, under the
10 mV of the stretch row leakage_shift. At ss, -20 C, ML carries 9.39 of
the 10 nA and MF the rest.

=========  =========  =========  =========  ==========  ===========
Corner     OUT - IN   OUT - IN   OUT - IN   Shift       ML at
           0 nA (mV)  1 nA (mV)  10 nA      0 to 10 nA  10 nA (nA)
                                 (mV)       (mV)
=========  =========  =========  =========  ==========  ===========
tt, 27 C   -1.94      -0.17      2.09       3.96        9.73
tt, -20 C  -1.22      -0.30      1.51       2.69        9.78
ss, 27 C   -1.06      -0.01      2.35       3.36        9.71
ss, -20 C  -0.79      -0.05      4.67       5.38        9.39
ff, 27 C   -4.01      -1.13      2.20       6.09        9.71
ff, -20 C  -2.49      -0.62      0.62       3.06        9.91
=========  =========  =========  =========  ==========  ===========

4.2 OUT-side low pass
---------------------

MR's resistance is 1/gds at its operating point, the time constant is
1/(2 pi f) at the -3 dB point of OUTF over OUT with OUT driven alone, and
the drop is OUT - OUTF. The table gives each figure's range over 0, 1 and
10 nA. MA's gate current flows out of its gate into OUTF, so OUTF stands
above OUT.

=========  ==========  =============  ===============  ===========
Corner     MR (MOhm)   Time           MA's gate        Drop, worst
                       constant       current, worst   (uV)
                       (us)           (pA)
=========  ==========  =============  ===============  ===========
tt, 27 C   99 to 114   80.3 to 93.2   0.27             -28.2
tt, -20 C  90 to 101   73.4 to 82.6   0.32             -31.0
ss, 27 C   106 to 120  95.0 to 107.7  0.12             -14.1
ss, -20 C  96 to 120   85.4 to 108.4  0.14             -15.5
ff, 27 C   82 to 102   59.7 to 75.4   0.53             -45.0
ff, -20 C  83 to 94    60.5 to 69.2   0.71             -63.3
=========  ==========  =============  ===============  ===========

The time constant is at least 59.7 us and the drop at most 64 uV at every
corner. MR lies from 18 % under to 21 % over UT/IR (99.5 MOhm) at 27 C
and up to 43 % over it (84 MOhm) at -20 C, since its source sits at OUTF
and MRD's at REP, which differ by OUT - IN.

4.3 Stability
-------------

The loop gain is measured by Tian's method at the OTA output (section 7).
The table gives the DC loop gain, the unity-gain frequency and the phase
margin at 1 and 10 nA.

=========  ==========  ==========  ==========  ==========  ==========  ==========
Corner     Gain        UGF         Margin      Gain        UGF         Margin
           1 nA        1 nA (Hz)   1 nA (deg)  10 nA       10 nA (Hz)  10 nA (deg)
=========  ==========  ==========  ==========  ==========  ==========  ==========
tt, 27 C   12.0        50.4        91.2        35.2        175         79.8
tt, -20 C  22.6        13.4        87.4        30.6        15.6        84.4
ss, 27 C   18.4        18.1        89.6        34.3        41.3        84.7
ss, -20 C  14.9        1.32        90.3        9.3         0.749       93.4
ff, 27 C   3.3         56.7        105.7       32.1        639         69.1
ff, -20 C  8.9         32.4        93.7        59.6        187         73.7
=========  ==========  ==========  ==========  ==========  ==========  ==========

The margin is at least 69.1 degrees, and the unity-gain frequency is at
most 639 Hz, at ff, 27 C and 10 nA, under the plan's aim of 1 kHz.

4.4 Supply current
------------------

The loop's own current is the current into its VDDA less the leakage that
ML carries: the tail's 50 nA, MC's 75 nA and MLD, which carries twice ML.

=========  ==============  ==============
Corner     0 nA (nA)       10 nA (nA)
=========  ==============  ==============
tt, 27 C   126.4           142.8
tt, -20 C  126.1           141.2
ss, 27 C   126.0           144.0
ss, -20 C  125.8           170.1
ff, 27 C   127.0           141.3
ff, -20 C  126.5           134.0
=========  ==============  ==============

At most 170.1 nA, under the budget of 0.2 uA. MR costs the pixel nothing,
since its bias diode MRD is in the column. At ss, -20 C, ML's gate current
holds GL above DRIVE, so MLD carries more than twice ML there.

4.5 ML at the OTA's highest level
---------------------------------

The top level of the run pushes 1 nA into IN, which drives the OTA output
to its highest level and ML to its least current. MG, not TAIL, sets that
level, since the OTA output is a diode load there. ML's current at that
level is at most 0.41 nA, at ff, 27 C. Without leakage ML still carries
0.11 to 0.59 nA, set by MK's leakage at SPLIT near zero, and MF takes it
back to OUT, which is why OUT - IN is negative at 0 nA.

=========  ==========  ==========  ==============  ==============
Corner     OTA output  TAIL (V)    ML at top (nA)  ML at 0 nA (nA)
           (V)
=========  ==========  ==========  ==============  ==============
tt, 27 C   0.141       0.654       0.118           0.267
tt, -20 C  0.183       0.713       0.068           0.187
ss, 27 C   0.174       0.752       0.033           0.137
ss, -20 C  0.216       0.810       0.019           0.114
ff, 27 C   0.111       0.556       0.407           0.593
ff, -20 C  0.152       0.615       0.245           0.408
=========  ==========  ==========  ==============  ==============

5 Two hits
==========

``tclsh benches/loop/two_hit.tcl build/netlists build/loop/two_hit`` puts
two hits of 15000 e- (2.4033 fC in 1 ns) 50 us apart into the csa at ff,
27 C with 10 nA of leakage, BWLIM low, with the loop and the column bias.
The transient starts from the operating point with the leakage flowing.
The ToT is the width of OUT above one fixed level, the baseline before the
first hit plus 20 mV, for both hits. The figures of that run are below.

=====================================  ==========
Figure                                 Value
=====================================  ==========
Baseline before the first hit          0.33654 V
Baseline before the second hit         0.33651 V
Level                                  0.35654 V
Peak of each hit                       0.7419 V
ToT of the first hit                   497.14 ns
ToT of the second hit                  496.75 ns
Second against first                   -0.08 %
GL before the second hit less before   -0.010 mV
the first
=====================================  ==========

The second ToT is within 0.08 % of the first, against at most 2 % (design
review, R13 and S2). RL's gates on their DRIVE-side terminals block RL
while a hit pulls DRIVE down, so GL moves by 10 uV.

6 Gain lost to the loop
=======================

``tclsh benches/loop/gain.tcl build/netlists build/loop/gain`` puts 2000 e-
into two csa channels on one column bias, one with the loop and one alone,
both without leakage, as the charge bench does. The figures of that run
are below.

=========  ======  ============  ============  ==========
Corner     BWLIM   With loop     Alone         Lost (%)
                   (mV/ke-)      (mV/ke-)
=========  ======  ============  ============  ==========
tt, 27 C   0       23.09         25.05         7.81
tt, 27 C   1       20.99         22.81         7.98
ss, -20 C  0       24.23         25.96         6.67
ss, -20 C  1       21.98         23.58         6.82
=========  ======  ============  ============  ==========

The loop adds its capacitance at IN, from the operating point of the
corner run: MB's gate with its overlaps, 24.5 to 26.0 fF, and ML's drain
with its overlap and junction, 0.39 to 0.43 fF, 24.9 to 26.4 fF in all
(25.4 fF at tt, 27 C). MR's side is on OUT.

7 Method
========

The loop's nodes reach teraohms at ss, -20 C. The decks therefore lower
gmin from 1e-12 S, which would pass picoamperes, to 1e-15 S, and a direct
operating point of the whole channel often fails to converge at -20 C and
falls back to ngspice's transient start, which is no operating point.
Each runner first runs the circuit through its leakage levels in one
transient, 40 s a level with a 1 s ramp between, and takes the node
voltages at the end of each level as nodesets for that level's operating
point. A run whose operating point still falls back to a transient start
fails.

The loop gain is measured by Tian's method on a copy of the filled cell
cut between the OTA output and the gate of MS, which every path of the
loop crosses, including the path through MB's gate on IN. The runner
writes that copy from ``build/netlists/leakage_loop.spice``. A voltage
source in series and a current source into the OTA side each drive one AC
run from the operating point, and the loop gain is
-1/(1 - 1/(2(AD - BC) + B + C)), with A and B the probe current and OTA
voltage of the first run and C and D those of the second. The runner finds
the unity-gain frequency where the magnitude first falls through 1,
interpolated on log axes, and the margin as 180 degrees plus the phase
there.

8 Targets not met
=================

One aim of the plan is not met, and the loop's form differs from the
plan's direct drive of ML by the OTA. Each was tried on scratch copies of
this design, sized and run as below, and none of those copies is
committed.

The OTA of the plan drives ML's gate directly through RL. Its output can
rise no higher than TAIL, which rests near 0.56 V at ff, 27 C, 0.64 V
under VDDA, while an ML of 0.5/10 um carries 0.1 nA only within 0.15 V of
VDDA there. A copy of that form (MT, MA, MB, MD, MM, MR and CLP as here,
four RL of 0.5/10 um, ML 0.63/10 um), run by ``tclsh
build/loop/attempts/direct/op.tcl CORNER TEMP``, held its OTA output at
0.556 V against TAIL at 0.560 V and ML at 77 nA at ff, 27 C, whatever the
leakage, with OUT 100 mV under IN. At tt, 27 C ML carried 18 nA. At ss,
-20 C the long ML's gate current held GL 0.76 V above the OTA output
through the blocked RL, and ML reached 7.7 of 10 nA. The subtraction stage
of section 1 replaces the direct drive.

OUT - IN within about 1 mV, the plan's aim, is met at 1 nA only, with
-4.01 mV at 0 nA and +4.67 mV at 10 nA. The error at 10 nA is 10 nA times
MF's resistance near UT/IF, 6.5 MOhm, over the DC loop gain, so 1 mV needs
a loop gain near 65. The loop's second pole is the OUT-side low pass at 2
to 3 kHz, and each node inside the RL chain adds a pole a few times above
CL's, from RL's gate capacitance to VSS, so a loop gain much over 35 at
ff, 27 C costs the margin. At ss, -20 C ML's gate current of about 5 fA
crosses RL into GL against RL's own leakage of a few fA, which lifts GL
above DRIVE and takes the loop's reserve. The three recorded copies, each
run by ``tclsh benches/loop/corners.tcl build/loop/attempts/NAME/netlists
build/loop/attempts/NAME/corners ff 27 ss -20`` after ``sh
build/loop/attempts/make.sh``, are below. The ff, 27 C figures of ungated
and gain3 are from the same command at ff, 27 C alone, since their ss,
-20 C runs stopped.

=========  ============================  ==============  ==========  ==========  =========================
Copy       Change                        OUT - IN at     UGF at      Margin at   ss, -20 C at 10 nA
                                         ff, 27 C (mV)   ff, 27 C    ff, 27 C
                                         0 / 1 / 10 nA   10 nA (Hz)  10 nA
                                                                     (deg)
=========  ============================  ==============  ==========  ==========  =========================
ungated    No MG, OTA gain near 48       -1.92 / -0.27   1687        35.4        Settling run stopped by
                                         / 0.54                                  ngspice
gain3      MD, MM and MG 3:2:1           -4.42 / -1.35   503         74.0        ML 8.55 nA, +13.0 mV, no
                                         / 3.00                                  true operating point
rl1        One RL device                 -3.55 / -0.84   1102        65.0        ML 9.58 nA, +3.13 mV
                                         / 2.42
this       MD, MM and MG 4:3:1, two RL   -4.01 / -1.13   639         69.1        ML 9.39 nA, +4.67 mV
                                         / 2.20
=========  ============================  ==============  ==========  ==========  =========================

The ungated copy holds OUT - IN within 2 mV but has 35.4 degrees of
margin. gain3 lowers the loop gain and cannot carry 10 nA at ss, -20 C.
rl1 has the least error at 10 nA at ss, -20 C and misses the 1 kHz aim.
This revision keeps the margin over 60 degrees, the unity-gain frequency
under 1 kHz and the shift under 10 mV, and leaves OUT - IN at up to
4.7 mV. By estimate, not run, a CL of about 1 pF would allow a loop gain
near 65 at the same margin.

9 Hand comparisons
==================

``tests/loop.test`` runs the corner runner at tt, 27 C and the two-hit
runner at ff, 27 C and compares the figures below with hand values.

==================================  ===========================  ==========
Figure                              Hand value                   Tolerance
==================================  ===========================  ==========
MR at 1 nA                          UT/IR, 99.5 MOhm             10 %
Time constant at 1 nA               MR times CLP and MA's gate   10 %
Drop at 1 nA                        Minus MR times MA's gate     10 %
                                    current
Own current at 10 nA                125 nA and twice ML          10 %
UGF at 10 nA                        DC gain times the -3 dB      25 %
                                    frequency
Margin at 10 nA                     90 degrees less the low      10 degrees
                                    pass at the UGF
OUT - IN at the top level           -UT ln(1 + I/IF), IF 4 nA    25 %
Shift                               OUT at 10 nA less OUT at 0   Exact
ToT of the first hit                15000 e- over IF, 600 ns     25 %
==================================  ===========================  ==========

The gain lost to the loop and the capacitance at IN have no hand
comparison in the tests.

10 Notes and open points
========================

The figures are from the schematic netlists. The loop's layout, its R/C
extraction, its mismatch and its noise are not run, and no sign-off bench
holds the loop yet. The models are quasi-static, so the spread of RL's
channel charge along its 10 um is not in the loop gain. The nodes of RL
and GL are near 0.93 V and their leakage to VSS is in the models only as
PSP's junction currents.
