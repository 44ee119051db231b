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

The figures below are from ``signoff run -j 3 signoff/pixel.toml`` on the
uncommitted tree on commit d12ef16, read from its report.json,
spec/table.md, spec/values.csv and the bench and fault logs under
build/signoff/pixel. The netlist that the benches simulate is Magic's R/C
extraction (``parasitics = "rc"``). The width and height are the bounding
box of the layout that the run checked. The run ended SIGNOFF OPEN. Its
open items are the rows whose benches are not written yet, each listed in
signoff/pending. Every csa row is met, and all three faults are caught.

============================  ==========================================
Item                          Result
============================  ==========================================
DRC (kit KLayout deck)        No violation
LVS (Magic and Netgen)        11 devices and 7 ports match
Extraction (Magic, R/C)       41.76 fF and 61 resistors of wiring
Area                          443.16 um2, 18.32 um x 24.19 um
charge_gain, extracted        17.89 to 20.94 mV/ke- against at least 15,
                              met at 12 of 12 points
csa_headroom, extracted       145.6 to 265.5 mV against at least 100,
                              met at 12 of 12 points
charge_gain_mismatch,         17.17 to 21.88 mV/ke- against at least 15,
extracted                     met by all 480 samples
drawn_cf_doubled fault        13.92 to 16.28 mV/ke-, caught at 5 of 12
effective_cf_doubled fault    11.54 to 13.63 mV/ke-, caught at 12 of 12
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
tt         -20        0.428        20.8            18.8
tt         27         0.419        20.0            18.1
ss         -20        0.476        20.7            18.6
ss         27         0.467        19.9            17.9
ff         -20        0.382        20.9            19.0
ff         27         0.373        20.1            18.2
=========  =========  ===========  ==============  ==============

The plan's aim of 20 mV/ke- at ss, -20 C holds with BWLIM low
(20.65 mV/ke-) and not with BWLIM set (18.60 mV/ke-). Where the gain aim
and the ToT spread aim cannot both hold, the plan (section 4.2) lets the
aim fall to 18 mV/ke- at ss, -20 C, and this cell holds that floor by
0.60 mV/ke-. Section 4.1 and the ToT spread page give the runs that show
the two aims apart. The least gain is 17.89 mV/ke- at ss, 27 C with BWLIM
set.

The row charge_gain_mismatch runs the same bench on 40 fixed-seed mismatch
samples at each of tt, ss and ff, both temperatures and both BWLIM
settings, 480 runs in all, and every sample must reach 15 mV/ke-. The
least is 17.17 mV/ke- (ss, 27 C, BWLIM set, sample 18) and the greatest
21.88 mV/ke- (ff, -20 C, BWLIM low, sample 14). Sample 18 is the least and
sample 14 the greatest at all 12 settings. The gain spreads 0.36 to
0.47 mV/ke- rms over the samples of one setting, against 0.71 to
1.01 mV/ke- on the third cell with the benches of its time, since IF
follows the input device's threshold and that spreads less. The baseline of the 40 samples at tt,
27 C with BWLIM low spreads 2.45 mV rms, read from the same logs, against
3.56 mV on the third cell and 5.3 mV on the first (the design review, M1).
The bench's inline column bias draws its own mismatch in these samples
too. Each rms here is taken over n - 1, as signoff takes its sigma.

4 Devices
=========

Every transistor of the cell is a sizing request in ``design/csa.tcl``,
one line each of the form ``request NAME {device ... l ... gmid|vgs ... id
... vds ... vsb ... ?fingers?}``, and the file's line ``corner tt 27`` sets
their corner and temperature. The sizer (the transistor sizer datasheet)
turns them into ``build/sizes/csa.csv``, which the netlist and the layout
read. CF and CBW stay fixed ``cap`` lines in the same file. The switches,
the inverter and the hold device are requested by their on-resistance, a
drain current over a small VDS. The sizes of the uncommitted tree on
commit d12ef16 are below.

==========  ============  ======  ======  =======  ========================  ========================================
Device      Model         W (um)  L (um)  Fingers  Set by                    Reason
==========  ============  ======  ======  =======  ========================  ========================================
M1          sg13_lv_nmos  1.0     2.0     1        Request, VGS 0.419 V      Lower self-cascode device in triode,
                                                                             2 um2 for the input's share of the ToT
                                                                             spread
