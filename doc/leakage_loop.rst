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
and MGD are stacks of three of MD's fingers, diode-connected on OTA and on
MD's drain. The pair sees them alike, so they add no offset, and MG holds
the OTA's gain near 4 at every corner (section 4.3) without clamping its
swing.

The OTA output drives ML through a subtraction stage. MC, a second mirror
of the column's MTB, sources 75 nA into node SPLIT, where MS, with its
gate on the OTA output, sinks part of it and the diode MQ takes the rest.
MK copies MQ's current out of node DRIVE, where MU from VB_LEAK sources
19.5 nA and the PMOS diode MLD takes the rest. ML copies MLD one to one
into IN through RL and CL. A falling OTA output therefore raises ML's
current. A rising one turns ML off, since DRIVE rises to VDDA once MK
carries less than MU. RL is two long NMOS in series from DRIVE to GL, each
with its gate on its terminal towards DRIVE, and CL lies from GL to VDDA.
MX joins DRIVE and GL while LEAK_RST is high (the design review, R17).

The OTA output rests under TAIL, 0.56 V at ff, 27 C and at most 0.81 V,
while ML turns off only within about 0.1 V of VDDA. The subtraction stage
therefore stands in for the plan's direct drive of ML by the OTA.

The cell is netlisted and not drawn, so every figure below is from its
schematic, with the csa and the column bias of this revision at transistor
level, and every run named below was made on the uncommitted tree of
branch issue17-loop.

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
LEAK_RST  input      Joins DRIVE and GL while high, held low in operation
VDDA      supply     Analog supply, 1.2 V
VSS       supply     Ground
========  =========  ====================================================

The benches sink 50 nA from VB_LEAK and source IR = 0.26 nA into VR_LEAK,
as ``doc/column_bias.rst`` gives.

3 Devices
=========

Every transistor is a request in ``design/leakage_loop.tcl`` at tt, 27 C,
with its VDS and VSB at the channel's operating point, and CLP and CL are
fixed ``cap`` lines. ``make build/netlists/leakage_loop.spice`` sizes and
netlists them. The sizes of this revision are below.

======  =============  ======  ======  =======  =============================  ============================================
Device  Model          W (um)  L (um)  Fingers  Set by                         Reason
======  =============  ======  ======  =======  =============================  ============================================
MT      sg13_lv_pmos   2       8       2        gm/ID 20, 50 nA, 1 um          Tail, two fingers of MTB's width
MC      sg13_lv_pmos   3       8       3        gm/ID 20, 75 nA, 1 um          Subtraction source, three fingers
MA, MB  sg13_lv_pmos   4.07    2       1        gm/ID 30.5, 25 nA, group       Pair, 8.1 um2 each for offset
MD, MM  sg13_lv_nmos   0.7     10      1        gm/ID 25, 18.75 nA, group      Mirror, 7 um2 each
MG      sg13_lv_nmos   0.7     10      1        As MD, three in series         Gain limit on OTA
MGD     sg13_lv_nmos   0.7     10      1        As MD, three in series         MG's twin on MD's drain
MS      sg13_lv_nmos   2.1     10      3        gm/ID 25, 62.5 nA, group       Sinks most of MC's current at rest
MQ, MK  sg13_lv_nmos   0.58    10      1        gm/ID 22, 30 nA, group         Subtraction mirror
MU      sg13_lv_pmos   0.9     10      1        gm/ID 20, 19.5 nA              DRIVE pull-up, sets the rest level
MLD     sg13_lv_pmos   0.17    0.5     1        VGS 0.32 V, 10 nA, group       ML's reference, equal to ML
ML      sg13_lv_pmos   0.17    0.5     1        VGS 0.32 V, 10 nA, group       Narrow for its gate current
MR      sg13_lv_nmos   0.88    10      1        VGS 0.10 V, 0.26 nA            Resistor near UT/IR, as MRD
MRI     sg13_lv_nmos   0.88    10      1        VGS 0.10 V, 0.26 nA            MR's copy on the IN side
CLP     cap_cmim       20.5    20.5    1        Fixed ``cap``                  0.63 pF, time constant of 50 us or more
RL      sg13_lv_nmos   0.5     10      1        One finger, 3.5 pA at 10 mV    Two in series
CL      cap_cmim       18      18      1        Fixed ``cap``                  0.49 pF, under the plan's 0.5 pF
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

