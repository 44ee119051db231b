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
the baseline. An OTA compares OUT with IN, each through a low pass of its
own, and steers the PMOS ML, which sources the leakage from VDDA into IN
through the low pass of RL and CL.

The OTA is a PMOS pair, MA with its gate on OUTF and MB with its gate on
INF, each with its bulk on the common source TAIL, fed by the tail MT from
VB_LEAK. MR joins OUT to OUTF, which CLP holds to VSS. MRI, a copy of MR
with its gate on VR_LEAK too, joins IN to INF, which only MB's gate loads,
so that IN sees neither the pair's capacitance nor TAIL's noise (the
design review, R14). The NMOS mirror MD and MM has its diode on MB's side,
so the OTA output OTA, the drain of MA, falls when OUT rises above IN. MG
and MGD are stacks of five of MD's fingers, diode-connected on OTA and on
MD's drain. The pair sees them alike, so they add no offset, and MG holds
the OTA's gain between 5.5 and 6.7 at every corner (section 4.3) without
clamping its swing.

The OTA output drives ML through a subtraction stage. MC, a second mirror
of the column's MTB, sources 75 nA into node SPLIT, where MS, with its
gate on the OTA output, sinks part of it and the diode MQ takes the rest.
MK copies MQ's current out of node DRIVE, where MU from VB_LEAK sources
12 nA and the PMOS diode MLD takes the rest. ML copies MLD into IN through
RL and CL. A falling OTA output therefore raises ML's current. A rising
one turns ML off, since DRIVE rises to VDDA once MK carries less than MU.
RL is four long NMOS in series from DRIVE to GL, each with its gate on its
terminal towards DRIVE, CL lies from GL to VDDA, and CF lies across RL
from DRIVE to GL. MX joins DRIVE and GL while LEAK_RST is high (the design
review, R17).

The OTA output rests under TAIL, 0.56 V at ff, 27 C and at most 0.81 V,
while ML turns off only within about 0.1 V of VDDA. The subtraction stage
therefore stands in for the plan's direct drive of ML by the OTA.

The cell is netlisted and not drawn, so every figure below is from its
schematic, with the csa and the column bias at transistor level. Every run
named below was made on the uncommitted tree on e3ee8be of branch
issue17-loop, which became commit ab29172. That tree holds the 16-copy
column bias of this revision but the csa of commit bce82c2, before its
input device grew to 2 um2, so the baseline in these runs lies about 35 mV
lower than on the merged cells. ``make loop`` was not run again on the
merged tree. ``tests/loop.test`` runs its corner runner at tt, 27 C and
its two-hit runner at ff, 27 C on the merged netlists in every CI run and
holds them to the hand values of section 11.

2 Ports
=======

The ports are listed in the order of the subcircuit.

========  =========  ====================================================
Port      Direction  Meaning
========  =========  ====================================================
IN        in/out     csa input, sensed through MRI and fed by ML
OUT       input      csa output, sensed through MR and CLP
VB_LEAK   input      Gate of MT, MC and MU, from MTB in the column bias
VR_LEAK   input      Gate of MR and MRI, from MRD in the column bias
LEAK_RST  input      Joins DRIVE and GL while high. High for at least 1 ms
                     at every power-up, once the supplies and reference
                     currents are up, and again after every rise of the
                     detector leakage. Low in operation.
VDDA      supply     Analog supply, 1.2 V
VSS       supply     Ground
========  =========  ====================================================

The benches sink 50 nA from VB_LEAK and source IR = 0.26 nA into VR_LEAK,
as ``doc/column_bias.rst`` gives.

3 Devices
=========

Every transistor is a request in ``design/leakage_loop.tcl`` at tt, 27 C,
with its VDS and VSB at the channel's operating point, and CLP, CL and CF
are fixed ``cap`` lines. ``make build/netlists/leakage_loop.spice`` sizes
and netlists them. The sizes of this revision are below.