M2          sg13_lv_nmos  4.13    1.0     1        Request, gm/ID 20.7       Upper device, A0 104.6 at ss, -20 C,
                                                                             one finger
MP          sg13_lv_pmos  6.96    5.0     2        Request, gm/ID 9          Load, knee near 0.97 V at ss, -20 C
CF          cap_cmim      1.15    1.15    1        Fixed ``cap``             Smallest MIM the rules allow, 2.17 fF
MF          sg13_lv_nmos  2.41    8.0     1        Request, VGS 0.145 V      Long for a flat IF, twice the third
                                                                             cell's area for its threshold spread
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
switches, inverter and hold device. The third cell, which the ToT spread
page measured at 22.1 %, had M1 1.0/0.75 um, M2 3.04/1 um and MF 1.19/8 um,
with the MP, CF, CBW and switches of this one.

The sizer's operating point of each request at tt, 27 C is below, from
``build/sizes/csa.op.csv`` as the build of the uncommitted tree on commit
d12ef16 wrote it. M1, M2 and MP carry the 2.5 uA of the load and MF
carries IF. The voltages of the PMOS devices are magnitudes, and VDS is
the request's.

========  ===========  =======  ======  ======  =======  =======  =======
Device    gm/ID (1/V)  ID       W (um)  L (um)  Fingers  VGS (V)  VDS (V)
========  ===========  =======  ======  ======  =======  =======  =======
M2        20.67        2.5 uA   4.13    1.0     1        0.284    0.287
M1        8.69         2.5 uA   1.0     2.0     1        0.419    0.132
MP        8.99         2.5 uA   6.96    5.0     2        0.542    0.820
MF        32.12        4 nA     2.41    8.0     1        0.146    0.100
MSN       4.82         4 uA     0.51    0.13    1        0.799    0.020
MSP       3.76         4 uA     1.0     0.13    1        0.799    0.020
MIN       2.11         10 uA    0.98    0.13    1        1.000    0.010
MIP       1.60         5 uA     1.25    0.13    1        0.999    0.010
MH        2.11         10 uA    0.98    0.13    1        1.000    0.010
========  ===========  =======  ======  ======  =======  =======  =======

M1 is requested by VGS and not by gm/ID. As the lower device of the
self-cascode it sits in triode, with 0.132 V across it, and its gate is IN,
so its VGS is the input's level at the baseline, 0.419 V at tt, 27 C. IN is
MF's source, so the input's threshold spread reaches IF through 1/UT, and
its gate of 2 um2 against the third cell's 0.75 um2 takes the input's
share of the ToT spread from 12.2 to 7.9 % (the ToT spread page). The
baseline spread fell to 2.45 mV rms on the whole extracted cell (section 3)
and 2.39 mV on the schematic (section 9).

M1 is long and narrow. A0 follows the ratio of M2's W/L to M1's, and a
2 um2 M1 at 2.0/1.0 um needs M2 at 5.5 um for A0 106 where the 1.0/2.0 um
one needs 4.13 um for 104.6. M2's gate-drain overlap lies directly from IN
to OUT, at about 0.6 fF per um, so the wider M2 would cost 6.5 % of the
charge gain with BWLIM low (section 4.1). The long M1 raises the baseline by
71 mV at ss, -20 C, which the headroom row still meets by 46 mV (section
5). M2 is requested at the gm/ID where its width gives A0 just over the
plan's floor of 100 at ss, -20 C.

MSN and MSP are requested at the two ends of the swing. MSN, with its gate
at 1.2 V, takes OUT at its baseline as its source. MSP has its gate at VSS
and its well at VDDA, so at the baseline its VGS is only 0.33 to 0.45 V and
it barely conducts. Its request takes OUT near 0.8 V, the level of a large
hit, as its source, so VGS 0.8 V and VSB 0.4 V, which makes it 1.0 um wide
against 0.78 um when it was requested at VSB 0. A scratch operating point
of the charge bench on the third cell's schematic, with the same switches
and BWLIM set, gave the on-resistances below, each as 1/gds of the device.
For the rows at 0.8 V an ideal source held OUT there, with IN at the
replica's level. That script was not kept. This cell's baseline lies
23 to 36 mV higher, so MSN conducts a little less at rest.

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

