.. ----------------------------------------------------------------------------
.. csa.rst    Charge-sensitive amplifier datasheet
.. ----------------------------------------------------------------------------

===========================
Charge-sensitive amplifier
===========================

1 Function
==========

The cell ``csa`` integrates the detector charge on the feedback capacitance
and hands a positive step to the pre-comparator. The gain stage is an NMOS
self-cascode (M1 below in triode, M2 above, common gate on IN) loaded by the
PMOS current source MP. CF (cap_cmim) lies from IN to OUT. MF, with its
gate at VF from the column bias, returns the output to the baseline with a
near-constant current IF, so the time over threshold grows linearly with the
charge. The bandwidth limit C_BW (CBW, cap_cmim) is switched onto OUT by the
CMOS switch MSN and MSP when BWLIM is high. MSN conducts near the baseline
and MSP near the top of a large hit (section 4). The inverter MIN and MIP
makes the switch's second phase inside the cell. While BWLIM is low, MH
holds the plate of C_BW at VSS, so that no node of the cell floats.

2 Ports
=======

The ports are listed in the order of the subcircuit.

========  =========  ====================================================
Port      Direction  Meaning
========  =========  ====================================================
IN        input      Detector input, 50 fF detector in the benches
OUT       output     CSA output to the pre-comparator
VF        input      Discharge gate voltage from the column bias
VBP_CSA   input      Gate of the PMOS load, 2.5 uA
BWLIM     input      High connects C_BW
VDDA      supply     Analog supply, 1.2 V
VSS       supply     Ground, tied to the p+ guard ring
========  =========  ====================================================

3 Results
=========

The figures below are from ``signoff run signoff/pixel.toml`` on commit
9b7a68d with a clean tree, read from its report.json, spec/table.md,
spec/values.csv and the bench and fault logs under build/signoff/pixel.
The netlist that the benches simulate is Magic's R/C extraction
(``parasitics = "rc"``). The width and height are the bounding box of the
layout that the run checked. The run ended SIGNOFF OPEN. Its open items are
the rows whose benches are not written yet and the fault drawn_cf_doubled,
each listed in signoff/pending. Every csa row is met, and the other two
faults are caught.

============================  ==========================================
Item                          Result
============================  ==========================================
DRC (kit KLayout deck)        No violation
LVS (Magic and Netgen)        11 devices and 7 ports match
Extraction (Magic, R/C)       39.26 fF and 66 resistors of wiring
Area                          397.78 um2, 18.18 um x 21.88 um
charge_gain, extracted        20.89 to 23.97 mV/ke- against at least 15,
                              met at 12 of 12 points
csa_headroom, extracted       137.3 to 286.1 mV against at least 100,
                              met at 12 of 12 points
charge_gain_mismatch,         18.10 to 25.60 mV/ke- against at least 15,
extracted                     met by all 480 samples
drawn_cf_doubled fault        15.68 to 18.06 mV/ke-, caught at 0 of 12,
                              a listed miss
effective_cf_doubled fault    12.72 to 14.85 mV/ke-, caught at 12 of 12
sizer_pmos_tables fault       Caught, the patched copy prints the miss
============================  ==========================================

The charge bench ``benches/charge.sp`` gave the figures below on the
extracted netlist in the same run, the baselines read from its logs under
build/signoff/pixel/spec/charge. The operating point of each of its 12
nominal runs converges by ngspice's dynamic gmin stepping, with no
transient fallback.

=========  =========  ===========  ==============  ==============
Corner     Temp (C)   Baseline     Gain BWLIM 0    Gain BWLIM 1
                      (V)          (mV/ke-)        (mV/ke-)
=========  =========  ===========  ==============  ==============
tt         -20        0.402        24.0            21.8
tt         27         0.383        23.0            20.9
ss         -20        0.453        24.0            21.8
ss         27         0.435        23.0            20.9
ff         -20        0.353        24.0            21.9
ff         27         0.335        23.0            21.0
=========  =========  ===========  ==============  ==============

The plan's aim of 20 mV/ke- at ss, -20 C holds with both BWLIM settings,
by 1.75 mV/ke- with BWLIM set (21.75 mV/ke-). The least gain is
20.89 mV/ke- at ss, 27 C with BWLIM set.

