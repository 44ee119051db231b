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
the switch's second phase inside the cell.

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

3 Devices
=========

The sizes stand in ``design/csa.tcl``, one device a line, and reach the
netlist and the layout through ``build/sizes/csa.csv``.

========  ============  =======  =======  =======  =====================================
Device    Model         W (um)   L (um)   Fingers  Reason
========  ============  =======  =======  =======  =====================================
M1        sg13_lv_nmos  0.7      0.5      1        Lower self-cascode device, near 0.11 V
M2        sg13_lv_nmos  4.0      1.0      2        Upper device, 2.9 times M1's W/L
MP        sg13_lv_pmos  4.0      8.0      2        Long load for A0, knee near 0.86 V
CF        cap_cmim      1.5      1.5      1        3.6 fF drawn
MF        sg13_lv_nmos  0.5      8.0      1        Long, so IF moves little with VDS
MSN, MSP  lv nmos, pmos 0.3      0.13     1        Switch, on resistance far below C_BW
CBW       cap_cmim      3.1      3.1      1        15 fF
MIN, MIP  lv nmos, pmos 0.3      0.13     1        Inverter for the switch
========  ============  =======  =======  =======  =====================================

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

M2 in one 4 um finger raises A0 to 232 and 112 at the same corners, but its
larger drain slows the rise and costs 1 mV/ke- of charge gain, so M2 keeps
two fingers.

The knee is the output level where the stage gain has fallen to half. A
15000 e- signal at 23 mV/ke- adds 0.35 V to the baseline and stays below it
at every corner.

4 Effective feedback capacitance
================================

The charge gain is set by the drawn CF together with the gate-drain overlap
of M2, which lies directly from IN to OUT, and the extracted IN-to-OUT
coupling. M1's overlap lands on the middle node and does not count. An
operating point of the cell in the charge bench at tt, 27 C gives the parts
below.

==========================================  ============
Part                                        Value (fF)
==========================================  ============
CF, 1.5 um x 1.5 um at 1.5 fF/um2 + edge    3.62
M2 gate-drain overlap (cgdol)               2.02
Effective Cf before extraction              5.64
==========================================  ============

The ideal gain is then 160.2 aC / 5.64 fF = 28.4 mV/ke-. Doubling the drawn
CF raises the effective Cf to 9.3 fF, which is the planted fault of
section 8.

5 Behavioural proof
===================

The behavioural deck ``benches/behavioural/csa_behavioural.sp`` replaces the
gain stage with a transconductor of 59 uS clipped at the 2.5 uA load current,
with A0 = 100 (the floor the plan sets for ss, -20 C, and about the stage's
own worst of 99.7 at ff, 27 C), 10 fF at the output, 17 fF of input device
and the 2.0 fF overlap of M2. CF is the kit's cap_cmim and MF and MFP are the
kit's NMOS, so the discharge loss is real. It is a design aid, its ideal
parts stay out of the signed-off cell, and it is run by ``make behavioural``
(six corner and temperature folders under build/behavioural). The threshold
sits at 800 e- of the gain measured at 2000 e-, and the ToT fit runs over
1200, 2000, 3000, 5000, 8000, 11000 and 15000 e-.

The figures of ``make behavioural`` at IF = 4 nA and C_BW = 15 fF are:

=========  ==================  ===============  ============  =========
Corner     Gain (mV/ke-)       1200 e- peak     ToT at 15 ke  INL (%)
           BWLIM 0 / 1         (e-) BWLIM 1     (ns) BWLIM 1  BWLIM 1
=========  ==================  ===============  ============  =========
ss, -20 C  22.1 / 20.8         1186             586           2.53
ss, 27 C   22.3 / 21.1         1190             583           2.91
tt, -20 C  23.2 / 21.7         1185             558           2.41
tt, 27 C   23.4 / 22.0         1188             555           2.75
ff, -20 C  24.3 / 22.6         1183             532           2.31
ff, 27 C   24.5 / 22.9         1187             529           2.60
=========  ==================  ===============  ============  =========