MF carries the 4 nA of IF in weak inversion, on the flat top of its gm/ID
curve (32.1 per V), where a gm/ID target hardly sets the width. It is
therefore requested by VGS, at 0.145 V, which draws it 2.41 um wide at
8 um, twice the area of the third cell's 1.19/8 um, and halves the
variance of its threshold. The column bias's MFP repeats this request as
16 parallel copies at 16 times the current. MP at gm/ID 9 and 5 um is the
third cell's load. Its gm of 22.5 uS gave the largest share of the output
noise in the design review (M8). The CSA noise design aid gives the noise
of this cell.

The figures below are from ``tclsh benches/study/csa_stage.tcl
build/sizes/csa.csv CORNER TEMP`` on the sizes of the uncommitted tree on
commit d12ef16, one ngspice run on one thread a corner, with its deck and
log in build/study/stage_CORNER_TEMP.

===============  =========  =========  =========
Figure           ss, -20 C  tt, 27 C   ff, 27 C
===============  =========  =========  =========
A0               104.6      87.2       83.6
Baseline (V)     0.476      0.419      0.373
Output knee (V)  0.972      0.959      0.964
===============  =========  =========  =========

The knee is the output level where the stage gain has fallen to half of
A0. Section 5 gives the output at 15000 e- against it. A0 meets the plan's
floor of 100 at ss, -20 C by 4.6 %, and falls to 87.2 at tt, 27 C and 83.6
at ff, 27 C. The third cell gave 101.2, 72.0 and 64.1, the first 201.1,
124.8 and 101.8.

4.1 Alternatives weighed
------------------------

``benches/study/csa_alternatives.tcl`` writes a size table for each
alternative below, equal to build/sizes/csa.csv except in M1 and M2, fills
netlists/csa.spice with it and runs it on the schematic. One ngspice run an
alternative sources in turn the headroom bench at 15000 e- with BWLIM low,
the charge bench at 2000 e- with BWLIM low and set, and the stage deck of
the study above. The benches hold the column bias inline, and the runner
draws its copies of M1, M2 and MF as the alternative's own, so that REP and
VF follow the alternative's input level. An operating point of the charge
bench gives M2's gate-drain overlap and CF. The runner fails on any
missing figure or on a bench without those copies. The figures are from
``make alternatives`` on the uncommitted tree on commit d12ef16, which
runs ``tclsh benches/study/csa_alternatives.tcl build/sizes/csa.csv ss -20
build/study/alternatives`` and wrote its table to
``build/study/alternatives/report_ss_-20.txt``. All six keep the MP, MF and
switches of this cell.

=======  ========  ===========  =============  ========  =====  ========  =====  =======  ======
Name     M1        M2           Gain (mV/ke-)  Headroom  A0     Baseline  Knee   Overlap  Cf eff
         (um)      (um)         BWLIM 0 / 1    (mV)             (V)       (V)    (fF)     (fF)
=======  ========  ===========  =============  ========  =====  ========  =====  =======  ======
third    1/0.75    3.04/1       28.03 / 25.43  88.2      101.2  0.453     0.988  1.81     4.17
chosen   1/2       4.13/1       22.89 / 20.63  122.2     104.6  0.476     0.972  2.46     4.82
square   2/1       5.5/1        21.40 / 19.91  249.2     106.3  0.405     0.995  3.27     5.64
larger   1.25/2    4.6/1        21.75 / 19.76  167.0     101.9  0.456     0.978  2.74     5.10
wide     1/2       5/1          21.43 / 19.45  140.9     125.0  0.474     0.963  2.97     5.34
narrow   1/2       3.5/1        24.02 / 21.52  106.7     90.9   0.478     0.978  2.08     4.45
=======  ========  ===========  =============  ========  =====  ========  =====  =======  ======

Cf eff is CF at the wcs capacitors (2.37 fF) and M2's overlap, with no
wiring. The schematic has no wiring loss, so its gain is higher and its
headroom lower than the extracted cell's in section 5 (122.2 against
145.6 mV for the chosen sizes). The table reads as follows.

- The third cell's M1 and M2 keep the most gain, but its input device of
  0.75 um2 gives 12.2 % of ToT spread on its own, and its output comes
  within 88 mV of the knee on the schematic.
- M1 of the same 2 um2 drawn 2.0/1.0 um needs M2 at 5.5 um for A0 106. It
  rests 71 mV lower and doubles the headroom, but M2's overlap of 3.27 fF
  costs 6.5 % of gain with BWLIM low and 3.5 % with BWLIM set. On the ToT
  spread runner it gave an input part of 7.48 % against 7.90 % (the ToT
  spread page, section 2), less than the standard error of a 40-sample
  sigma.