``make check-invariant`` on this revision found every device of the cell,
MG, MGD, MU, MRI and MX among them, at the six corners and temperatures,
108 points of the loop with a worst error of 1.4 % (gds of MD at tt,
27 C), and no miss in 270 points of all cells and trials.

The sizes give the OTA an input offset of about 2.0 mV rms by hand, from
the kit's mismatch (2.2 mV um for the PMOS pair over 8.1 um2 each, 1.1 mV,
and 3.9 mV um for MD against MM over 7 um2 each, 2.1 mV, scaled by their
gm/ID of 25 against the pair's 30.5 to 1.7 mV). MD and MM have a tenth of
the area they had at gm/ID 30.5, where their VGS at ff, 27 C, near 3 UT,
left MM out of saturation, so the offset is up from 1.3 mV. It is no
figure of a run, and the loop's share of the ToT spread grows with it.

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

The loop carries 0 to 10 nA at every corner, ML carrying 9.90 to 10.04 nA
of the 10 nA. OUT - IN lies between -1.19 mV (ff, 27 C, without leakage)
and +0.79 mV (ss, 27 C, 10 nA), against the plan's 1 mV (section 10). The
baseline shift between 0 and 10 nA is at most 1.57 mV, under the 10 mV of
the stretch row leakage_shift.

=========  =========  =========  =========  ==========  ===========
Corner     OUT - IN   OUT - IN   OUT - IN   Shift       ML at
           0 nA (mV)  1 nA (mV)  10 nA      0 to 10 nA  10 nA (nA)
                                 (mV)       (mV)
=========  =========  =========  =========  ==========  ===========
tt, 27 C   -0.91      -0.72      0.60       1.48        9.92
tt, -20 C  -0.73      -0.64      0.07       0.78        9.99
ss, 27 C   -0.81      -0.61      0.79       1.57        9.90
ss, -20 C  -0.64      -0.51      0.55       1.17        9.92
ff, 27 C   -1.19      -0.85      0.36       1.51        9.95
ff, -20 C  -0.87      -0.74      -0.24      0.62        10.04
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
tt, 27 C   102 to 108  66.7 to 70.8   0.34             -36.6
tt, -20 C  92 to 95    60.0 to 62.2   0.36             -34.3
ss, 27 C   107 to 114  76.7 to 81.5   0.15             -16.5
ss, -20 C  96 to 101   68.8 to 72.5   0.15             -15.5
ff, 27 C   90 to 96    53.0 to 57.0   0.73             -68.0
ff, -20 C  89 to 91    51.9 to 53.5   0.83             -76.2
=========  ==========  =============  ===============  ===========

The time constant is at least 51.9 us and the drop at most 76 uV at every
corner. MRI on the IN side matches MR, and MB's gate on INF, 24.5 to
26.0 fF, puts the IN side's pole near 64 kHz, far above the loop's
unity-gain frequency.

4.3 Stability
-------------

The loop gain is measured by Tian's method at the OTA output (section 9).
The table gives the DC loop gain, the unity-gain frequency and the phase
margin at 1 and 10 nA.

=========  ==========  ==========  ==========  ==========  ==========  ==========
Corner     Gain        UGF         Margin      Gain        UGF         Margin
           1 nA        1 nA (Hz)   1 nA (deg)  10 nA       10 nA (Hz)  10 nA (deg)
=========  ==========  ==========  ==========  ==========  ==========  ==========
tt, 27 C   46.7        223         78.1        51.3        299         75.0
tt, -20 C  95.6        61          72.8        74.1        46          76.3
ss, 27 C   45.8        55          82.8        51.0        77          81.1
ss, -20 C  64.3        7           79.3        49.4        6           81.7
ff, 27 C   46.8        852         66.6        53.2        1111        60.3
ff, -20 C  111.4       375         63.9        101.3       326         66.0
=========  ==========  ==========  ==========  ==========  ==========  ==========

