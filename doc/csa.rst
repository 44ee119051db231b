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
CMOS switch MSN and MSP when BWLIM is high. The inverter MIN and MIP makes
the switch's second phase inside the cell. While BWLIM is low, MH holds the
plate of C_BW at VSS, so that no node of the cell floats.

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

signoff judges the cell in every CI run. The figures below are from
``make`` on the sources of this revision, which ran ``signoff run
signoff/pixel.toml`` and ended SIGNOFF OPEN with the rows of section 12
still pending. The netlist that the benches simulate is Magic's R/C
extraction (``parasitics = "rc"``).

==========================  ==========================================
Item                        Result
==========================  ==========================================
DRC (kit KLayout deck)      No violation
LVS (Magic and Netgen)      11 devices and 7 ports match
Extraction (Magic, R/C)     45.6 fF and 81 resistors of wiring
Area                        425.0 um2, 18.87 um x 22.52 um
charge_gain, extracted      19.6 to 22.6 mV/ke- against at least 15
csa_headroom, extracted     27.2 to 192 mV against at least 100, missed
drawn_cf_doubled fault      14.98 to 17.30 mV/ke-, caught at 1 of 12
effective_cf_doubled fault  12.27 to 14.34 mV/ke-, caught at 12 of 12
==========================  ==========================================

The charge bench ``benches/charge.sp`` gave these figures on the extracted
netlist. Its operating point converges by ngspice's dynamic gmin stepping
at every corner, temperature and BWLIM setting, with no transient
fallback.

=========  =========  ===========  ==============  ==============
Corner     Temp (C)   Baseline     Gain BWLIM 0    Gain BWLIM 1
                      (V)          (mV/ke-)        (mV/ke-)
=========  =========  ===========  ==============  ==============
tt         -20        0.420        22.6            20.3
tt         27         0.399        21.9            19.7
ss         -20        0.477        22.6            20.1
ss         27         0.456        21.9            19.6
ff         -20        0.366        22.6            20.4
ff         27         0.345        21.9            19.7
=========  =========  ===========  ==============  ==============

The plan's aim of 20 mV/ke- at ss, -20 C holds with both BWLIM settings.
With BWLIM set it falls to 19.6 and 19.7 mV/ke- at 27 C.

4 Devices
=========

The sizes stand in ``design/csa.tcl``, one device a line, and reach the
netlist and the layout through ``build/sizes/csa.csv``.

==========  =============  ======  ======  =======  ======================================
Device      Model          W (um)  L (um)  Fingers  Reason
==========  =============  ======  ======  =======  ======================================
M1          sg13_lv_nmos   0.7     0.5     1        Lower self-cascode device, near 0.11 V
M2          sg13_lv_nmos   4.0     1.0     2        Upper device, 2.9 times M1's W/L
MP          sg13_lv_pmos   4.0     8.0     2        Long load for A0, knee near 0.87 V
CF          cap_cmim       1.15    1.15    1        Smallest MIM the rules allow, 2.17 fF
MF          sg13_lv_nmos   0.5     8.0     1        Long, so IF moves little with VDS
MSN, MSP    sg13_lv_nmos,  0.3     0.13    1        Switch, on resistance far below C_BW
            sg13_lv_pmos
CBW         cap_cmim       3.1     3.1     1        15 fF
MIN, MIP    sg13_lv_nmos,  0.3     0.13    1        Inverter for the switch
            sg13_lv_pmos
MH          sg13_lv_nmos   0.3     0.13    1        Holds C_BW at VSS while BWLIM is low
==========  =============  ======  ======  =======  ======================================

The self-cascode was chosen from a sweep of the stage alone (M1 W 0.5 to
1 um and L 0.5 to 1.5 um, M2 W 3 and 4 um and L 0.6 to 1 um, MP 4/8 um) as a
DC transfer at ss, -20 C and ff, 27 C. The chosen sizes give the figures
below, from ``tclsh benches/study/csa_stage.tcl build/sizes/csa.csv CORNER
TEMP``.

===============  =========  =========  =========
Figure           ss, -20 C  tt, 27 C   ff, 27 C
===============  =========  =========  =========
A0               197        122        99.7
Baseline (V)     0.477      0.399      0.345
Output knee (V)  0.879      0.872      0.885
===============  =========  =========  =========

The knee is the output level where the stage gain has fallen to half of
A0. Section 5 gives the output at 15000 e- against it. M2 in one 4 um
finger raises A0 to 232 and 112 at the same corners, but its larger drain
slows the rise and cost 1 mV/ke- of charge gain on the schematic, so M2
keeps two fingers.

5 Headroom at 15000 e-
======================

The headroom bench ``benches/headroom.sp`` puts 15000 e- into the extracted
csa and finds the knee of a second copy swept open loop, with its MF held
off. signoff runs it as the project's row csa_headroom, which asks for at
least 100 mV between the peak and the knee. The figures below are from the
same ``make`` run as section 3, with BWLIM low unless named.