- A larger input device of 2.5 um2, 1.25/2.0 um with M2 at 4.6 um for A0
  101.9, costs 5.0 % and 4.2 % of gain. Scaled by the chosen cell's
  extraction loss, its gain at ss, -20 C with BWLIM set would be about
  17.8 mV/ke-, under the 18 mV/ke- floor.
- M2 widened to 5.0 um raises A0 to 125 and costs 6.4 % of gain with BWLIM
  low.
- M2 narrowed to 3.5 um gives 4.9 % more gain, but A0 falls to 90.9 at ss,
  -20 C, under the plan's floor.

The chosen sizes hold A0 just over the floor with the least overlap that a
2 um2 input device allows here, with the MIM at 49 % of the schematic's
feedback. A scratch sweep of several dozen pairs of M1 and M2 at ss, -20 C
on the schematic, with the benches of commit bce82c2, showed the same trade
before these sizes were chosen. A0 rises with M2's width at either
length, and a longer M2 costs more gain through its gate at IN than it
gives in A0. The sweep was not kept, and the table above stands in its
place.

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
tt         -20        0.428     0.785     0.977     192         215
tt         27         0.419     0.763     0.959     196         219
ss         -20        0.476     0.827     0.972     146         168
ss         27         0.467     0.806     0.955     149         171
ff         -20        0.382     0.745     0.982     237         260
ff         27         0.373     0.722     0.965     242         265
=========  =========  ========  ========  ========  ==========  ==========

The row is met at all 12 points, the least 145.6 mV at ss, -20 C with BWLIM
low. Against the third cell there (137.3 mV), the baseline rose from 0.453
to 0.476 V and the knee fell from 0.988 to 0.972 V, while the swing at
15000 e- fell from 398 to 351 mV with the lower gain. The swing is
23.4 mV/ke-, against 310 mV scaled from the 2000 e- gain of 20.65 mV/ke- in
section 3, because the discharge loss is nearly fixed in mV.

``make crossings`` runs the same bench at the corner crossings. The corner
crossings page, regenerated from the uncommitted tree on commit d12ef16,
gives in its section 3 at least 123.6 mV at ss, -20 C with bcs passives,
and the row met at all 14 of its points. Its least gain is 17.27 mV/ke- at
ff, 27 C with wcs passives and BWLIM set.

6 Effective feedback capacitance
================================

The charge gain is set by the drawn CF together with the gate-drain overlap
of M2, which lies directly from IN to OUT, and the extracted IN-to-OUT
coupling. M1's overlap lands on the middle node and does not count. The
overlap below is cgdol of M2 in the operating point at tt, 27 C (cap_typ)
that ``tclsh benches/study/csa_alternatives.tcl build/sizes/csa.csv tt 27
FOLDER chosen`` runs on the charge bench with BWLIM low. The wiring is the
sum of the capacitors between the IN and OUT nets, their label pieces
included, in build/signoff/pixel/netlists/csa.spice from the run of
section 3.

==========================================  ============  ==========================
Part                                        Value (fF)    Source
==========================================  ============  ==========================
CF, 1.15 um square at 1.5 fF/um2 + edge     2.168         Kit's cap_cmim equation
M2 gate-drain overlap (cgdol), 4.13 um      2.499         Operating point, tt, 27 C
IN-to-OUT wiring                            0.506         Extracted netlist, R/C
Effective Cf                                5.173
==========================================  ============  ==========================

The drawn MIM carries 41.9 % of the effective feedback, against 48.6 % on
the third cell (2.17 of 4.46 fF) and 45 % on the first. The wider M2 took
the parasitic part from 2.30 to 3.01 fF (the design review, M4). The plan
budgets 5.5 to 6 fF of effective feedback, and CF stays the kit's smallest
MIM. The MIM.f rule sets the smallest MIM at 1.30 um2, so the square is
1.15 um and not the PCell's 1.14 um.

Scratch extractions of the layout with parts cut away, made with Magic as
signoff drives it and not kept, placed the IN-to-OUT wiring. About
0.17 fF lies inside M2's module, between its gate and its drain contacts,
about 0.09 fF around MF, and about 0.24 fF at CF, where the top plate,
grown to the 1.64 um least width of TopMetal1, and its strap to the IN pad
lie over the larger bottom plate. None of the three moves with routing.