======  =============  ======  ======  =======  =============================  ============================================
Device  Model          W (um)  L (um)  Fingers  Set by                         Reason
======  =============  ======  ======  =======  =============================  ============================================
MT      sg13_lv_pmos   2       8       2        gm/ID 20, 50 nA, 1 um          Tail, two fingers of MTB's width
MC      sg13_lv_pmos   3       8       3        gm/ID 20, 75 nA, 1 um          Subtraction source, three fingers
MA, MB  sg13_lv_pmos   4.07    2       1        gm/ID 30.5, 25 nA, group       Pair, 8.1 um2 each for offset
MD, MM  sg13_lv_nmos   0.78    10      1        gm/ID 25, 20.83 nA, group      Mirror, 7.8 um2 each
MG      sg13_lv_nmos   0.78    10      1        As MD, five in series          Gain limit on OTA
MGD     sg13_lv_nmos   0.78    10      1        As MD, five in series          MG's twin on MD's drain
MS      sg13_lv_nmos   2.34    10      3        gm/ID 25, 62.5 nA, group       Sinks most of MC's current at rest
MQ, MK  sg13_lv_nmos   0.58    10      1        gm/ID 22, 30 nA, group         Subtraction mirror
MU      sg13_lv_pmos   0.52    10      1        gm/ID 20, 12 nA                DRIVE pull-up, sets the rest level
MLD     sg13_lv_pmos   0.17    0.5     1        VGS 0.32 V, 10 nA, group       ML's reference, equal to ML
ML      sg13_lv_pmos   0.17    0.5     1        VGS 0.32 V, 10 nA, group       Narrow for its gate current
MR      sg13_lv_nmos   0.88    10      1        VGS 0.10 V, 0.26 nA            Resistor near UT/IR, as MRD
MRI     sg13_lv_nmos   0.88    10      1        VGS 0.10 V, 0.26 nA            MR's copy on the IN side
CLP     cap_cmim       20.5    20.5    1        Fixed ``cap``                  0.63 pF, time constant of 50 us or more
RL      sg13_lv_nmos   0.5     10      1        One finger, 3.5 pA at 10 mV    Four in series
CL      cap_cmim       18      18      1        Fixed ``cap``                  0.49 pF, under the plan's 0.5 pF
CF      cap_cmim       1.3     1.3     1        Fixed ``cap``                  2.5 fF, lead across RL
MX      sg13_lv_nmos   0.15    0.13    1        VGS 0.5 V, 140 nA, VSB 0.6 V   Reset switch, least width
======  =============  ======  ======  =======  =============================  ============================================

MT and MC give their finger width and count, since a group sets each
member's count from its own width and cannot make two and three fingers of
one width. The column's MTB repeats MT's request and MRD repeats MR's, so
that ``tests/benches.test`` finds them drawn alike. Each member of the
group of MD is requested at the current of one finger at the OTA's rest
level, so that MS comes out at three fingers. RL gives its finger, so its
current only sets the point that the sizer reports. 3.5 pA at 10 mV is the
least current that the ff, 27 C table holds at VGS 0 or above, so that
``make check-invariant`` finds RL at all six corners. MX is requested with
its source on DRIVE at power-up, near 0.7 V. MR and MRI are requested a
few UT into saturation, where they carry IR during a hit, since at rest
their VDS is tens of microvolts and they carry no current.

``make check-invariant`` on this revision found every device of the cell
at the six corners and temperatures, 108 points of the loop with a worst
error of 1.3 % (gds of MD at tt, -20 C), and no miss in 270 points of all
cells and trials.

The sizes give the OTA an input offset of about 2.0 mV rms by hand, from
the kit's mismatch (2.2 mV um for the PMOS pair over 8.1 um2 each, 1.1 mV,
and 3.9 mV um for MD against MM over 7.8 um2 each, 2.0 mV, scaled by their
gm/ID of 25 against the pair's 30.5 to 1.6 mV). It is no figure of a run,
and the loop's share of the ToT spread grows with it. MD, MM and MS as
stacks of two copies of twice the width give 1.4 mV, but the runs of
section 10 found that this costs the reset (mirror_ms).

4 Results
=========

``tclsh benches/loop/corners.tcl build/netlists build/loop/corners``, the
first step of ``make loop``, runs the channel (csa, column bias and loop)
at tt, ss and ff at -20 and 27 C, with ss on wcs and ff on bcs passives as
signoff pairs them. At each corner it first settles the circuit through
the leakage levels in one transient run, then finds the operating point of
each level from that settled state and runs the AC analyses there
(section 9). Leakage is drawn out of IN to VSS.

4.1 Leakage
-----------

The loop carries 0 to 10 nA at every corner, ML carrying 9.95 to 10.04 nA
of the 10 nA. OUT - IN lies between -0.93 mV (ff, -20 C, without leakage)
and +0.38 mV (ss, 27 C, 10 nA), within the plan's 1 mV. The baseline shift
between 0 and 10 nA is at most 0.98 mV, under the 10 mV of the stretch row
leakage_shift.

=========  =========  =========  =========  ==========  ===========
Corner     OUT - IN   OUT - IN   OUT - IN   Shift       ML at
           0 nA (mV)  1 nA (mV)  10 nA      0 to 10 nA  10 nA (nA)
                                 (mV)       (mV)