The row charge_gain_mismatch runs the same bench on 40 fixed-seed mismatch
samples at each of tt, ss and ff, both temperatures and both BWLIM
settings, 480 runs in all, and every sample must reach 15 mV/ke-. The
least is 18.10 mV/ke- (ss, 27 C, BWLIM set, sample 17) and the greatest
25.60 mV/ke- (ff, -20 C, BWLIM low, sample 19). Sample 17 is the least and
sample 19 the greatest at all 12 settings. The gain spreads 0.71 to
1.01 mV/ke- rms over the samples of one setting. The baseline of the 40
samples at tt, 27 C with BWLIM low spreads 3.56 mV rms, read from the same
logs, against 5.3 mV on the first sizes (the design review, M1). Each rms
here is taken over n - 1, as signoff takes its sigma.

4 Devices
=========

Every transistor of the cell is a sizing request in ``design/csa.tcl``,
one line each of the form ``request NAME {device ... l ... gmid|vgs ... id
... vds ... vsb ... ?fingers?}``, and the file's line ``corner tt 27`` sets
their corner and temperature. The sizer (the transistor sizer datasheet)
turns them into ``build/sizes/csa.csv``, which the netlist and the layout
read. CF and CBW stay fixed ``cap`` lines in the same file. The switches,
the inverter and the hold device are requested by their on-resistance, a
drain current over a small VDS. The sizes of commit 9b7a68d are below.

==========  ============  ======  ======  =======  ========================  ========================================
Device      Model         W (um)  L (um)  Fingers  Set by                    Reason
==========  ============  ======  ======  =======  ========================  ========================================
M1          sg13_lv_nmos  1.0     0.75    1        Request, VGS 0.383 V      Lower self-cascode device in triode,
                                                                             0.75 um2 for the baseline spread
M2          sg13_lv_nmos  3.04    1.0     1        Request, gm/ID 19         Upper device, 2.3 times M1's W/L, one
                                                                             finger for a small overlap to IN
MP          sg13_lv_pmos  6.96    5.0     2        Request, gm/ID 9          Load, knee near 0.99 V at ss, -20 C
CF          cap_cmim      1.15    1.15    1        Fixed ``cap``             Smallest MIM the rules allow, 2.17 fF
MF          sg13_lv_nmos  1.19    8.0     1        Request, gm/ID 31.5       Long for a flat IF, wide for a small
                                                                             threshold spread
MSN         sg13_lv_nmos  0.51    0.13    1        Request, 4 uA at 20 mV    Switch, 5 kOhm at VGS 0.8 V with OUT
                                                                             at its baseline
MSP         sg13_lv_pmos  1.0     0.13    1        Request, 4 uA at 20 mV    Switch, 5 kOhm at VSB 0.4 V, with OUT
                                                                             near 0.8 V, where it takes over from MSN
CBW         cap_cmim      2.5     2.5     1        Fixed ``cap``             C_BW, 9.8 fF
MIN         sg13_lv_nmos  0.98    0.13    1        Request, 10 uA at 10 mV   Inverter for the switch, 1 kOhm
MIP         sg13_lv_pmos  1.25    0.13    1        Request, 5 uA at 10 mV    Inverter for the switch, 2 kOhm
MH          sg13_lv_nmos  0.98    0.13    1        Request, 10 uA at 10 mV   Holds C_BW at VSS while BWLIM is low,
                                                                             1 kOhm
==========  ============  ======  ======  =======  ========================  ========================================

The first sizes of the cell, which the design review measured, were M1
0.69/0.5 um, M2 4.08/1 um in two fingers, MP 4.06/8 um in two fingers at
gm/ID 5.7, MF 0.58/8 um, a 3.1 um square CBW (14.9 fF) and fixed 0.3/0.13 um
switches, inverter and hold device.

The sizer's operating point of each request at tt, 27 C is below, from
``build/sizes/csa.op.csv`` as the build of commit 9b7a68d wrote it. M1, M2
and MP carry the 2.5 uA of the load and MF carries IF. The voltages of the
PMOS devices are magnitudes, and VDS is the request's.

========  ===========  =======  ======  ======  =======  =======  =======
Device    gm/ID (1/V)  ID       W (um)  L (um)  Fingers  VGS (V)  VDS (V)
========  ===========  =======  ======  ======  =======  =======  =======
M2        18.98        2.5 uA   3.04    1.0     1        0.298    0.300
M1        11.77        2.5 uA   1.0     0.75    1        0.383    0.083
MP        8.99         2.5 uA   6.96    5.0     2        0.542    0.820
MF        31.49        4 nA     1.19    8.0     1        0.170    0.100
MSN       4.82         4 uA     0.51    0.13    1        0.799    0.020
MSP       3.76         4 uA     1.0     0.13    1        0.799    0.020
MIN       2.11         10 uA    0.98    0.13    1        1.000    0.010
MIP       1.60         5 uA     1.25    0.13    1        0.999    0.010
MH        2.11         10 uA    0.98    0.13    1        1.000    0.010
========  ===========  =======  ======  ======  =======  =======  =======