The extracted netlist also loads IN, with 2.97 fF to VSS, 2.64 fF to the
middle node and 1.66 fF to VF, and those losses take the charge gain 10.3 %
below the schematic's, 20.0 against 22.3 mV/ke- at tt, 27 C with BWLIM low
(sections 3 and 9). On the third cell the loss was 11.8 % and on the first
21.6 %.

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
against 2.41/8 um, 2.50 fF and 9.8 fF in the sized cell, and the stage's own
A0 runs from 83.6 to 104.6 (section 4), under the deck's 100 at tt and ff.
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
Effective Cf                5.17 fF after extraction
A0 of the stage             83.6 (ff, 27 C) to 104.6 (ss, -20 C)
IF                          4 nA nominal, MF 2.41/8 um, MFP 16 copies
C_BW                        9.8 fF (2.5 um x 2.5 um)
==========================  ==========================================

8 Hand calculation of the gain
==============================

The charge bench's figure at tt, 27 C with BWLIM low on the schematic is
compared with the hand value below in ``tests/charge.test``, which fails
outside 25 %. The constants in ``tests/hand.tcl`` come from the sizer's
operating point of this cell. Cf is 4.67 fF, the 2.17 fF of CF and 2.50 fF
of M2's overlap. The input holds 91.7 fF, the 50 fF detector, 18.2 fF of
M1, 21.8 fF of M2 scaled by the 0.73 that the middle node leaves, and
30.6 fF of MF scaled by the 0.24 of its gate-source part. A0 is 87.2 from
the stage study of section 4, the load 15.9 fF and the gm of M2 51.7 uS.
The loop loss takes the input and Cf over A0 times Cf. The output then
rises with one pole of time constant tr while MF, saturated once OUT is a
few UT above IN, drains Cf at the constant slope IF / Cf. The peak falls
where the two slopes meet, at t = tr ln(V0 / (tr IF / Cf)), and is V0 less
tr IF / Cf less the slope times t.

================================================  ===============
Step                                              Value
================================================  ===============
Ideal gain, 2000 e- over 4.67 fF                  34.3 mV/ke-
Loop factor, 1 / (1 + 96.4 / (87.2 x 4.67))       0.809
Step V0 at 2000 e-                                55.5 mV
tr, 15.9 fF x 96.4 fF / (51.7 uS x 4.67 fF)       6.35 ns
Discharge slope IF / Cf                           0.857 mV/ns
Time of the peak                                  14.7 ns
Peak, 55.5 - 5.4 - 12.6 mV                        37.4 mV
Hand gain                                         18.7 mV/ke-
Bench gain, schematic, this cell                  22.3 mV/ke-
================================================  ===============

``tclsh tests/charge.test -verbose pse`` passed all 14 of its tests on the
uncommitted tree on commit d12ef16. Its two comparisons are below, each on
the schematic at tt, 27 C with BWLIM low, the bench figures read from its
logs under build/tests.

==========  ===========  ===========  =======  ===========
IF          Hand         Bench        Ratio    Tolerance
            (mV/ke-)     (mV/ke-)
==========  ===========  ===========  =======  ===========
4 nA        18.7         22.29        1.191    25 %
0.4 nA      26.2         24.93        0.951    10 %
==========  ===========  ===========  =======  ===========

At 4 nA the bench reads 19.1 % above the hand value. At 0.4 nA, where the
discharge takes little of the peak, the two agree within 5 %, so the gap
lies in the hand model's discharge. MF does not saturate at once, and the
true return starts slower than IF / Cf.

``tests/study.test`` compares more figures on the schematic, each with its
own tolerance. The same hand calculation at 15000 e- gives 387 mV of swing.
The knee found by the headroom bench is compared with the stage study of
section 4, and the dip when BWLIM connects C_BW (section 10) with charge
sharing between C_BW (9.8 fF) and the OUT node, the 15.9 fF load plus Cf in
series with the input, 20.3 fF in all. A fourth test runs two alternatives
of section 4.1, the chosen sizes and the wide M2, and compares the ratio of
their charge gains with the inverse ratio of their effective feedback. The
two differ only in M2's width. By the loop factor, the wider M2's higher A0
and its larger gate at IN move the ratio by a few %, so the test holds it
to 5 %. The figures below are from ``tclsh tests/study.test -verbose pse``
on the uncommitted tree on commit d12ef16, the swing and the knee from its
headroom run at tt, 27 C in build/tests/headroom_tt_27, the dip from its
BWLIM step run in build/tests/bwlim_step and the gains from its
alternatives run at ss, -20 C in build/tests/alternatives. All 29 tests of
the file passed.