=========  =========  ========  ========  ========  ==========  ==========
Corner     Temp (C)   Baseline  Peak      Knee      Headroom    Headroom
                      (V)       (V)       (V)       BWLIM 0     BWLIM 1
                                                    (mV)        (mV)
=========  =========  ========  ========  ========  ==========  ==========
tt         -20        0.420     0.801     0.891     89          114
tt         27         0.399     0.769     0.872     103         127
ss         -20        0.477     0.852     0.879     27          52
ss         27         0.456     0.821     0.859     38          62
ff         -20        0.366     0.750     0.904     154         179
ff         27         0.345     0.717     0.885     168         192
=========  =========  ========  ========  ========  ==========  ==========

The row misses at 5 of 12 points, worst at ss, -20 C with 27 mV. The swing
at 15000 e- is 375 mV there, 25.0 mV/ke-, against 339 mV scaled from the
2000 e- gain of 22.6 mV/ke-, because the discharge loss is nearly fixed in
mV. The first CSA rests at the input device's VGS and has about 120 mV too
little room. The resizing of the input device and the load belongs to the
next sizing step, and the row stands in signoff/pending. ``make crossings``
runs the same bench at the corner crossings, where it comes to 4 mV at
ss, -20 C with bcs passives (doc/crossings.rst).

6 Effective feedback capacitance
================================

The charge gain is set by the drawn CF together with the gate-drain overlap
of M2, which lies directly from IN to OUT, and the extracted IN-to-OUT
coupling. M1's overlap lands on the middle node and does not count.

==========================================  ============  ==========================
Part                                        Value (fF)    Source
==========================================  ============  ==========================
CF, 1.15 um square at 1.5 fF/um2 + edge     2.17          Kit's cap_cmim equation
M2 gate-drain overlap (cgdol)               2.02          Operating point, tt, 27 C
IN-to-OUT wiring                            0.58          Extracted netlist, R/C
Effective Cf                                4.77
==========================================  ============  ==========================

The plan budgets 5.5 to 6 fF. The extracted netlist also loads IN (2.6 fF
to VSS, 2.1 fF to the middle node, 1.5 fF to VF) and OUT, and those losses
took the charge gain about 20 % below the schematic's. With CF 1.5 um
square, close to the plan's 5.5 fF, a scratch run of the charge bench on an
earlier extraction of this layout (0.52 fF of IN-to-OUT wiring) gave
17.5 mV/ke- at ss, -20 C with BWLIM set, so CF was cut to the kit's smallest
MIM. The MIM.f rule sets that at 1.30 um2, so the square is
1.15 um and not the PCell's 1.14 um.

7 Behavioural proof
===================

The behavioural deck ``benches/behavioural/csa_behavioural.sp`` replaces the
gain stage with a transconductor of 59 uS clipped at the 2.5 uA load current,
with A0 = 100 (the floor the plan sets for ss, -20 C, and about the stage's
own worst of 99.7 at ff, 27 C), 10 fF at the output, 17 fF of input device
and the 2.0 fF overlap of M2. CF is the kit's cap_cmim and MF and MFP are the
kit's NMOS, so the discharge loss is real. It is a design aid, its ideal
parts stay out of the signed-off cell, and it holds no layout coupling. It
is run by ``make behavioural`` (six corner and temperature folders under
build/behavioural). The threshold sits at 800 e- of the gain measured at
2000 e-, and the ToT fit runs over 1200, 2000, 3000, 5000, 8000, 11000 and
15000 e-.

The figures of ``make behavioural`` at IF = 4 nA and C_BW = 15 fF are:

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
FOLDER mfl=2``), which is why MF is 8 um long.

At the IF ceiling of 10 nA (``tclsh benches/behavioural/run.tcl ss -20
FOLDER ifeed=10n``) the gain falls to 24.7 and 21.8 mV/ke-, the ToT at
15000 e- to 222 ns and the INL stays at 2.3 %.

The values chosen are:

==========================  ==========================================
Quantity                    Value
==========================  ==========================================
Drawn CF                    2.17 fF (1.15 um x 1.15 um)
Effective Cf                4.77 fF after extraction
A0 of the stage             99.7 (ff, 27 C) to 197 (ss, -20 C)
IF                          4 nA nominal from MFP, MF and MFP 0.5/8 um
C_BW                        15 fF (3.1 um x 3.1 um)
==========================  ==========================================

8 Hand calculation of the gain
==============================