M1 is requested by VGS and not by gm/ID. As the lower device of the
self-cascode it sits in triode, with 0.083 V across it, and its gate is IN,
so its VGS is the input's level at the baseline, 0.383 V at tt, 27 C. Its
gate of 0.75 um2 against the first 0.35 um2 cuts the baseline spread, to
3.56 mV rms on the whole extracted cell (section 3) and 3.24 mV on the
schematic (section 9).

MSN and MSP are requested at the two ends of the swing. MSN, with its gate
at 1.2 V, takes OUT at its baseline as its source. MSP has its gate at VSS
and its well at VDDA, so at the baseline its VGS is only 0.33 to 0.45 V and
it barely conducts. Its request takes OUT near 0.8 V, the level of a large
hit, as its source, so VGS 0.8 V and VSB 0.4 V, which makes it 1.0 um wide
against 0.78 um when it was requested at VSB 0. A scratch operating point
of the charge bench on the schematic with BWLIM set gave the on-resistances
below, each as 1/gds of the device. For the rows at 0.8 V an ideal source
held OUT there, with IN at the replica's level. That script was not kept.

=========  ==========  ==========  ==========
OUT        Corner      MSN         MSP
=========  ==========  ==========  ==========
Baseline   tt, 27 C    4.3 kOhm    2.6 MOhm
Baseline   ss, -20 C   10.2 kOhm   13 MOhm
0.8 V      tt, 27 C    3.3 MOhm    4.8 kOhm
0.8 V      ss, -20 C   164 MOhm    6.8 kOhm
=========  ==========  ==========  ==========

At rest the switch conducts through MSN, and near the top of a large hit
through MSP, close to the requested 5 kOhm.

MF carries the 4 nA of IF in weak inversion. Its request sits at gm/ID
31.5, just under the top of its curve, where the current density is least
and the device widest. IF follows MF's threshold (the design review, M2),
and the wider gate spreads less. MP at gm/ID 9 and 5 um has a lower
saturation voltage than the first load at gm/ID 5.7 and 8 um, and with the
new input devices the knee rose by about 110 mV (section 5). Its gm rose
from about 14 to 22.5 uS, so by hand its white noise current, the largest
share at the output in the design review (M8), rises by about a quarter in
rms. No noise run was made.

The figures below are from ``tclsh benches/study/csa_stage.tcl
build/sizes/csa.csv CORNER TEMP`` on the sizes of commit 9b7a68d, one
ngspice run on one thread a corner, with its deck and log in
build/study/stage_CORNER_TEMP.

===============  =========  =========  =========
Figure           ss, -20 C  tt, 27 C   ff, 27 C
===============  =========  =========  =========
A0               101.2      72.0       64.1
Baseline (V)     0.453      0.383      0.334
Output knee (V)  0.988      0.980      0.987
===============  =========  =========  =========

The knee is the output level where the stage gain has fallen to half of
A0. Section 5 gives the output at 15000 e- against it. A0 meets the plan's
floor of 100 at ss, -20 C by 1.2 %, and falls to 72.0 at tt, 27 C and 64.1
at ff, 27 C. The first sizes gave 201.1, 124.8 and 101.8. Most of the loss
comes from the lower M2 to M1 ratio, since the first M1 and M2 with this
load still give 182.5 at ss, -20 C (section 4.1), and the rest from the
shorter load.

4.1 Alternatives weighed
------------------------

``benches/study/csa_alternatives.tcl`` writes a size table for each
alternative below, equal to build/sizes/csa.csv except in M1 and M2, fills
netlists/csa.spice with it and runs it on the schematic. One ngspice run an
alternative sources in turn the headroom bench at 15000 e- with BWLIM low,
the charge bench at 2000 e- with BWLIM low and set, and the stage deck of
the study above. An operating point of the charge bench gives M2's
gate-drain overlap and CF. The runner fails on any missing figure. The
figures are from ``make alternatives`` on commit 9b7a68d, which runs
``tclsh benches/study/csa_alternatives.tcl build/sizes/csa.csv ss -20
build/study/alternatives`` and wrote its table to
``build/study/alternatives/report_ss_-20.txt``. All five keep the MP, MF
and switches of that commit.

=======  ========  ===========  =============  ========  =====  ========  =====  =======  ======
Name     M1        M2           Gain (mV/ke-)  Headroom  A0     Baseline  Knee   Overlap  Cf eff
         (um)      (um)         BWLIM 0 / 1    (mV)             (V)       (V)    (fF)     (fF)