=========  =========  =========  =========  ==========  ===========
tt, 27 C   -0.55      -0.45      0.28       0.81        9.96
tt, -20 C  -0.45      -0.39      -0.16      0.29        10.03
ss, 27 C   -0.54      -0.44      0.38       0.90        9.95
ss, -20 C  -0.43      -0.39      0.19       0.61        9.97
ff, 27 C   -0.82      -0.45      0.18       0.98        9.98
ff, -20 C  -0.93      -0.37      -0.25      0.67        10.04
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
tt, 27 C   104 to 107  67.4 to 69.3   0.34             -36.4
tt, -20 C  93 to 94    59.8 to 60.9   0.36             -34.1
ss, 27 C   108 to 112  77.4 to 79.9   0.15             -16.3
ss, -20 C  97 to 100   68.6 to 70.9   0.15             -15.3
ff, 27 C   92 to 95    53.9 to 55.5   0.74             -69.2
ff, -20 C  88 to 91    52.0 to 52.3   0.84             -76.6
=========  ==========  =============  ===============  ===========

The time constant is at least 52.0 us and the drop at most 77 uV at every
corner. MRI on the IN side matches MR, and MB's gate on INF, 24.5 to
26.0 fF, puts the IN side's pole near 64 kHz, far above the loop's
unity-gain frequency at ff, 27 C.

4.3 Stability
-------------

The loop gain is measured by Tian's method at the OTA output (section 9).
The table gives the DC loop gain, the unity-gain frequency and the phase
margin at 1 and 10 nA. The unity-gain frequency is the last fall of the
loop gain through 1, and the margin the least at any crossing of 1.

=========  ==========  ==========  ==========  ==========  ==========  ==========
Corner     Gain        UGF         Margin      Gain        UGF         Margin
           1 nA        1 nA (Hz)   1 nA (deg)  10 nA       10 nA (Hz)  10 nA (deg)
=========  ==========  ==========  ==========  ==========  ==========  ==========
tt, 27 C   93.4        177         82.9        90.3        213         80.8
tt, -20 C  332.2       7077        100.3       194.1       3263        111.6
ss, 27 C   89.5        45          87.6        85.6        54          86.2
ss, -20 C  204.1       3548        118.5       75.6        4           90.1
ff, 27 C   94.6        677         72.0        99.5        820         67.9
ff, -20 C  205.6       4453        117.8       387.1       8955        100.7
=========  ==========  ==========  ==========  ==========  ==========  ==========

The DC loop gain is 75.6 to 387.1, at least the 65 of the design review,
R16. At ff, 27 C the unity-gain frequency is 677 and 820 Hz, under the
plan's 1 kHz, with margins of 72.0 and 67.9 degrees, the least of all
corners. The OTA's own gain, its output over its two inputs at 10 mHz in
the first of Tian's runs, lies between 5.49 and 6.66 at 0, 1 and 10 nA at
every corner.

The gain spreads over a factor of five because GL rests under DRIVE. MX's
gate current and ML's draw a net current out of GL, which RL carries from
DRIVE in its conducting direction, and ML then carries exp(drop gm/ID)
times MLD's current, with MLD's gm/ID. The drop is largest where RL's
leakage is least against that current, at the cold corners and at 1 nA.
The table gives DRIVE - GL and ML's current over MLD's from the same
operating points.

=========  ===========  ===========  ===========  ===========
Corner     Drop 1 nA    ML over      Drop 10 nA   ML over
           (mV)         MLD, 1 nA    (mV)         MLD, 10 nA
=========  ===========  ===========  ===========  ===========
tt, 27 C   14.0         1.54         6.9          1.24
tt, -20 C  75.3         13.9         38.6         3.71
ss, 27 C   10.2         1.38         3.1          1.11
ss, -20 C  47.9         5.69         9.6          1.41
ff, 27 C   23.3         2.00         12.9         1.46
ff, -20 C  99.1         28.9         62.3         7.90
=========  ===========  ===========  ===========  ===========

RL's three inner nodes, each with 6.6 to 6.8 fF of RL's gate, overlaps and
junctions, put poles inside the chain, and the OUT-side low pass adds one
near 3 kHz at ff, 27 C. CF puts a zero at RL's resistance and CF, near 190
times the loop's first pole, which gives that phase back. Above the zero
the loop gain stays near its DC value times CF over CL and CF, 0.39 to
2.0. At the cold corners, where the DC gain exceeds 190, it therefore
falls through 1 only near the OUT-side low pass, at 3.3 to 9.0 kHz, with
margins of 90 degrees or more. The plan's aim of 1 kHz holds at ff, 27 C,
where RL is fastest, and the two-hit runs at ff, -20 C and tt, -20 C in
section 5 show that the loop does not follow the hits there.