The charge bench's figure at tt, 27 C with BWLIM low on the schematic is
compared with the hand value below in ``tests/charge.test``, which fails
outside 25 %. The constants come from the operating point of the cell in
that bench. The loop loss takes the total input capacitance (50 fF detector,
18.9 fF of the input devices less the 2.0 fF overlap already in Cf, and
3.3 fF of MF's gate to source) over A0 times Cf. The output then rises with
one pole of time constant tr while MF, saturated once OUT is a few UT above
IN, drains Cf at the constant slope IF / Cf. The peak falls where the two
slopes meet, at t = tr ln(V0 / (tr IF / Cf)), and is V0 less tr IF / Cf less
the slope times t.

============================================  ===============
Step                                          Value
============================================  ===============
Ideal gain, 2000 e- over 4.19 fF              38.3 mV/ke-
Loop factor, 1 / (1 + 74.4 / (122 x 4.19))    0.873
Step V0 at 2000 e-                            66.8 mV
tr, 12.5 fF x 74.4 fF / (51 uS x 4.19 fF)     4.35 ns
Discharge slope IF / Cf                       0.955 mV/ns
Time of the peak                              12.1 ns
Peak, 66.8 - 4.2 - 11.5 mV                    51.1 mV
Hand gain                                     25.5 mV/ke-
Bench gain, schematic                         28.0 mV/ke-
============================================  ===============

The bench reads 10 % above the hand value. MF does not saturate at once, so
the true return starts slower than IF / Cf.

``tests/study.test`` compares three more figures on the schematic at tt,
27 C, each with its own tolerance. The same hand calculation at 15000 e-
gives 477 mV of swing. The knee found by the headroom bench is compared
with the stage study of section 4, and the dip when BWLIM connects C_BW
(section 10) with charge sharing between C_BW (14.9 fF) and the OUT node,
the 12.5 fF load plus Cf in series with the input, 16.5 fF in all.

==============================  ==========  ==========  ===========
Figure                          Hand or     Bench       Tolerance
                                study
==============================  ==========  ==========  ===========
Swing at 15000 e-               477 mV      447 mV      25 %
Knee                            0.872 V     0.872 V     2 %
Dip when BWLIM rises            -190 mV     -220 mV     25 %
==============================  ==========  ==========  ===========

9 Schematic figures
===================

``signoff sim signoff/pixel.toml charge --schematic --at bwlim=0,1`` runs
the signoff bench on the schematic netlist at the specification's corners
(ss with wcs capacitors, ff with bcs).

=========  =========  ==============  ==============
Corner     Temp (C)   Gain BWLIM 0    Gain BWLIM 1
=========  =========  ==============  ==============
tt         -20        28.9            25.4
tt         27         28.0            24.6
ss         -20        28.7            25.0
ss         27         27.9            24.3
ff         -20        28.9            25.6
ff         27         27.9            24.7
=========  =========  ==============  ==============

10 BWLIM step
=============

BWLIM is a static setting. ``make bwlim-step`` extracts the csa with
``signoff extract`` and runs ``benches/study/bwlim_step.sp`` on it at tt,
27 C through ``benches/study/bwlim_step.tcl``. BWLIM rises at 0.2 us and
falls at 2.2 us. Recovery runs from the edge to the last time OUT leaves a
1 mV band around its baseline of 0.399 V. The runner fails where OUT is not
back in that band by the end of a window.

=============  ===========  ===============  ===============
Edge           Step (mV)    Overshoot (mV)   Recovery (ns)
=============  ===========  ===============  ===============
BWLIM rises    -265.7       +202.6           447
BWLIM falls    -39.3        +27.3            35
=============  ===========  ===============  ===============

When BWLIM rises, C_BW comes from VSS and takes charge from OUT faster than
the loop can answer, so OUT falls 266 mV below IN. MF then conducts with OUT
as its source, and its VGS is larger by the dip, so it takes charge off IN.
The loop returns OUT 203 mV above the baseline, as after a hit, and MF
drains that charge at IF. This is why the recovery takes 447 ns and not the
tens of nanoseconds that the charge-sharing step alone would suggest. The
schematic gives -220 mV, +115 mV and 281 ns. When BWLIM falls, MH pulls
the open plate to VSS and only the switches' charge reaches OUT.

11 Faults
=========

The planted faults below must fail the charge_gain row. Each is a patch in
tests/faults/ that signoff applies to a copy of the project.

=====================  ==========================================  =========================
Fault                  Change                                      Result
=====================  ==========================================  =========================
drawn_cf_doubled       CF drawn as two 1.15 um squares, 4.3 fF     14.98 to 17.30 mV/ke-,
                                                                   caught at 1 of 12 points
effective_cf_doubled   CF drawn 2.05 um square, 6.6 fF             12.27 to 14.34 mV/ke-,
                                                                   caught at 12 of 12 points
=====================  ==========================================  =========================

The first is the specification's fault as written. More than half of the
effective feedback is M2's overlap and wiring, so doubling the drawn MIM
raises the effective Cf from 4.8 to about 6.9 fF, and the gain stays above
15 mV/ke- at 11 of the 12 points. It is caught only at ss, 27 C with BWLIM
set, 0.025 mV/ke- under the row. A small change in the design can let it
survive, and a narrower M2 that leaves the feedback to the MIM would widen
the margin. The second doubles the effective feedback and is caught
everywhere.

12 Notes and open points
========================

The charge and headroom benches draw VF from MFP on a second ``csa`` whose
IN is tied to its OUT, so VF tracks the input device's VGS as the column
bias will. MFP and the load mirror are kit devices in the benches, which
signoff notes as devices in no layout. ``tests/charge.test`` holds MFP to
MF's finger width and length and the load mirror to MP's in both benches.

The headroom row, the corner crossings (doc/crossings.rst) and the noise,
time-walk and ToT rows stand in signoff/pending.