=======  ========  ===========  =============  ========  =====  ========  =====  =======  ======
first    0.69/0.5  4.08/1 x 2   27.31 / 24.86  44.0      182.5  0.478     0.958  2.02     4.39
chosen   1/0.75    3.04/1       27.02 / 24.58  99.5      101.2  0.453     0.988  1.81     4.17
input    2/1       3.04/1       24.17 / 22.16  199.3     59.5   0.417     1.012  1.81     4.17
wide     1/0.75    4.08/1 x 2   26.08 / 23.79  111.6     114.1  0.452     0.984  2.02     4.39
narrow   1/0.75    2.5/1        28.16 / 25.47  83.7      83.2   0.456     0.995  1.49     3.85
=======  ========  ===========  =============  ========  =====  ========  =====  =======  ======

Cf eff is CF at the wcs capacitors (2.37 fF) and M2's overlap, with no
wiring. The schematic has no wiring loss, so its gain is higher and its
headroom lower than the extracted cell's in section 5 (99.5 against
137.3 mV for the chosen sizes). The table reads as follows.

- The first sizes with the new load keep the highest A0, but the small
  input device rests 25 mV higher, and the output at 15000 e- comes within
  44 mV of the knee.
- A larger input device of 2 um2 rests 36 mV lower and doubles the
  headroom, but its gate at IN costs 10.5 % of gain, and the M2 to M1 ratio
  of 1.5 takes A0 to 59.5, under the plan's floor.
- M2 widened back to 4.08 um in two fingers raises A0 to 114 and the
  headroom by 12 mV, and its overlap of 2.02 fF costs 3.5 % of gain and
  leaves the drawn MIM 54 % of the feedback.
- M2 narrowed to 2.5 um, the narrower upper device of the design review's
  M4, gives the MIM 61 % of the feedback and 4 % more gain, but A0 falls to
  83 at ss, -20 C, under the plan's floor, and the headroom by 16 mV.

The chosen M2 of 3.04 um sits where A0 just holds the floor at ss, -20 C,
with the MIM at 57 % of the schematic's feedback. A scratch sweep of seven
M1 sizes against seven M2 sizes with a parasitic estimate showed the same
trade before these sizes were chosen. It was not kept, and the table above
stands in its place.

5 Headroom at 15000 e-
======================

The headroom bench ``benches/headroom.sp`` puts 15000 e- into the extracted
csa and finds the knee of a second copy swept open loop, with its MF held
off. signoff runs it as the project's row csa_headroom, which asks for at
least 100 mV between the peak and the knee. The figures below are from the
bench's logs under build/signoff/pixel/spec/headroom in the run of
section 3. Baseline, peak and knee are taken with BWLIM low.

=========  =========  ========  ========  ========  ==========  ==========
Corner     Temp (C)   Baseline  Peak      Knee      Headroom    Headroom
                      (V)       (V)       (V)       BWLIM 0     BWLIM 1
                                                    (mV)        (mV)
=========  =========  ========  ========  ========  ==========  ==========
tt         -20        0.402     0.804     0.996     192         216
tt         27         0.383     0.771     0.980     210         234
ss         -20        0.453     0.851     0.988     137         161
ss         27         0.435     0.819     0.973     154         178
ff         -20        0.353     0.758     1.003     245         269
ff         27         0.335     0.725     0.987     262         286
=========  =========  ========  ========  ========  ==========  ==========

The row is met at all 12 points, the least 137.3 mV at ss, -20 C with BWLIM
low. Against the first sizes there, the knee rose from 0.879 to 0.988 V and
the baseline fell from 0.478 to 0.453 V, 134 mV more room against the
120 mV that the design review asks for (R12). The swing at 15000 e- is
398 mV there, 26.5 mV/ke-, against 359 mV scaled from the 2000 e- gain of
23.95 mV/ke- in section 3, because the discharge loss is nearly fixed in mV.

``make crossings`` runs the same bench at the corner crossings. The corner
crossings page, regenerated from commit 9b7a68d, gives in its section 3 at
least 109 mV at ss, -20 C with bcs passives, and the row met at all 14 of
its points.

6 Effective feedback capacitance
================================