The margin is at least 60.3 degrees, at ff, 27 C and 10 nA, where the
unity-gain frequency is 1111 Hz, over the plan's 1 kHz. The DC loop gain
is 45.8 to 111.4, under the 65 of the design review, R16 (section 10). The
OTA's own gain, its output over its two inputs at 10 mHz in the first of
Tian's runs, lies between 3.62 and 4.46 at 0, 1 and 10 nA at every
corner.

4.4 Supply current
------------------

The loop's own current is the current into its VDDA less the leakage that
ML carries: the tail's 50 nA, MC's 75 nA, MU's 19.5 nA while MK carries
more than MU, and MLD, which carries ML's current.

=========  ==============  ==============
Corner     0 nA (nA)       10 nA (nA)
=========  ==============  ==============
tt, 27 C   144.2           153.1
tt, -20 C  144.1           149.5
ss, 27 C   143.8           153.1
ss, -20 C  143.7           151.9
ff, 27 C   143.4           152.8
ff, -20 C  144.1           148.5
=========  ==============  ==============

At most 153.1 nA, under the budget of 0.2 uA. MR and MRI cost the pixel
nothing, since their bias diode MRD is in the column.

4.5 ML at the OTA's highest level
---------------------------------

The top level of the run pushes 1 nA into IN, which drives the OTA output
high and ML to its least current. Once MK carries less than MU, DRIVE and
GL rise to VDDA, and ML carries at most 0.024 nA, at ff, 27 C. Without
leakage ML still carries 0.09 to 0.17 nA, the loop's error at that level,
and MF takes it back to OUT, which is why OUT - IN is negative at 0 nA.

=========  ==========  ==========  ==============  ==============
Corner     OTA output  TAIL (V)    ML at top (nA)  ML at 0 nA (nA)
           (V)
=========  ==========  ==========  ==============  ==============
tt, 27 C   0.216       0.655       0.002           0.123
tt, -20 C  0.248       0.713       0.001           0.111
ss, 27 C   0.256       0.753       0.000           0.104
ss, -20 C  0.288       0.810       0.000           0.092
ff, 27 C   0.177       0.557       0.024           0.169
ff, -20 C  0.209       0.616       0.014           0.139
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
Baseline before the first hit (V)      0.33473     0.45371
Baseline before the second hit (V)     0.33469     0.45371
Level (V)                              0.35473     0.47371
Peak of each hit (V)                   0.7524      0.8770
ToT of the first hit (ns)              465.52      537.00
ToT of the second hit (ns)             464.81      536.98
Second against first (%)               -0.15       -0.004
GL before the second hit less before   -0.022      -0.0004
the first (mV)
=====================================  ==========  ==========

The second ToT is within 0.15 % of the first at both corners, against at
most 2 % (the design review, R13 and S2). RL's gates on their DRIVE-side
terminals block RL while a hit pulls DRIVE down, so GL moves by 22 uV at
ff, 27 C.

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
tt, 27 C   0       24.40         24.98         2.30
tt, 27 C   1       22.26         22.75         2.16
ss, -20 C  0       25.33         25.88         2.11
ss, -20 C  1       23.05         23.51         1.97
=========  ======  ============  ============  ==========

The loop adds 1.30 to 1.32 fF at IN, from the operating point of the
corner run: MRI's drain with its overlap and junction, 1.16 to 1.19 fF,
and ML's drain, 0.13 to 0.15 fF. MB's gate, 24.5 to 26.0 fF, now loads
INF instead of IN. Both channels of this deck share the bias nodes and
take their hits at once, so each gain lies 2 to 3 % under the same
channel's gain in the noise run of section 7, which has one channel a deck.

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
tt, 27 C   0       122.8       124.3       -1.24       467         233
tt, 27 C   1       100.2       99.0        1.24        357         232
ff, 27 C   0       124.9       126.5       -1.27       498         241
ff, 27 C   1       102.6       101.3       1.33        383         240
=========  ======  ==========  ==========  ==========  ==========  ===========