At ss, -20 C the gain after the discharge loss is at least 20 mV/ke- with
both BWLIM settings, a 1200 e- signal peaks at 1186 e- against a 1000 e-
mark with C_BW in, and the ToT non-linearity up to 15000 e- is 2.5 %. The
same deck with MF at L = 2 um gave 3.9 % (run at ss, -20 C, IF 4 nA), which
is why MF is 8 um long.

At the IF ceiling of 10 nA (``tclsh benches/behavioural/run.tcl ss -20 FOLDER
ifeed=10n``) the gain falls to 19.8 and 17.9 mV/ke-, the ToT at 15000 e- to
238 ns and the INL stays at 2.4 %. The gain then misses the plan's 20 mV/ke-
aim while it still meets the specification's 15 mV/ke-. The column bias
must hold IF near its 4 nA nominal.

The values chosen here are:

==========================  ==========================================
Quantity                    Value
==========================  ==========================================
Drawn CF                    3.62 fF (1.5 um x 1.5 um)
Effective Cf                5.6 fF before extraction
A0 of the stage             99.7 (ff, 27 C) to 197 (ss, -20 C)
IF                          4 nA nominal from MFP, MF and MFP 0.5/8 um
C_BW                        15 fF (3.1 um x 3.1 um)
==========================  ==========================================

A C_BW of 20 fF lowered the gain at ss, -20 C with BWLIM set to 19.9 mV/ke-
on the schematic, so it was cut to 15 fF. The noise at the CSA output
(``.noise``, 1 kHz to 1 GHz, tt, -20 C, BWLIM set, schematic) rose from 83
to 87 e- equivalent with that change, estimated as output rms over the
schematic gain. That estimate is no signoff figure.

6 Hand calculation of the gain
==============================

The charge bench's figure at tt, 27 C with BWLIM low is compared with the
hand value below in ``tests/charge.test``, which fails outside 25 %. The
loop loss takes the total input capacitance (50 fF detector, 18.9 fF of the
input devices less the 2.0 fF overlap already in Cf, and 3.3 fF of MF's gate
to source) over A0 times Cf. The discharge loss treats the response as a
single-pole rise with time constant tr against an exponential return with
td = Cf UT / IF, MF's small-signal resistance at the baseline, and takes the
peak fraction (tr/td)^(tr/(td - tr)).

=========================================  ===============
Step                                       Value
=========================================  ===============
Ideal gain, 2000 e- over 5.64 fF           28.4 mV/ke-
Loop factor, 1 / (1 + 75.8 / (122 x 5.64))  0.901
tr, 12.5 fF x 75.8 fF / (51 uS x 5.64 fF)  3.3 ns
td, 5.64 fF x 25.85 mV / 4 nA              36.4 ns
Peak fraction                              0.787
Hand gain                                  20.2 mV/ke-
Bench gain, schematic                      22.2 mV/ke-
=========================================  ===============

The bench reads 10 % above the hand value because MF's current saturates
once the output moves more than a few UT above IN, so the true return is
slower than the small-signal td.

7 Schematic figures
===================

``signoff sim signoff/pixel.toml charge --schematic --at bwlim=0,1`` runs
the signoff bench on the schematic netlist at the specification's corners
(ss with wcs capacitors, ff with bcs).

=========  =========  ==============  ==============
Corner     Temp (C)   Gain BWLIM 0    Gain BWLIM 1
=========  =========  ==============  ==============
tt         -20        22.8            20.7
tt         27         22.2            20.1
ss         -20        22.3            20.1
ss         27         21.8            19.6
ff         -20        23.3            21.2
ff         27         22.6            20.6
=========  =========  ==============  ==============

The baseline runs from 0.345 V (ff, 27 C) to 0.477 V (ss, -20 C).

8 Sign-off
==========

signoff judges DRC, LVS and extraction of ``csa`` and the charge_gain row on
the extracted netlist at tt, ss and ff, at -20 C and 27 C, with BWLIM 0 and
1. The planted fault ``tests/faults/cf_doubled.patch`` draws CF twice and
must fail that row. On the schematic it drops the gain to 13.2 to
15.7 mV/ke-, and 9 of the 12 points miss 15 mV/ke-.