The charge gain is set by the drawn CF together with the gate-drain overlap
of M2, which lies directly from IN to OUT, and the extracted IN-to-OUT
coupling. M1's overlap lands on the middle node and does not count. The
overlap below is cgdol of M2 in a scratch ngspice operating point at tt,
27 C (cap_typ) of build/netlists/csa.spice of commit 9b7a68d with the bias
of benches/charge.sp and BWLIM low. The script of that point was not kept,
and the runner of section 4.1 prints the same quantity at its own corner.
The wiring is the sum of the capacitors between the IN and OUT nets, their
label pieces included, in build/signoff/pixel/netlists/csa.spice from the
run of section 3.

==========================================  ============  ==========================
Part                                        Value (fF)    Source
==========================================  ============  ==========================
CF, 1.15 um square at 1.5 fF/um2 + edge     2.168         Kit's cap_cmim equation
M2 gate-drain overlap (cgdol), 3.04 um      1.840         Operating point, tt, 27 C
IN-to-OUT wiring                            0.456         Extracted netlist, R/C
Effective Cf                                4.464
==========================================  ============  ==========================

The drawn MIM carries 48.6 % of the effective feedback, against 45 % on the
first sizes (2.17 of 4.81 fF, with 2.06 fF of overlap and 0.58 fF of
wiring). The parasitic part fell from 2.64 to 2.30 fF, so it is still just
over half (the design review, M4). The plan budgets 5.5 to 6 fF of
effective feedback, and CF stays the kit's smallest MIM. The MIM.f rule
sets the smallest MIM at 1.30 um2, so the square is 1.15 um and not the
PCell's 1.14 um.

The extracted netlist also loads IN, with 2.38 fF to VSS, 2.17 fF to the
middle node and 1.57 fF to VF, and those losses take the charge gain 11.8 %
below the schematic's, 23.0 against 26.1 mV/ke- at tt, 27 C with BWLIM low
(sections 3 and 9). On the first sizes the loss was 21.6 %.

7 Behavioural proof
===================

The behavioural deck ``benches/behavioural/csa_behavioural.sp`` replaces the
gain stage with a transconductor of 59 uS clipped at the 2.5 uA load current,
with A0 = 100 (the floor the plan sets for ss, -20 C), 10 fF at the output,
17 fF of input device and the 2.0 fF overlap of M2. CF is the kit's
cap_cmim and MF and MFP are the kit's NMOS, so the discharge loss is real.
It is a design aid, its ideal parts stay out of the signed-off cell, and it
holds no layout coupling. It is run by ``make behavioural`` (six corner and
temperature folders under build/behavioural). The threshold sits at 800 e-
of the gain measured at 2000 e-, and the ToT fit runs over 1200, 2000, 3000,
5000, 8000, 11000 and 15000 e-.

The deck does not read build/sizes and keeps the hand sizes of the first
cell. Its MF and MFP are 0.5/8 um, its overlap 2.0 fF and its C_BW 15 fF,
against 1.19/8 um, 1.84 fF and 9.8 fF in the sized cell, and the stage's own
A0 runs from 64.1 to 101.2 (section 4), under the deck's 100 at tt and ff.
The six rules of ``make behavioural``, ``tclsh benches/behavioural/run.tcl
CORNER TEMP build/behavioural/CORNER_TEMP``, were run again on commit
9b7a68d and gave the figures below, the same as this page gave before, since
the deck has not changed.

=========  ==================  ===============  ============  =========
Corner     Gain (mV/ke-)       1200 e- peak     ToT at 15 ke  INL (%)
           BWLIM 0 / 1         (e-) BWLIM 1     (ns) BWLIM 1  BWLIM 1
=========  ==================  ===============  ============  =========
ss, -20 C  28.4 / 26.2         1179             543           2.75
ss, 27 C   28.7 / 26.6         1183             538           2.60
tt, -20 C  29.3 / 27.0         1177             519           2.72
tt, 27 C   29.6 / 27.3         1182             515           2.52
ff, -20 C  30.3 / 27.7         1175             497           2.70
ff, 27 C   30.7 / 28.1         1180             493           2.49
=========  ==================  ===============  ============  =========

At ss, -20 C the gain after the discharge loss is at least 20 mV/ke- with
both BWLIM settings, a 1200 e- signal peaks at 1179 e- against a 1000 e-
mark with C_BW in, and the ToT non-linearity up to 15000 e- is 2.75 %. The
CSA's own share of the time-walk, the threshold crossing of 1200 e- less
that of 15000 e-, is 3.5 ns without C_BW and 5.8 ns with it. The same deck
with MF at L = 2 um gives 4.5 % (``tclsh benches/behavioural/run.tcl ss -20
build/study/behavioural_mfl2 mfl=2``, run again on commit 9b7a68d), which
is why MF is 8 um long.