The least gain, 75.6 at ss, -20 C and 10 nA, is the least certain figure
of the table. GL's net current there is about 1 fA, far under ngspice's
current tolerance of 1 pA, so the drop and the gain at that point rest on
the settled state. Copies of this design that differ only in CF or MU gave
58.8 to 75.6 there (section 10), and tighter tolerances stopped the
operating point.

4.4 Supply current
------------------

The loop's own current is the current into its VDDA less the leakage that
ML carries. It holds the tail's 50 nA, MC's 75 nA, MU's 12 nA while MK
carries more than MU, and MLD's current.

=========  ==============  ==============
Corner     0 nA (nA)       10 nA (nA)
=========  ==============  ==============
tt, 27 C   137.2           145.3
tt, -20 C  136.9           140.1
ss, 27 C   136.4           145.4
ss, -20 C  136.3           143.5
ff, 27 C   135.4           145.4
ff, -20 C  131.7           140.1
=========  ==============  ==============

At most 145.4 nA, under the budget of 0.2 uA. MR and MRI cost the pixel
nothing, since their bias diode MRD is in the column.

4.5 ML at the OTA's highest level
---------------------------------

The top level of the run pushes 1 nA into IN, which drives the OTA output
high and ML to its least current. Once MK carries less than MU, DRIVE
rises to VDDA and GL follows it, short of it by RL's drop, and ML carries
at most 0.101 nA, at ff, -20 C. Without leakage ML still carries 0.062 to
0.149 nA, the loop's error at that level, and MF takes it back to OUT,
which is why OUT - IN is negative at 0 nA and largest at ff, -20 C, where
the drop is largest.

=========  ==========  ==========  ==============  ==============
Corner     OTA output  TAIL (V)    ML at top (nA)  ML at 0 nA (nA)
           (V)
=========  ==========  ==========  ==============  ==============
tt, 27 C   0.225       0.654       0.004           0.074
tt, -20 C  0.257       0.713       0.012           0.069
ss, 27 C   0.265       0.752       0.001           0.069
ss, -20 C  0.296       0.810       0.002           0.062
ff, 27 C   0.187       0.557       0.043           0.117
ff, -20 C  0.220       0.615       0.101           0.149
=========  ==========  ==========  ==============  ==============

5 Two hits
==========

``tclsh benches/loop/two_hit.tcl build/netlists build/loop/two_hit/ff_27
ff 27`` and the same command with ``build/loop/two_hit/ss_-20 ss -20``
put two hits of 15000 e- (2.4033 fC in 1 ns) 50 us apart into the csa with
10 nA of leakage, BWLIM low, with the loop and the column bias. Each
transient starts from the operating point with the leakage flowing. The
ToT is the width of OUT above one fixed level, the baseline before the
first hit plus 20 mV, for both hits. The figures of those runs are below.

=====================================  ==========  ==========
Figure                                 ff, 27 C    ss, -20 C
=====================================  ==========  ==========
Baseline before the first hit (V)      0.33413     0.45285
Baseline before the second hit (V)     0.33409     0.45280
Level (V)                              0.35413     0.47285
Peak of each hit (V)                   0.7767      0.9012
ToT of the first hit (ns)              495.44      557.86
ToT of the second hit (ns)             494.69      556.84
Second against first (%)               -0.15       -0.18
GL before the second hit less before   -0.025      -0.022
the first (mV)
=====================================  ==========  ==========

The second ToT is within 0.18 % of the first at both corners, against at
most 2 % (the design review, R13 and S2). RL's gates on their DRIVE-side
terminals block RL while a hit pulls DRIVE down, and CF passes CF over CL
and CF of DRIVE's fall to GL, so GL moves by 22 to 25 uV between the hits.
The same command with ``build/loop/extra/two_hit_ff_-20 ff -20`` and with
``build/loop/extra/two_hit_tt_-20 tt -20``, the corners where the loop
gain stays above 1 into the kHz, gives a second ToT 0.09 % and 0.20 %
under the first, with GL moving by 14 and 27 uV.

6 Gain lost to the loop
=======================

``tclsh benches/loop/gain.tcl build/netlists build/loop/gain`` puts
2000 e- into two csa channels on one column bias, one with the loop and
one alone, both without leakage, as the charge bench does. The figures of
that run are below.

=========  ======  ============  ============  ==========
Corner     BWLIM   With loop     Alone         Lost (%)
                   (mV/ke-)      (mV/ke-)