The share is at most 1.33 %, against at most 5 % (the design review,
R14, where the first loop gave 147 against 124 e-). The loop's own devices
give 357 to 498 uV at OUT in quadrature. MRI's channel noise is a white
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
high for the first 1 ms and once with LEAK_RST low throughout. The figures
of that run are below.

=================================  ==========  ==========
Figure                             Reset       No reset
=================================  ==========  ==========
Settled baseline (V)               0.45352     0.45352
MX's current at the start (nA)     2.26        0
GL's fall at the start (mV/us)     4.10        0.0001
OUT at 1 ms (V)                    0.45393     1.09251
OUT at 10 ms (V)                   0.45493     1.09251
OUT at 10 ms less the baseline     1.41        638.99
(mV)
GL at 10 ms (V)                    0.77915     1.19892
=================================  ==========  ==========

With the reset OUT lies 1.41 mV from its settled baseline at 10 ms,
against at most 5 mV (the design review, R17). GL falls at MX's current
over CL onto DRIVE, the loop settles while DRIVE and GL are joined, and CL
holds GL when LEAK_RST falls. Without the reset GL can fall only
through RL's leakage at zero VGS, so ML stays off and OUT stays at the
csa's top with the comparator fired.

Switched off, MX still draws a gate current from DRIVE and GL into
LEAK_RST, 0.60 pA at ff, 27 C and 11 fA at ss, -20 C at 10 nA, from the
operating points of the corner run. RL carries GL's share from DRIVE in
its conducting direction. At ss, -20 C that share outweighs ML's own gate
current, 3.9 fA out of its gate into GL, which RL could otherwise carry
only at its leakage, so GL rests 5.5 mV under DRIVE there.

9 Method
========

The loop's nodes reach teraohms at ss, -20 C. The decks therefore lower
gmin from 1e-12 S, which would pass picoamperes, to 1e-15 S, and a direct
operating point of the whole channel often fails to converge at -20 C and
falls back to ngspice's transient start, which is no operating point.
Each runner first runs the circuit through its leakage levels in one
transient, 40 s a level with a 1 s ramp between and a step of at most
10 ms, and takes the node voltages at the end of each level as nodesets
for that level's operating point. A run whose operating point still falls
back to a transient start fails. With a step of up to 50 ms the settling
run of this revision stopped at ss, -20 C on too small a step at the start
of the 10 nA ramp, so the step is held at 10 ms. On scratch copies of this
design, chains of five or more RL devices stopped every operating point at
ss, -20 C with values that were no numbers, so the chain stays under
five.

The loop gain is measured by Tian's method on a copy of the filled cell
cut between the OTA output and the gate of MS, which every path of the
loop crosses. The runner writes that copy from
``build/netlists/leakage_loop.spice``. A voltage source in series and a
current source into the OTA side each drive one AC run from the operating
point, and the loop gain is -1/(1 - 1/(2(AD - BC) + B + C)), with A and B
the probe current and OTA voltage of the first run and C and D those of
the second. The runner finds the unity-gain frequency where the magnitude
first falls through 1, interpolated on log axes, and the margin as 180
degrees plus the phase there.

The noise runner reads every device's integrated noise from the second
plot of the noise run and keeps each device's whole, leaving out the parts
that ngspice prints under the device's name with a suffix. The power-up
runner finds its initial point with GL held at VDDA by an ``.ic`` line,
which ngspice releases when the transient starts.

10 Targets not met
==================

Three aims of the design review, R16, are not met: a DC loop gain of at
least 65, OUT - IN within 1 mV and a unity-gain frequency of at most 1 kHz
at ff, 27 C. Each attempt below is a copy of this design with one change,
sized and run by ``sh build/loop/attempts/make.sh`` and ``tclsh
benches/loop/corners.tcl build/loop/attempts/NAME/netlists
build/loop/attempts/NAME/corners``. The copies are not committed.

