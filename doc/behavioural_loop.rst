.. ----------------------------------------------------------------------------
.. behavioural_loop.rst    Behavioural proof with the leakage OTA's pair
.. ----------------------------------------------------------------------------

1 Behavioural proof with the leakage OTA
========================================

The deck ``benches/behavioural/loop_behavioural.sp`` is the behavioural CSA
of the charge-sensitive amplifier datasheet, section 7, with the input pair
of the leakage loop's OTA added. The pair is two of the kit's sg13_lv_pmos
with their wells on the 1.2 V supply, fed by an ideal tail of 50 nA. An
ideal source holds each drain at 0.3 V in place of the OTA's NMOS loads, so
the deck holds no OTA output, ML, RL or CL and the loop stays open. One
gate is on IN, and the parameter ``ota`` places the other as below. The
deck is a design aid, and its ideal parts stay out of every cell.

=====  ========  ====================================================
ota    Variant   OUT-side gate
=====  ========  ====================================================
0      none      No pair
1      direct    On OUT
2      lowpass   Behind 100 MOhm to OUT and 0.5 pF to ground, 50 us
=====  ========  ====================================================

The runner ``benches/behavioural/loop_run.tcl`` runs the deck once without
the pair and once a variant for each pair size, 3.1 um x 3.1 um (the design
review's case, R11), 1 um x 1 um and 2 um x 4 um (W x L). These are seven
ngspice runs on one thread, one after another. It writes
build/behavioural_loop/CORNER_TEMP/report.txt and fails where a figure is
missing or is no number, or where ngspice stops. The figures are taken as
below, each with BWLIM low and set.

==================  ========================================================
Figure              Taken as
==================  ========================================================
Gain                Peak at 2000 e- less OUT 1 ns before the hit, over 2 ke-,
                    as the charge bench takes it
1200 e- peak        Peak of a 1200 e- hit over its baseline, in mV
ToT at 15 ke        Time OUT stays above a fixed 16 mV over its baseline
                    (800 e- at the 20 mV/ke- aim) after a 15000 e- hit
Gate                cgg of the IN-side device with both overlaps, at the
                    operating point
==================  ========================================================

The figures below are from ``tclsh benches/behavioural/loop_run.tcl ss -20
build/behavioural_loop/ss_-20`` and ``tclsh benches/behavioural/loop_run.tcl
tt 27 build/behavioural_loop/tt_27`` on this revision, the two steps of the
proposed ``make behavioural-loop``. The ff corner was not run. The first
table is at ss, -20 C.

=========  ==========  =========  ==============  ==============  ============
Variant    Pair W x L  Gate (fF)  Gain (mV/ke-)   1200 e- peak    ToT at 15 ke
           (um)                   BWLIM 0 / 1     (mV) BWLIM      (ns) BWLIM
                                                  0 / 1           0 / 1
=========  ==========  =========  ==============  ==============  ============
none       none        none       28.4 / 26.2     33.7 / 30.9     556 / 556
direct     3.1 x 3.1   32.4       12.3 / 11.9     14.4 / 14.0     588 / 588
lowpass    3.1 x 3.1   32.4       26.3 / 24.1     31.1 / 28.3     559 / 560
direct     1 x 1       3.8        25.1 / 23.4     29.4 / 27.3     560 / 560
lowpass    1 x 1       3.8        28.1 / 25.9     33.3 / 30.5     555 / 556
direct     2 x 4       32.5       10.9 / 10.6     12.8 / 12.5     598 / 598
lowpass    2 x 4       32.5       26.4 / 24.2     31.2 / 28.4     558 / 559
=========  ==========  =========  ==============  ==============  ============

The second table is at tt, 27 C.

=========  ==========  =========  ==============  ==============  ============
Variant    Pair W x L  Gate (fF)  Gain (mV/ke-)   1200 e- peak    ToT at 15 ke
           (um)                   BWLIM 0 / 1     (mV) BWLIM      (ns) BWLIM
                                                  0 / 1           0 / 1
=========  ==========  =========  ==============  ==============  ============
none       none        none       29.6 / 27.3     35.2 / 32.3     530 / 530
direct     3.1 x 3.1   31.3       13.1 / 12.7     15.5 / 15.0     569 / 569
lowpass    3.1 x 3.1   31.4       27.4 / 25.1     32.5 / 29.6     533 / 534
direct     1 x 1       3.7        26.2 / 24.4     30.9 / 28.6     534 / 535
lowpass    1 x 1       3.7        29.3 / 27.0     34.8 / 31.9     530 / 530
direct     2 x 4       31.3       11.6 / 11.3     13.7 / 13.3     580 / 581
lowpass    2 x 4       31.3       27.5 / 25.2     32.6 / 29.7     532 / 533
=========  ==========  =========  ==============  ==============  ============

With the OUT-side gate on OUT, the pair's common source follows both gates
and the IN-side gate-source capacitance carries OUT's step back into IN as
extra feedback. The 3.1 um x 3.1 um pair cuts the gain by 54 to 57 % and
the 2 um x 4 um pair, at the same gate capacitance with more of it to the
source (cgs 17.7 against 13.2 fF in a scratch operating point at tt,
27 C), by 59 to 62 %. A 1200 e- hit then peaks at 12.5 to 15.5 mV, under
the 16 mV level. The 1 um x 1 um pair still costs 10.6 to 11.5 %. With the
gate on OUT the ToT at 15000 e- grows by 0.7 to 9.6 %.

Behind the low-pass, OUT's side holds still through the hit and only the
IN-side gate's capacitance at IN is left. It costs 7.0 to 8.3 % of gain for
the two larger pairs and 1.1 to 1.2 % for the 1 um x 1 um pair, and moves
the ToT by at most 0.8 %. The pair's gate current leaves at most 0.1 mV
across the 100 MOhm at the operating point.

The design review's model (A0 150, effective Cf 4.76 fF) lost 67 % with the
3.1 um x 3.1 um pair on OUT, 19 % with the 1 um x 1 um pair and 15 % with
OUT's side held. This deck runs at A0 100, the plan's floor, with 4.17 fF,
and the review does not give its tail current, so the two agree in
direction and not in size. The stage itself has A0 101.2 at ss, -20 C
(charge-sensitive amplifier datasheet, section 4), close to the deck's.
The extracted cell meets the 20 mV/ke- aim at ss, -20 C with BWLIM set by
1.8 mV/ke- (same datasheet, section 3), and any loss above 8.2 % takes it
under. The charge bench on the pixel with the loop gives that figure.

``tests/behavioural.test`` runs the deck at tt, 27 C and compares the gain
with the 3.1 um x 3.1 um pair behind the low-pass against the gain without
the pair scaled by the loop factor 1 / (1 + Cin / (A0 Cf)), with the gate
added to Cin. Cin without the pair holds 50 fF of detector, 17 fF of input
device, 3.3 fF of MF and Cf. The test fails outside 3 %, under half the
loss itself, so that a gate that cost nothing or twice as much fails. The
steps are below, with BWLIM low.

============================================  ==============
Step                                          Value
============================================  ==============
Gain without the pair                         29.64 mV/ke-
Gate of the IN-side device                    31.35 fF
Cf, 2.17 fF of CF and 2.0 fF of overlap       4.17 fF
Loop factor, 1 / (1 + 74.5 / (100 x 4.17))    0.848
Loop factor with the gate, 105.8 fF in Cin    0.798
Scaled gain                                   27.86 mV/ke-
Bench gain                                    27.40 mV/ke-
Difference                                    -1.7 %
============================================  ==============

The bench loses more than the loop factor because the rise, slower by the
same factor, lets MF drain Cf for longer before the peak. A scratch run of
the deck at IF = 0.2 nA, without the pair and with the 3.1 um x 3.1 um pair
behind the low-pass at tt, 27 C, gave a ratio of 0.946 against the loop
factor's 0.940. It was made by a scratch script that builds the deck as
the runner does with ``.param ifeed=0.2n``, since the runner fails there
when the 15000 e- hit outlasts its 3 us window.

The deck does not give the ENC that the IN-side gate adds, the pair's
offset, the OTA's output and the loop's action during a hit, or the
two-hit transient. The transistor loop carries those.