=========  ======  ============  ============  ==========
tt, 27 C   0       26.84         27.37         1.96
tt, 27 C   1       24.36         24.84         1.92
ss, -20 C  0       27.90         28.40         1.78
ss, -20 C  1       25.29         25.74         1.76
=========  ======  ============  ============  ==========

The operating points of the corner run give 1.30 to 1.32 fF that the
loop adds at IN, 1.16 to 1.19 fF of MRI's drain with its overlap and
junction and 0.13 to 0.15 fF of ML's drain. MB's gate, 24.5 to 26.0 fF,
loads INF instead of IN. Both channels of this deck share the bias nodes
and take their hits at once, so each gain lies near 2 % under the same
channel's gain in the noise run of section 7, which has one channel a
deck.

7 Noise
=======

``tclsh benches/loop/noise.tcl build/netlists build/loop/noise`` runs one
channel with the loop and one without it, each in a deck of its own with
the column bias and 50 fF at IN and without leakage, at tt and ff, 27 C,
with BWLIM low and high. Each deck runs .noise at OUT from 1 kHz to
1 GHz, integrates it, and divides it by the charge gain of a 2000 e-
transient in the same deck. The share is the ENC with the loop over the
ENC without it, less one. The figures of that run are below.

=========  ======  ==========  ==========  ==========  ==========  ===========
Corner     BWLIM   ENC with    ENC alone   Share (%)   Loop's      MRI's
                   loop (e-)   (e-)                    devices     channel
                                                       (uV)        noise (uV)
=========  ======  ==========  ==========  ==========  ==========  ===========
tt, 27 C   0       121.6       123.5       -1.58       455         247
tt, 27 C   1       98.0        97.2        0.85        355         246
ff, 27 C   0       123.9       125.9       -1.61       486         256
ff, 27 C   1       100.6       99.7        0.92        382         254
=========  ======  ==========  ==========  ==========  ==========  ===========

The share is at most 0.92 %, against at most 5 % (the design review,
R14, where the first loop gave 147 against 124 e-). The loop's own devices
give 355 to 486 uV at OUT in quadrature. MRI's channel noise is a white
current into IN above the pole of INF, and MR and MRI add PSP's induced
gate noise of their 10 um channels. The loop's capacitance at OUT narrows
the noise band with BWLIM low, so the channel's total noise falls and the
share is negative there.

8 Power-up and reset
====================

``tclsh benches/loop/power_up.tcl build/netlists build/loop/power_up``
runs the channel at ss, -20 C with 10 nA of leakage. The settled baseline
is OUT at the operating point found from the settled state, as in the
corner runner. Each power-up run starts with GL held at VDDA, as CL holds
no charge then, releases it at once and runs 10 ms, once with LEAK_RST
high for the first 1 ms and once with LEAK_RST low throughout. The run
has one pixel on the column bias. IR alone charges VR_LEAK, so on a
longer VR_LEAK line LEAK_RST must stay high until VR_LEAK has settled,
and a 1 ms reset on the line of a long column fails. The figures of that
run are below.

=================================  ==========  ==========
Figure                             Reset       No reset
=================================  ==========  ==========
Settled baseline (V)               0.45286     0.45286
MX's current at the start (nA)     2.70        0
GL's fall at the start (mV/us)     4.87        0.0001
OUT at 1 ms (V)                    0.45290     1.09278
OUT at 10 ms (V)                   0.45553     1.09278
OUT at 10 ms less the baseline     2.67        639.92
(mV)
GL at 10 ms (V)                    0.77952     1.19899
=================================  ==========  ==========

With the reset OUT lies 2.67 mV from its settled baseline at 10 ms,
against at most 5 mV (the design review, R17). GL falls at MX's current
over CL onto DRIVE, the loop settles while DRIVE and GL are joined, and CL
holds GL when LEAK_RST falls. RL's inner nodes start between GL at VDDA
and DRIVE, and the reset does not reach them. The reset deck of that run,
run on to 300 ms with the inner nodes written, shows them 62 to 213 mV
above GL when LEAK_RST falls and 43 to 118 mV above it at 10 ms. They
discharge into GL through the devices towards GL in their conducting
direction, so GL stands 1.1 mV over its settled level at 10 ms and OUT
follows it. OUT lies 5.6 mV from its baseline at 60 ms and within 1 mV of
it from 200 ms, as the inner nodes settle. The same deck on the design of
e3ee8be, with one inner node, stays within 1.5 mV. Without the reset GL
can fall only through RL's leakage at zero VGS, so ML stays off and OUT
stays at the csa's top with the comparator fired.