==============================  ==========  ==========  ===========  ======
Figure                          Hand or     Bench       Tolerance    Test
                                study
==============================  ==========  ==========  ===========  ======
Swing at 15000 e-               387 mV      370 mV      25 %         pass
Knee                            0.959 V     0.959 V     2 %          pass
Dip when BWLIM rises            -136 mV     -136 mV     25 %         pass
Gain ratio, chosen over wide    1.107       1.068       5 %          pass
==============================  ==========  ==========  ===========  ======

The dip now lies within 1 % of the hand value, where the third cell's
missed it at 1.48 times. ``tests/misses`` still lists the test
bwlim-step-against-hand, which tests/run.tcl reports as a stale entry now
that it passes.

9 Schematic figures
===================

``signoff sim signoff/pixel.toml charge --schematic --at bwlim=0,1 --out
build/study/charge_schematic -j 3`` runs the signoff bench on the schematic
netlist at the specification's corners (ss with wcs capacitors, ff with
bcs). The figures below are from that command on the uncommitted tree on
commit d12ef16. The ``--out`` folder is emptied first and defaults to
build/signoff/pixel, so the command names its own folder to keep the
sign-off run's logs.

=========  =========  ==============  ==============
Corner     Temp (C)   Gain BWLIM 0    Gain BWLIM 1
                      (mV/ke-)        (mV/ke-)
=========  =========  ==============  ==============
tt         -20        23.1            20.9
tt         27         22.3            20.1
ss         -20        22.9            20.6
ss         27         22.1            19.9
ff         -20        23.2            21.1
ff         27         22.5            20.3
=========  =========  ==============  ==============

The same command ran the 480 mismatch samples of charge_gain_mismatch on
the schematic, 19.27 to 24.12 mV/ke-. The baseline of the 40 samples
spreads 2.39 mV rms at tt, 27 C and 2.43 mV rms at ss, -20 C with BWLIM low,
as the command printed them.

10 BWLIM step
=============

BWLIM is a static setting. ``make bwlim-step`` extracts the csa with
``signoff extract`` and runs ``benches/study/bwlim_step.sp`` on it at tt,
27 C through ``benches/study/bwlim_step.tcl``. BWLIM rises at 0.2 us and
falls at 2.2 us. Recovery runs from the edge to the last time OUT leaves a
1 mV band around its baseline of 0.419 V. The runner fails where OUT is not
back in that band by the end of a window.

The figures below are from ``make bwlim-step`` on the uncommitted tree on
commit d12ef16, which runs ``signoff extract signoff/pixel.toml csa --out
build/signoff/extract`` and then ``tclsh benches/study/bwlim_step.tcl
build/extracted/csa.spice tt 27 build/study/bwlim_step``. That extraction
is the same file, byte for byte, as the netlist of section 3. The
schematic rows are from ``tclsh benches/study/bwlim_step.tcl
build/netlists/csa.spice tt 27 build/study/bwlim_step_schematic``.

=============  ===========  ===============  =============  =============
Edge           Netlist      Step (mV)        Overshoot      Recovery
                                             (mV)           (ns)
=============  ===========  ===============  =============  =============
BWLIM rises    Extracted    -156.8           +449.4         855
BWLIM falls    Extracted    -23.1            +6.7           116
BWLIM rises    Schematic    -135.8           +297.6         583
BWLIM falls    Schematic    -10.1            +8.9           16
=============  ===========  ===============  =============  =============

When BWLIM rises, C_BW comes from VSS and takes charge from OUT faster than
the loop can answer, so OUT falls 157 mV below IN. MF then conducts with OUT
as its source, and its VGS is larger by the dip, so it takes charge off IN.
The loop returns OUT 449 mV above the baseline, as after a hit, and MF
drains that charge at IF. This is why the recovery takes 855 ns and not the
tens of nanoseconds that the charge-sharing step alone would suggest. MF,
twice as wide as on the third cell, takes more charge during the dip, so
the overshoot grew from 233 mV and the recovery from 442 ns, although the
dip itself is smaller. When BWLIM falls, MH pulls the open plate to VSS and
only the switches' charge reaches OUT. The dip on the schematic lies within
1 % of its hand value in tests/study.test (section 8).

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
drawn_cf_doubled       CF drawn as two 1.15 um squares, 4.3 fF     13.92 to 16.28 mV/ke-,
                                                                   caught at 5 of 12 points