At the IF ceiling of 10 nA (``tclsh benches/behavioural/run.tcl ss -20
build/study/behavioural_if10 ifeed=10n``, run again on commit 9b7a68d) the
gain falls to 24.7 and 21.8 mV/ke-, the ToT at 15000 e- to 222 ns and the
INL stays at 2.3 %.

The same deck with the leakage OTA's input pair added is the subject of the
behavioural loop page (Behavioural proof with the leakage OTA, section 1).

The values of the sized cell, from sections 4 and 6, are listed below.

==========================  ==========================================
Quantity                    Value
==========================  ==========================================
Drawn CF                    2.17 fF (1.15 um x 1.15 um)
Effective Cf                4.46 fF after extraction
A0 of the stage             64.1 (ff, 27 C) to 101.2 (ss, -20 C)
IF                          4 nA nominal, MF and MFP 1.19/8 um
C_BW                        9.8 fF (2.5 um x 2.5 um)
==========================  ==========================================

8 Hand calculation of the gain
==============================

The charge bench's figure at tt, 27 C with BWLIM low on the schematic is
compared with the hand value below in ``tests/charge.test``, which fails
outside 25 %. The constants in ``tests/hand.tcl`` come from the operating
point of the sized cell in that bench. Cf is 4.01 fF, the 2.17 fF of CF
and 1.84 fF of M2's overlap. The input holds 73.7 fF, the 50 fF detector,
6.7 fF of M1, 12.8 fF of M2 with its gate-source part scaled by the 0.75
that the middle node leaves, and 4.2 fF of MF. A0 is 72.0 from the stage
study of section 4, the load 15.9 fF and the gm of M2 47.6 uS. The loop
loss takes the input and Cf over A0 times Cf. The output then rises with
one pole of time constant tr while MF, saturated once OUT is a few UT
above IN, drains Cf at the constant slope IF / Cf. The peak falls where
the two slopes meet, at t = tr ln(V0 / (tr IF / Cf)), and is V0 less
tr IF / Cf less the slope times t.

================================================  ===============
Step                                              Value
================================================  ===============
Ideal gain, 2000 e- over 4.01 fF                  40.0 mV/ke-
Loop factor, 1 / (1 + 77.7 / (72.0 x 4.01))       0.788
Step V0 at 2000 e-                                63.0 mV
tr, 15.9 fF x 77.7 fF / (47.6 uS x 4.01 fF)       6.48 ns
Discharge slope IF / Cf                           0.998 mV/ns
Time of the peak                                  14.7 ns
Peak, 63.0 - 6.5 - 14.7 mV                        41.8 mV
Hand gain                                         20.9 mV/ke-
Bench gain, schematic, commit 9b7a68d             26.1 mV/ke-
================================================  ===============

``tclsh tests/charge.test -verbose pse`` passed all 14 of its tests on
commit 9b7a68d. Its two comparisons are below, each on the schematic at
tt, 27 C with BWLIM low, the bench figures read from its logs under
build/tests.

==========  ===========  ===========  =======  ===========
IF          Hand         Bench        Ratio    Tolerance
            (mV/ke-)     (mV/ke-)
==========  ===========  ===========  =======  ===========
4 nA        20.9         26.06        1.247    25 %
0.4 nA      29.7         28.53        0.961    10 %
==========  ===========  ===========  =======  ===========

At 4 nA the bench reads 24.7 % above the hand value, just inside the test.
At 0.4 nA, where the discharge takes little of the peak, the two agree
within 4 %, so the gap lies in the hand model's discharge. MF does not
saturate at once, and the true return starts slower than IF / Cf. From
0.4 to 4 nA the hand model loses 17.6 mV more of the 2000 e- peak, and the
bench loses 4.9 mV.

``tests/study.test`` compares more figures on the schematic, each with its
own tolerance. The same hand calculation at 15000 e- gives 438 mV of swing.
The knee found by the headroom bench is compared with the stage study of
section 4, and the dip when BWLIM connects C_BW (section 10) with charge
sharing between C_BW (9.8 fF) and the OUT node, the 15.9 fF load plus Cf in
series with the input, 19.7 fF in all. A fourth test runs two alternatives
of section 4.1, the chosen sizes and the wide M2, and compares the ratio of
their charge gains with the inverse ratio of their effective feedback. The
two differ only in M2's width. By the loop factor, the wider M2's higher A0
and its larger gate at IN move the ratio by about 2 %, so the test holds it
to 5 %. The figures below are from ``tclsh tests/study.test -verbose pse``
on commit 9b7a68d, the swing and the knee from its headroom run at tt,
27 C in build/tests/headroom_tt_27, the dip from its BWLIM step run in
build/tests/bwlim_step and the gains from its alternatives run at ss,
-20 C in build/tests/alternatives.