The same holds for a rise of the detector leakage after the reset. The
loop takes up a falling leakage, but a rising one only through RL's
off-state leakage, so a step of the leakage from 0 to 10 nA without a new
LEAK_RST pulse leaves OUT at the csa's top and the channel failing,
longest at the cold corners.

Switched off, MX still draws a gate current from GL into LEAK_RST,
0.40 pA at ff, 27 C and 5 to 7 fA at ss, -20 C, from the operating-point
decks of the corner run with the gate currents printed. RL carries it from
DRIVE in its conducting direction, which sets the drop of section 4.3. At
ss, -20 C and 10 nA ML's gate current flows into GL, 3.9 fA, and MX's
outweighs it by only 1.4 fA, so GL rests 9.6 mV under DRIVE there.

9 Method
========

The loop's nodes reach teraohms at ss, -20 C. The decks therefore lower
gmin from 1e-12 S, which would pass picoamperes, to 1e-15 S, and a direct
operating point of the whole channel often fails to converge at -20 C and
falls back to ngspice's transient start, which is no operating point.
Each runner first runs the circuit through its leakage levels in one
transient, 40 s a level with a 1 s ramp between and a step of at most
5 ms, and takes the node voltages at the end of each level as nodesets
for that level's operating point. A run whose operating point still falls
back to a transient start fails. With a step of 10 ms the settling run of
two copies of this design stopped on too small a step 85 ms into the ramp
to 10 nA (section 10), so the step is held at 5 ms. The runners keep
ngspice's default tolerances. GL's currents at ss, -20 C lie under its
current tolerance of 1 pA, and tighter tolerances stopped the operating
point there (section 4.3).

The loop gain is measured by Tian's method on a copy of the filled cell
cut between the OTA output and the gate of MS, which every path of the
loop crosses. The runner writes that copy from
``build/netlists/leakage_loop.spice``. A voltage source in series and a
current source into the OTA side each drive one AC run from the operating
point, and the loop gain is -1/(1 - 1/(2(AD - BC) + B + C)), with A and B
the probe current and OTA voltage of the first run and C and D those of
the second. The runner finds every crossing of the magnitude through 1,
interpolated on log axes. The last crossing is the unity-gain frequency,
and the least of 180 degrees plus the phase at each crossing is the
margin. The runner judges the plan's 1 kHz on the unity-gain frequency at
ff, 27 C and only reports the greatest of all corners.

The noise runner reads every device's integrated noise from the second
plot of the noise run and keeps each device's whole, leaving out the parts
that ngspice prints under the device's name with a suffix. The power-up
runner finds its initial point with GL held at VDDA by an ``.ic`` line,
which ngspice releases when the transient starts.

10 Attempts
===========

This revision meets the aims of the design review, R16, on the schematic:
a DC loop gain of at least 65, OUT - IN within 1 mV and a unity-gain
frequency of at most 1 kHz at ff, 27 C, with a margin of at least
60 degrees. The first pass met none of the three. Each attempt below is a
copy of the design of e3ee8be with the change given, sized and run by
``sh build/loop/attempts/run.sh NAME``, which runs ``tclsh
benches/loop/corners.tcl build/loop/attempts/NAME/netlists
build/loop/attempts/NAME/corners``. The first pass's copies stack8, rl3
and rls ran on the column bias of one copy, and all others on that of 16
copies. The margins and unity-gain frequencies of all copies were taken
again from the loop-gain files of their runs by the runner's method of
section 9, with ``tclsh build/loop/attempts/refigure.tcl NAME ...``. The
copies are not committed. In the table, a stack is the number of MD's
fingers in MG and MGD, three in the first pass, and CF is given by its
side.

========================  ============================================  ===========  ===========  ===========  ==========
Copy                      Change                                        Least DC     Worst        UGF at       Least
                                                                        loop gain    OUT - IN     ff, 27 C     margin
                                                                                     (mV)         (Hz)         (deg)
========================  ============================================  ===========  ===========  ===========  ==========
first pass                The design of e3ee8be                         43.4         -1.19        1110         60.3
stack8                    Stack of eight, MU at 11 nA                   105.9        0.47         2256         30.8
rl3                       Three RL devices                              46.5         -1.26        801          41.0
rls                       A third RL device of 0.5/1 um, MU at 20.6 nA  47.5         -1.12        957          59.3
narrow6                   Stack of six, MU at 10 nA, six RL devices     Stopped      -            -            -13.3
                          of 0.15/10 um