effective_cf_doubled   CF drawn 2.05 um square, 6.6 fF             11.54 to 13.63 mV/ke-,
                                                                   caught at 12 of 12 points
sizer_pmos_tables      The sizer reads every NMOS request from     Caught, the miss line
                       the PMOS table behind the header check      printed
=====================  ==========================================  ===========================

The first is the specification's fault as written, and it is caught now.
Doubling the drawn MIM raises the effective Cf from 5.17 to about 7.3 fF,
1.42 times, and the gain falls by 1.30 times (20.0 to 15.4 mV/ke- at tt,
27 C with BWLIM low), since the larger Cf also improves the loop factor.
It falls under the row at every point with BWLIM set but ff, -20 C, the
least 13.92 mV/ke- at ss, 27 C. On the third cell it survived at all 12
points, with the least at 15.68 mV/ke-. It is caught because this cell's
gain lies closer to the row, and not because the MIM carries more of the
feedback (41.9 % against 48.6 %, section 6). The row
pixel:faults:drawn_cf_doubled has left signoff/pending. The second nearly
doubles the effective feedback and is caught everywhere.

The third breaks the sizer and not the cell. On the clean copy the command
found 246 device points and no miss, with a worst error of 8.3 % in the gm
of trials.NARROW_P at ff, -20 C. The csa's 54 points there have a worst
error of 0.9 %, in the VGS of MF at ff, 27 C. On the patched copy the
command exited with 2 and printed ``miss sizer:invariant:csa.M1@tt_27``,
so signoff judged the fault caught. That copy missed at 145 of 241 points.
The csa's share is 36 of its 54 points, every NMOS request (M1, M2, MF,
MSN, MIN and MH) at all six corners and temperatures, worst by 2068.6 % in
the VGS of MF at tt, -20 C. The PMOS requests MP, MSP and MIP still match.

12 Notes and open points
========================

The benches hold the column bias inline. The column bias cell (the column
bias datasheet) is netlisted and not drawn, and signoff judges a bench on
the schematic while any of its cells is undrawn. A bench that placed the
column bias would therefore run the csa's schematic and not its
extraction. Each bench instead draws the column bias's own devices, each
as many times as its size table repeats it, with an ideal 64 nA in place
of its IF mirror, so REP and VF track the input device's VGS as the column
bias will. Its replica copies M1, M2 and MP, and its MFP copies MF, each
as 16 parallel devices, because the column bias repeats the csa's
requests. signoff notes them as kit devices in no layout, 85 in each
bench. ``tests/charge.test`` holds MFP to MF's finger width and length and
the load gate to MP's in both benches, and ``tests/benches.test`` holds
the inline devices to the column bias's size table and that table's copies
to the csa's devices.

signoff/pending holds the following rows that bear on the csa.

=================================  ==============================================
Row                                Subject
=================================  ==============================================
plan:cell:column_bias              The inline bias copy of the benches
pixel:spec:enc                     The noise bench, with the load's noise
pixel:spec:time_walk               The walk bench on the pixel top
pixel:spec:tot_inl                 The tot bench on the pixel top
plan:target:tot_spread             The ToT spread, 10.8 % against 10 %
plan:part:crossings                The other blocks at the corner crossings
plan:part:guard_ring_check         The check of the csa's guard ring
plan:part:views                    Symbol, LEF, model and datasheet views
=================================  ==============================================

Neither pixel:spec:csa_headroom nor plan:crossings:csa_headroom is listed,
since the headroom is met at every corner (section 5) and crossing.

Four findings of this datasheet stand outside the pending list. The gain
aim of 20 mV/ke- at ss, -20 C is missed with BWLIM set, and the 18 mV/ke-
floor holds by 0.60 mV/ke- (section 3). The stage's A0 falls under the
behavioural deck's 100 at tt and ff (section 4). The behavioural deck still
holds the hand sizes (section 7). tests/misses still lists the BWLIM dip,
which passes now (section 8). The
ToT slope spread from MF's threshold and the input device (the design
review, M2) is given by the ToT spread page, and its row
plan:target:tot_spread is listed above.