==============================  ==========  ==========  ===========  ======
Figure                          Hand or     Bench       Tolerance    Test
                                study
==============================  ==========  ==========  ===========  ======
Swing at 15000 e-               438 mV      427 mV      25 %         pass
Knee                            0.980 V     0.980 V     2 %          pass
Dip when BWLIM rises            -127 mV     -189 mV     25 %         fail
Gain ratio, chosen over wide    1.051       1.036       5 %          pass
==============================  ==========  ==========  ===========  ======

The dip misses, at 1.48 times the hand value. ``tests/misses`` lists the
test bwlim-step-against-hand with its reason, so ``tests/run.tcl`` counts
it as a listed miss and not as a failure. The hand value counts C_BW alone,
while the requested switches MSN and MSP and the hold device MH are wider
than the first 0.3 um devices, and their channel charge and junctions on
the C_BW node add to the step. A scratch run of the BWLIM step deck on a
copy of build/netlists/csa.spice with the switches, the inverter and MH
all at 0.3 um gave -146.9 mV, 1.15 times the hand value. That copy is not
part of the project. The other 25 tests of the file passed.

9 Schematic figures
===================

``signoff sim signoff/pixel.toml charge --schematic --at bwlim=0,1 --out
build/study/charge_schematic -j 2`` runs the signoff bench on the schematic
netlist at the specification's corners (ss with wcs capacitors, ff with
bcs). The figures below are from that command on commit 9b7a68d. The
``--out`` folder is emptied first and defaults to build/signoff/pixel, so
the command names its own folder to keep the sign-off run's logs.

=========  =========  ==============  ==============
Corner     Temp (C)   Gain BWLIM 0    Gain BWLIM 1
                      (mV/ke-)        (mV/ke-)
=========  =========  ==============  ==============
tt         -20        27.1            24.7
tt         27         26.1            23.7
ss         -20        27.0            24.6
ss         27         26.0            23.6
ff         -20        27.1            24.8
ff         27         26.1            23.9
=========  =========  ==============  ==============

The same command ran the 480 mismatch samples of charge_gain_mismatch on
the schematic, 21.46 to 28.39 mV/ke-. The baseline of the 40 samples
spreads 3.24 mV rms at tt, 27 C and 3.49 mV rms at ss, -20 C with BWLIM low,
as the command printed them.

10 BWLIM step
=============

BWLIM is a static setting. ``make bwlim-step`` extracts the csa with
``signoff extract`` and runs ``benches/study/bwlim_step.sp`` on it at tt,
27 C through ``benches/study/bwlim_step.tcl``. BWLIM rises at 0.2 us and
falls at 2.2 us. Recovery runs from the edge to the last time OUT leaves a
1 mV band around its baseline of 0.383 V. The runner fails where OUT is not
back in that band by the end of a window.

The figures below are from the two steps of ``make bwlim-step`` run one by
one on commit 9b7a68d, ``signoff extract signoff/pixel.toml csa --out
build/signoff/extract`` and then ``tclsh benches/study/bwlim_step.tcl
build/extracted/csa.spice tt 27 build/study/bwlim_step``. That extraction
is the same file, byte for byte, as the netlist of section 3. The
schematic rows are from ``tclsh benches/study/bwlim_step.tcl
build/netlists/csa.spice tt 27 build/study/bwlim_step_schematic``.

=============  ===========  ===============  =============  =============
Edge           Netlist      Step (mV)        Overshoot      Recovery
                                             (mV)           (ns)
=============  ===========  ===============  =============  =============
BWLIM rises    Extracted    -210.5           +232.9         442
BWLIM falls    Extracted    -27.1            +7.0           73
BWLIM rises    Schematic    -188.9           +161.4         337
BWLIM falls    Schematic    -12.9            +10.3          11
=============  ===========  ===============  =============  =============

When BWLIM rises, C_BW comes from VSS and takes charge from OUT faster than
the loop can answer, so OUT falls 210 mV below IN. MF then conducts with OUT
as its source, and its VGS is larger by the dip, so it takes charge off IN.
The loop returns OUT 233 mV above the baseline, as after a hit, and MF
drains that charge at IF. This is why the recovery takes 442 ns and not the
tens of nanoseconds that the charge-sharing step alone would suggest. When
BWLIM falls, MH pulls the open plate to VSS and only the switches' charge
reaches OUT. The dip on the schematic misses its hand value in
tests/study.test, a listed miss (section 8).