narrow4                   As narrow6 with four RL devices               Stopped      -            -            19.2
stack6                    Stack of six, MU at 10 nA                     89.3         -0.59        1893         40.0
stack6_noreset            stack6 without MX                             54.8         0.75         1637         44.8
stack6_pmosreset          stack6 with MX a PMOS of 0.15/1 um behind an  38.1         1.41         1606         45.4
                          inverter of LEAK_RST
stack6_lead               stack6 with CF of 1.15 um                     87.8         -0.59        1859         64.0
stack5                    Stack of five, MU at 12 nA                    Stopped      -            -            -
stack6_rl4                stack6 with four RL devices                   Stopped      -            -            -
stack5_rl3_lead           stack5 with three RL devices, CF of 1.15 um   82.1         -0.75        1124         64.9
stack4_rl3_lead           Stack of four, MU at 14.5 nA, three RL        60.7         -0.95        962          68.1
                          devices, CF of 1.15 um
stack5_rl4_lead           stack5 with four RL devices, CF of 1.15 um    65.4         -0.93        831          60.8
stack4_rl4_lead           As stack4_rl3_lead with four RL devices       52.6         -1.12        723          64.0
stack5_rl4_lead_mu13      stack5_rl4_lead with MU at 13 nA              58.8         -0.92        832          60.7
stack5_rl3short_lead      stack5_rl3_lead and a fourth RL device of     74.8         -0.86        924          64.0
                          0.5/5 um
stack5_rl4_widelead       stack5 with four RL devices, CF of 1.3 um,    75.6         -0.93        820          67.9
                          this revision
mirror_wide               This with MD and MM stacks of two copies of   83.1         -1.38        842          67.5
                          1.66 um
mirror_wide_lead          stack5_rl4_lead with the mirror of            85.3         -1.38        853          60.0
                          mirror_wide
mirror_wide_rl3short      stack5_rl3short_lead with CF of 1.3 um and    65.1         -1.38        946          70.4
                          the mirror of mirror_wide
mirror_matched            This with MD and MM stacks of two copies of   74.5         -1.02        846          67.2
                          1.56 um, twice MG's finger
mirror_matched_rl3short   mirror_wide_rl3short with the mirror of       73.9         -1.02        949          70.2
                          mirror_matched
mirror_ms                 mirror_matched with MS a stack of two copies  91.4         -0.97        817          67.3
                          of three fingers of 1.56 um
mirror_ms_longml          mirror_ms with ML and MLD of 0.16/1 um        38.5         -0.78        810          67.0
========================  ============================================  ===========  ===========  ===========  ==========

The first pass's design moved little with the column bias of 16 copies.
Its least gain fell from 45.8 to 43.4, now at ss, -20 C and 10 nA, where
OUT - IN rose from 0.55 to 0.72 mV and the shift from 1.17 to 1.34 mV,
and its other figures of sections 4.1 and 4.3 moved by at most 0.02 mV
and 1 %.

The route tried first was a chain of narrow RL devices. At ff, 27 C a
0.15/10 um device leaks 6.1 pA at a VGS of 0, VDS of 10 mV and VSB of
0.6 V in the tables, against 3.4 pA for 0.5/10 um, since its threshold
falls from 0.22 to 0.15 V with the narrow width, so it has 0.55 times the
resistance there and not 3.3 times. At ss, -20 C it leaks 2.2 against
9.9 fA. A chain long enough for ff, 27 C therefore has far more resistance
at the cold corners, where GL's drop grew and the gain reached 435 to 724
at tt, -20 C in narrow6, with a margin of -13.3 degrees at 10 nA. At
ss, -20 C the settling run left GL short of its level after 40 s without
leakage, with OUT at VDDA (narrow6), or the operating point at 10 nA fell
back to a transient start (narrow4), and both runs stopped there. Their
least margins are those of the points before the stop.

A stack of six gives the gain with the first pass's RL, but its
unity-gain frequency at ff, 27 C is 1.9 kHz with 40 degrees (stack6). The
gain's spread over the corners comes from GL's drop (section 4.3). Without
MX, or with MX a PMOS whose gate sits at VDDA in operation, the sink on GL
goes, but ML's own gate current then flows into GL at ss, -20 C and 10 nA,
against RL's blocked direction, so GL stands above DRIVE and the gain
falls to 38.1 there (stack6_noreset, stack6_pmosreset). CF gives back
24 degrees at ff, 27 C (stack6_lead), and four RL devices with a stack of
five bring the unity-gain frequency under 1 kHz (stack5_rl4_lead). CF of
1.3 um then keeps the margin at 67.9 degrees (stack5_rl4_widelead). The
settling runs of stack5 and stack6_rl4 stopped on too small a step with
the step of 10 ms and led to the step of 5 ms, and every copy below them
in the table ran with it. The least gain, at ss, -20 C and 10 nA in every
copy, moves from 58.8 to 75.6 between stack5_rl4_lead and its copies with
MU at 13 nA and with CF of 1.3 um (section 4.3).