==========  ======================================  ===========  ===========  ===========  ==========
Copy        Change                                  Least DC     Worst        UGF at       Least
                                                    loop gain    OUT - IN     ff, 27 C     margin
                                                                 (mV)         (Hz)         (deg)
==========  ======================================  ===========  ===========  ===========  ==========
stack8      MG and MGD stacks of eight, MU at       105.9        0.47         2256         30.8, ff,
            11 nA                                                                          27 C
rl3         Three RL devices                        46.5         -1.26        801          41.0, ff,
                                                                                           -20 C
rls         A third RL device of 0.5/1 um, MU at    47.5         -1.12        957          59.3, ff,
            20.6 nA                                                                        27 C
this        Two RL devices                          45.8         -1.19        1111         60.3, ff,
                                                                                           27 C
==========  ======================================  ===========  ===========  ===========  ==========

RL's leakage sets the dominant pole. It spreads over about three decades
between ff, 27 C and ss, -20 C, CL stays at most 0.5 pF, and the OUT-side
low pass, at least 50 us, is the loop's second pole near 3 kHz at ff,
27 C. A gain of 65 therefore puts the unity-gain frequency over 1 kHz at
ff, 27 C unless RL grows, as in rl3 and rls. Each RL node inside the chain
adds a pole from its device's gate, and the loop gain is highest at the
cold corners, 101 to 111 at ff, -20 C, so a longer chain costs the margin
there. stack8 meets the gain and OUT - IN everywhere but leaves 30.8
degrees at ff, 27 C. This revision keeps the margin at 60 degrees and
leaves the unity-gain frequency 11 % over the aim and OUT - IN 0.19 mV
over it at one of 18 points.

11 Hand comparisons
===================

``tests/loop.test`` runs the corner runner at tt, 27 C, the two-hit runner
at ff, 27 C, the noise runner at tt, 27 C and the power-up runner at ss,
-20 C, and compares the figures below with hand values. The last column
gives the run of ``make loop`` against its hand value.

==================================  ==============================  ==========  ============
Figure                              Hand value                      Tolerance   make loop
==================================  ==============================  ==========  ============
MR at 1 nA                          UT/IR, 99.5 MOhm                10 %        +3.6 %
Time constant at 1 nA               MR times CLP and MA's gate      10 %        -0.4 %
Drop at 1 nA                        Minus MR times MA's gate        10 %        +2.1 %
                                    current
Own current at 10 nA                144.5 nA and ML                 10 %        -0.9 %
UGF at 10 nA                        DC gain times the -3 dB         25 %        -7.6 %
                                    frequency
Margin at 10 nA                     90 degrees less the low         10 degrees  -7.4 degrees
                                    pass at the UGF
OUT - IN at the top level           -UT ln(1 + I/IF), IF 4 nA       25 %        +16.7 %
Shift                               OUT at 10 nA less OUT at 0      Exact       Exact
ToT of the first hit                15000 e- over IF, 600 ns        25 %        -22.5 %
MRI's channel noise, both BWLIM     IR/IF of kT/Cf, Cf from the     25 %        +13.5 %,
                                    channel's gain                              +18.4 %
Noise share, BWLIM high             MRI's channel noise and the     2 points    -1.21 points
                                    gain lost
GL's fall at the start of the       MX's current over CL            25 %        -11.6 %
reset
==================================  ==============================  ==========  ============

The hand share leaves out the induced gate noise of MR and MRI and the
noise band that the loop's capacitance at OUT takes away, so it is kept
for BWLIM high, where C_BW sets the band.

12 Notes and open points
========================

The figures are from the schematic netlists. The loop's layout, its R/C
extraction and its mismatch are not run, and no sign-off bench holds the
loop yet. The models are quasi-static, so the spread of RL's channel
charge along its 10 um is not in the loop gain, and the induced gate noise
of the 10 um devices is PSP's quasi-static figure. The nodes of RL and GL
are near 0.93 V and their leakage to VSS is in the models only as PSP's
junction and gate currents. The runs use the column bias of this revision,
with its replica and IF mirror of one copy each.