11 Faults
=========

The planted faults below are patches in tests/faults/ that signoff applies
to a copy of the project. The first two must fail the charge_gain row, and
the third must make ``make check-invariant`` print its miss. The figures
are from the run of section 3, read from its fault folders under
build/signoff/pixel/faults.

=====================  ==========================================  ===========================
Fault                  Change                                      Result
=====================  ==========================================  ===========================
drawn_cf_doubled       CF drawn as two 1.15 um squares, 4.3 fF     15.68 to 18.06 mV/ke-,
                                                                   caught at 0 of 12 points
effective_cf_doubled   CF drawn 2.05 um square, 6.6 fF             12.72 to 14.85 mV/ke-,
                                                                   caught at 12 of 12 points
sizer_pmos_tables      The sizer reads every NMOS request from     Caught, the miss line
                       the PMOS table behind the header check      printed
=====================  ==========================================  ===========================

The first is the specification's fault as written, and it survives at
every point. Doubling the drawn MIM raises the effective Cf from 4.46 to
about 6.6 fF, 1.49 times, and the gain falls by 1.34 times (23.0 to
17.1 mV/ke- at tt, 27 C with BWLIM low), since the larger Cf also improves
the loop factor. The least figure is 15.68 mV/ke- at ss, 27 C with BWLIM
set, 0.68 mV/ke- over the row. On the first sizes it was caught at 1 of 12
points. The resizing raised the gain with the smaller overlap and C_BW, and
the parasitic part is still just over half of the feedback (section 6). It
stands in signoff/pending as the listed miss pixel:faults:drawn_cf_doubled.
The second nearly doubles the effective feedback and is caught everywhere.

The third breaks the sizer and not the cell. On the clean copy the command
found 216 device points and no miss, with a worst error of 1.3 % in the
gds of leakage_loop.MLD at tt, 27 C. The csa's 54 points there have a worst
error of 1.1 %, in the gds of M1 at -20 C. On the patched copy the command
exited with 2 and printed ``miss sizer:invariant:csa.M1@tt_27``, so signoff
judged the fault caught. That copy missed at 126 of the 216 points. The
csa's share is 36 of its 54 points, every NMOS request (M1, M2, MF, MSN,
MIN and MH) at all six corners and temperatures, worst by 194.7 % in the
VGS of MF at ff, 27 C. The PMOS requests MP, MSP and MIP still match.

12 Notes and open points
========================

The charge and headroom benches keep an inline copy of the column bias
devices. The column bias cell (the column bias datasheet) is netlisted and
not drawn, and signoff judges a bench on the schematic while any of its
cells is undrawn. A bench that placed the column bias would therefore run
the csa's schematic and not its extraction. Each bench instead draws the
load mirror (6.96/5 um in two fingers, as MP) and MFP (1.19/8 um, as MF) on
a replica ``csa`` whose IN is tied to its OUT, so VF tracks the input
device's VGS as the column bias will. signoff notes them as kit devices in
no layout, two in each bench. ``tests/charge.test`` holds MFP to MF's
finger width and length and the load mirror to MP's in both benches, and
``tests/benches.test`` holds them to MF and MP in model, W, L and fingers
in the charge, headroom and BWLIM step decks.

signoff/pending holds the following rows that bear on the csa.

=================================  ==============================================
Row                                Subject
=================================  ==============================================
pixel:faults:drawn_cf_doubled      The drawn CF doubled survives (section 11)
plan:cell:column_bias              The inline bias copy of the benches
pixel:spec:enc                     The noise bench, with the load's noise
pixel:spec:time_walk               The walk bench on the pixel top
pixel:spec:tot_inl                 The tot bench on the pixel top
plan:target:tot_spread             The ToT spread from IN and the column replica
plan:part:crossings                The other blocks at the corner crossings
plan:part:guard_ring_check         The check of the csa's guard ring
plan:part:views                    Symbol, LEF, model and datasheet views
=================================  ==============================================

Neither pixel:spec:csa_headroom nor plan:crossings:csa_headroom is listed,
since the headroom is met at every corner (section 5) and crossing.

Three findings of this datasheet stand outside the pending list. The BWLIM
dip misses its hand value in tests/study.test, a miss that tests/misses
lists (section 8). The stage's A0 falls under the behavioural deck's 100 at
tt and ff (section 4). The behavioural deck still holds the hand sizes
(section 7). The ToT slope spread from MF's threshold and the input device
(the design review, M2) is given by the ToT spread page, and its row
plan:target:tot_spread is listed above.