MD and MM as stacks of two copies of 1.56 um move MD's current against
MS's over the corners, so OUT - IN reaches -1.02 mV at ss, 27 C
(mirror_matched), and copies of 1.66 um leave MS short at every corner
(mirror_wide). With MS a stack like MD the copy meets every aim of R16
with more gain (mirror_ms), and ``make loop`` on the tree with mirror_ms in
place gave two-hit changes of -0.16 and -0.22 % and a noise share of at
most 0.97 %. MS's gate, four times as large, lowers the pole of the OTA
output by hand to near 100 kHz, however, and the loop that MX closes while
LEAK_RST is high, with CL on DRIVE, then rings. The reset deck of that
power-up run, run for 40 ms with its waveforms written, shows DRIVE
swinging between 0.74 V and VDDA at about 16 kHz until LEAK_RST falls.
OUT lay 8.0 mV from its baseline at 10 ms, against at most 5 mV, so this
revision keeps MD, MM and MS single.
ML and MLD of 1 um halve ML's current without leakage, but their larger
VGS raises ML's gate current at ss, -20 C and 10 nA, and the gain falls to
38.5 there (mirror_ms_longml).

11 Hand comparisons
===================

``tests/loop.test`` runs the corner runner at tt, 27 C, the two-hit runner
at ff, 27 C, the noise runner at tt, 27 C and the power-up runner at ss,
-20 C, and compares the figures below with hand values. The last column
gives the run of ``make loop`` against its hand value.

==================================  ==============================  ==========  ============
Figure                              Hand value                      Tolerance   make loop
==================================  ==============================  ==========  ============
MR at 1 nA                          UT/IR, 99.5 MOhm                10 %        +4.7 %
Time constant at 1 nA               MR times CLP and MA's gate      10 %        -1.2 %
Drop at 1 nA                        Minus MR times MA's gate        10 %        +2.1 %
                                    current
Own current at 10 nA                137 nA and MLD                  10 %        +0.2 %
ML over MLD at 1 nA                 exp(DRIVE - GL times MLD's      10 %        +1.8 %
                                    gm/ID)
UGF at 10 nA                        Hand loop                       15 %        +1.7 %
Margin at 10 nA                     Hand loop                       10 degrees  +5.6 degrees
OUT - IN at the top level           -UT ln(1 + I/IF), IF 4 nA       25 %        +16.7 %
Shift                               OUT at 10 nA less OUT at 0      Exact       Exact
ToT of the first hit                15000 e- over IF, 600 ns        25 %        -17.5 %
MRI's channel noise, both BWLIM     IR/IF of kT/Cf, Cf from the     25 %        +16.3 %,
                                    channel's gain                              +21.3 %
Noise share, BWLIM high             MRI's channel noise and the     2 points    -1.45 points
                                    gain lost
GL's fall at the start of the       MX's current over CL            25 %        -12.4 %
reset
==================================  ==============================  ==========  ============

The hand loop is RL's ladder of four devices with one inner node's
capacitance at each inner node, loaded at GL by CL and bridged by CF,
times the DC gain and the OUT-side low pass, with RL's resistance set by
the run's -3 dB frequency. It finds the unity-gain frequency and margin as
the runner does. It leaves out the drop of GL and the poles of DRIVE and
the OTA output, and gives 5.6 degrees less margin than the run at tt,
27 C. The hand share leaves out the induced gate noise of MR and MRI and
the noise band that the loop's capacitance at OUT takes away, so it is
kept for BWLIM high, where C_BW sets the band.

12 Notes and open points
========================

The figures are from the schematic netlists. The loop's layout, its R/C
extraction and its mismatch are not run, and no sign-off bench holds the
loop yet. The models are quasi-static, so the spread of RL's channel
charge along its 10 um is not in the loop gain, and the induced gate noise
of the 10 um devices is PSP's quasi-static figure. The nodes of RL and GL
are near 0.8 to 1.0 V and their leakage to VSS is in the models only as
PSP's junction and gate currents. The least gain at ss, -20 C and 10 nA
rests on a net current of GL near 1 fA, under the simulator's tolerance
(section 4.3), and OUT - IN at ff, -20 C without leakage lies 0.07 mV
inside its limit. After the reset, RL's inner nodes move OUT by up to
5.6 mV at 60 ms before it settles (section 8). The runs use the column
bias of this revision, with its replica and IF mirror of 16 copies each.
