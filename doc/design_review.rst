.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings, their fixes and coverage
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The table below lists each finding of the design review (R1 to R10) and the
two cases of the second reading of the plan (S1 and S2). The last column
names the run that covers the finding, or "open" and the part that will
cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 29 29

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - MF conducts at the baseline and drains Cf during the rise, so with
       8 fF the gain at ss, -20 C is 12 to 17 mV/ke- and 1200 e- never
       crosses 800 e-.
     - Effective Cf 5.5 to 6 fF, IF 4 nA nominal and at most 10 nA, gain
       budgeted after the discharge loss with both BWLIM settings, C_BW sized
       so that 1200 e- peaks above 1000 e-.
     - benches/behavioural/csa_behavioural.sp at ss, -20 C (26.2 mV/ke- with
       C_BW in, 1200 e- peaks at 1179 e-, INL 2.75 %). Row charge_gain
       on the extracted csa at every corner and temperature with BWLIM 0
       and 1. Open: time_walk, tot_inl and the 1:4 mirror fault, with the
       walk and tot benches on the pixel top.
   * - R2
     - high
     - The fixed half-range cell moves the DAC zero to code 7.5 or 23.5, and
       0.2 uA full scale is short of the 7.8 mV untuned spread.
     - One fixed unit into the left load, so the current is (2c - 30) units
       with zero at code 15. Full scale near 0.3 uA, set by the study.
     - Open: the dac bench, the named outliers of the tune bench and
       make study-idac, with the trim DAC.
   * - R3
     - high
     - Tables at one 5 um finger width put ID/W of a 0.5 um finger 53 % high
       and gm 28 % off.
     - Finger width is a table key (0.5, 1, 2, 5 um), interpolated
       logarithmically.
     - ``make check-invariant`` runs the trials of sizer/trials.tcl at
       finger widths of 0.5, 5 and 1.4 um at six corners and temperatures,
       within 0.7 % in the ``make`` run of this revision.
       tests/tables.test compares the table's ID/W at 0.5 and 5 um fingers
       with the review's 1.049 and 1.606 uA/um.
   * - R4
     - medium
     - The VDS grid began at 50 mV, below which the lower self-cascode
       device, MF and the switches sit, so gds came out 39 % high.
     - VDS from 0 to 0.2 V in 10 mV steps. The invariant runs at each
       device's own VDS and VSB.
     - ``make check-invariant`` runs M1, the lower self-cascode device, at
       its operating VDS of 105 mV and MF at VDS 0.1 V and VSB 0.4 V, at
       six corners and temperatures. The worst error in the ``make`` run of
       this revision was 1.6 %, in the gds of M1 at ss, -20 C.
   * - R5
     - medium
     - A clocked register cannot load a trim code at an operating point.
     - Each bisection step is a short transient that shifts the code in and
       ramps VTH, with the measure in may_fail.
     - Open: the tune bench, with the pixel top and the trim register.
   * - R6
     - medium
     - About 300 transients and 240 tune samples fit the 60 minutes of CI
       only at a suitable time step.
     - Time each kind of run on an extracted netlist and budget count times
       time.
     - Partly: doc/budget.rst times one charge transient and one 1 us
       transient on the extracted csa. Open: one tune sample, one tot point
       and the whole CI run, with the pixel top.
   * - R7
     - medium
     - A 1 Hz leakage pole needs about 9 pF at tt, and RL spreads over three
       decades across corners.
     - Loop unity-gain frequency at most 1 kHz at ff, 27 C, CL at most
       0.5 pF, several long RL devices in series.
     - ``make loop`` on the schematic (leakage loop datasheet, sections 4
       and 8): RL is two NMOS of 0.5/10 um, CL 0.49 pF, and the unity-gain
       frequency is at most 639 Hz, at ff, 27 C and 10 nA, with at least
       69.1 degrees of margin at every corner. Open: the leak bench on the
       pixel top.
   * - R8
     - high
     - The upper self-cascode device's Cgd lies from IN to OUT beside Cf and
       A0 is modest, so a drawn 8 fF gave 10.4 to 14.7 mV/ke-.
     - Effective feedback capacitance 5.5 to 6 fF, so the drawn cap_cmim is
       3 to 4 fF, and A0 at least 100 at ss, -20 C. As built, the extracted
       loading took more gain than planned, so CF is the kit's smallest MIM
       (2.17 fF). On the resized csa the effective Cf is about 4.5 fF and A0
       is 101.2 at ss, -20 C (charge-sensitive amplifier datasheet, sections
       4 and 6).
     - benches/behavioural/csa_behavioural.sp with the worst-corner A0 and
       Cgd. Row charge_gain on the extracted csa at every corner and
       temperature with BWLIM 0 and 1, 20.89 to 23.97 mV/ke- in
       ``signoff run signoff/pixel.toml`` on commit 9b7a68d.
       tests/charge.test compares the gain with the hand calculation of the
       CSA datasheet, within 25 % at 4 nA of IF and within 10 % at
       0.4 nA.
   * - R9
     - medium
     - The VSB grid stopped at 0.4 V below MF and the PMOS pair, and a mirror
       with unequal finger widths errs by up to 1.6 times.
     - VSB to 0.6 V. Mirror devices are sized as one group with equal
       finger widths. The lower self-cascode device is requested by VDS and
       ID.
     - ``make check-invariant`` runs MF at VSB 0.4 V and the trial
       PAIR_VSB, a PMOS at VSB 0.45 V, within 0.6 %. tests/sizer.test
       checks that a mirror group gets equal finger widths. MFP in the
       column bias repeats MF's request, since a group cannot span two
       design files, and tests/benches.test holds it to MF's model, W, L,
       fingers and count. Open: the tot bench at every corner, with the
       pixel top.
   * - R10
     - low
     - Layout scripts in Python cannot read sizes written as Tcl, and sizes
       derived twice drift into LVS property errors.
     - The sizer writes one plain table a cell, read by the template filler
       and the layout scripts alike.
     - LVS of csa in signoff, sizes within 1 %, with build/sizes/csa.csv
       read by the template filler and the layout script. Open for the other
       cells, with their layouts.
   * - S1
     - high
     - The tune bench refers each sample's trip to its own baseline, so the
       baseline spread never reaches untuned_e or tuned_e and the DAC full
       scale drawn from it comes out short.
     - One fixed VTH for all samples of a corner and temperature. The
       threshold is VTH minus the trip voltage over the sample's own gain,
       and every sample is trimmed toward the same 800 e-.
     - Hand check in section 2. Open: the tune bench and make study-idac,
       with the pixel top.
   * - S2
     - high
     - With every RL gate tied on the CL side, the OTA output falling during
       a large hit makes the chain a string of forward diodes that drains
       CL, so ML sources more current and the next hit's ToT is short.
     - Tie every RL gate to its OTA-side terminal.
     - benches/study/rl_chain.sp at ff, 27 C on the bare chain (section 3).
       Each RL gate of the leakage loop is tied towards the OTA, and the
       two-hit transient of ``make loop`` at ff, 27 C and 10 nA gives a
       second ToT 0.08 % under the first, with baselines of 0.33654 and
       0.33651 V (leakage loop datasheet, section 5). Open: a sign-off
       bench that holds it, with the pixel top.

The open items stand in signoff/pending. S1 and S2 hold there as the rows
plan:case:tune_baseline and plan:case:rl_gate_tie.

2 Case S1, baseline in the tune bench
=====================================

The plan, section 5.2, turns each sample's trip voltage into electrons with
the sample's own gain and baseline. The ramp runs with the CSA at rest, so
the trip voltage is the baseline plus the offset and the baseline cancels. On
the chip every pixel sees the one global VTH, and a baseline shift moves its
threshold. The case's example, worked by hand, gives the table below for a
gain of 20 mV/ke-, no comparator offset, code 15 and a chip VTH of 420 mV.

.. list-table::
   :header-rows: 1

   * - Pixel
     - Baseline
     - Trip at code 15
     - Bench reading
     - Threshold on the chip
   * - A
     - 400 mV
     - 400 mV
     - 0 e-
     - 1000 e-
   * - B
     - 405 mV
     - 405 mV
     - 0 e-
     - 750 e-

The 250 e- between the two pixels is missing from untuned_e and tuned_e. The
input device, which the plan, section 4.4, counts among the sources of the
untuned spread, drops out of the measurement, and the full scale taken from
the measured spread comes out short by the baseline spread. The same holds
when the leakage loop holds the baseline, since the offset of its OTA then
moves it. With the fix, VTH minus the trip voltage over the gain gives
1000 e- and 750 e-, and trimming both toward 800 e- removes the difference.
The fixed VTH is the one that puts the mismatch-free sample of that corner
and temperature at 800 e-.

The case held for the plan. Its size on the chip waits for the Monte Carlo
runs of the tune bench.

3 Case S2, gate tie of the RL chain
===================================

benches/study/rl_chain.sp holds two chains of four sg13_lv_nmos of
0.15/10 um at ff, 27 C, each into a 0.5 pF cap_cmim (18.2 um square) as CL.
One chain ties each gate to the terminal on the CL side, the other to the
terminal on the OTA side. An ideal source stands for the OTA output and steps
down by 0.8 V for 400 ns. The same deck puts the ML gate at 10 nA at 0.91 to
0.98 V for three trial ML sizes, so OTA rest levels of 0.8 V and 1.0 V
bracket it. The table below sets the case's estimate beside the run.

.. list-table::
   :header-rows: 1
   :widths: 34 18 27 21

   * - Quantity
     - Case
     - Gate on the CL side
     - Gate on the OTA side
   * - One device at 0.2 V, source at 0.6 V
     - 6 nA
     - 8.7 nA
     - 0.020 nA
   * - One device at 0.2 V, source at 0 V
     -
     - 30.5 nA
     - 0.24 nA
   * - Chain current at the end of the step, rest 0.8 V
     -
     - 17.0 nA, 0.16 to 0.23 V a device
     - 0.0003 nA
   * - CL charge lost during the step, rest 0.8 and 1.0 V
     - 2.4 fC (5 mV)
     - 6.4 and 4.1 fC (12.9 and 8.2 mV)
     - below 0.0001 fC
   * - Deepest CL drop, rest 0.8 and 1.0 V
     - 5 mV
     - 17.2 and 12.4 mV, 36 us after the step
     - 0.04 and 0.02 mV at 50 us
   * - CL drop 1 ms after the step, rest 0.8 and 1.0 V
     - none, recovered in about 150 us
     - 14.7 and 11.4 mV
     -
   * - CL drop 10 ms after the step, rest 0.8 and 1.0 V
     -
     - 3.1 and 5.2 mV
     -

CL keeps falling after the OTA output returns, because it refills the inner
nodes of the chain through the last device, which is still forward biased.
With the OTA output at rest the chain then recovers over milliseconds. When
the loop raises the OTA output to correct the error, the CL-side chain is in
its blocked direction and passes about 0.02 nA through a device whose source
sits at 0.6 V, so refilling 8.6 fC takes several hundred microseconds. With
the case's ML slope of 0.3 nA per mV, the 12 to 17 mV drop gives ML 3.7 to
5.2 nA more, which adds to the 4 nA discharge. A hit 50 us later would then
see 8 to 9 nA and a ToT of about half. This last figure rests on the case's
ML model and waits for the two-hit bench.

With the gates on the OTA side the chain holds CL within 0.04 mV. A rising
OTA output now meets the chain in its forward direction, so a CSA output
that dips below its reference would move CL quickly the other way. The
two-hit bench reads the baseline after each hit for that reason.

The same deck settles the two RL values of the design review, R7. One device
at 10 mV is 0.137 GOhm with its source at 0 V and 1.65 GOhm with its source
at 0.6 V, so the finding's 1.6 GOhm and the re-run's 0.14 GOhm describe the
same device at two source levels.

The case held for the plan and is worse than its estimate. CL loses 1.7 to
2.7 times the case's charge during the step and 2.5 to 3.5 times at its
deepest, and recovers over hundreds of microseconds at best. The OTA-side tie
blocks it.

4 Findings on the built CSA
===========================

The first review of the built CSA ran the extracted cell at the corner
crossings, under mismatch, through .noise and with bad inputs to the
project's readers. Its findings M1 to M8 are listed below with the part
that covers each. "Part 2" is the sizing of the CSA and its leakage loop by
requests, "part 3" the pre-comparator, trim DAC and pixel top, and "part 4"
the ToT, walk and noise benches.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 29 29

   * - No.
     - Severity
     - Failing case
     - Direction
     - Covered by
   * - M1
     - high
     - The baseline spreads 5.3 to 6.0 mV rms from the CSA alone, with an
       input device of 0.7 um x 0.5 um.
     - A larger input device, sized for matching and 1/f noise as well as
       gm.
     - Part 2: M1 is 1.0/0.75 um. Over the 40 fixed seeds the baseline
       spreads 3.54 mV rms at tt, 27 C with the column bias and the loop in
       (``make tot-spread``, ToT spread datasheet), and a larger device
       costs more charge gain than the aim allows (charge-sensitive
       amplifier datasheet, section 4.1).
   * - M2
     - high
     - IF follows MF's VGS, VF less IN, and IN follows the input device's
       threshold, so the ToT slope spreads with it.
     - Report the ToT slope spread, reduce the input device's mismatch and
       weigh a discharge that does not follow it.
     - ``make tot-spread``: the ToT at 15000 e- spreads 22.1 % rms, the
       input device 12.2 % and the column replica 11.8 % of it, against at
       most 10 %. IN is MF's source, so each mV moves IF by 1/UT. The row
       plan:target:tot_spread of signoff/pending keeps it, with a discharge
       that does not follow IN as the way left.
   * - M3
     - medium
     - A 15000 e- signal comes 29 mV under the load's knee at ss, -20 C,
       not the 60 mV scaled from the 2000 e- gain.
     - More room above the output at 15000 e-, shown at the crossings.
     - The headroom bench, benches/headroom.sp, as the project's row
       csa_headroom at every corner, temperature and BWLIM setting, and in
       make crossings. On the resized csa (commit 9b7a68d) it measures
       137.3 mV at ss, -20 C and 109 mV at ss, -20 C with bcs passives
       (doc/crossings.rst).
   * - M4
     - medium
     - More than half of the effective feedback is parasitic, so the drawn
       CF doubled was expected to survive the charge_gain row.
     - Keep that fault as written and weigh a narrower upper device.
     - The fault drawn_cf_doubled of signoff/pixel.toml, beside
       effective_cf_doubled. On the resized csa it gives 15.68 to 18.06
       mV/ke- and survives at all 12 points, a listed miss in
       signoff/pending. M2 is narrowed to 3.04 um in one finger, and the
       MIM carries about half of the effective feedback
       (charge-sensitive amplifier datasheet, sections 4.1, 6 and 11).
   * - M5
     - high
     - With BWLIM low the C_BW node floats, the operating point needs the
       transient fallback and breaks KCL at ss, -20 C.
     - Hold the node at a defined voltage while the switch is open.
     - Fixed: MH holds the plate at VSS. The charge bench converges by
       gmin stepping at all 12 points, and signoff's note is gone. The step
       on OUT is measured by make bwlim-step (doc/csa.rst section 10).
   * - M6
     - high
     - MF sits at VDS near zero, so a standing current at IN moves the ToT
       by +31 % and -19 % for plus and minus 1 nA.
     - The OTA compares OUT with IN, with an input offset of at most 1 mV
       rms.
     - ``make loop``: the OTA compares OUT, through a low pass of at least
       59.7 us, with IN. OUT - IN reaches -4.0 mV at 0 nA and +4.7 mV at
       10 nA, against 1 mV, and stands in signoff/pending as
       plan:target:loop_out_in (leakage loop datasheet, section 8).
   * - M7
     - medium
     - 0.5 fC injected onto OUT gives 20 mV for 1.2 ns, above the 17.6 mV
       between the baseline and an 800 e- threshold.
     - Measure the pre-comparator's injection at every corner, and add
       hysteresis to the comparator if needed.
     - Open: part 3, the pre-comparator's injection, and the kickback
       bench.
   * - M8
     - medium
     - The CSA alone gives 74 to 94 e- of ENC, and the loop and 10 nA of
       leakage would take the worst case to 100 to 117 e-.
     - The noise bench uses the channel's own shaping, and the load is
       sized for lower noise.
     - Open: part 4, the noise bench. The load went to gm/ID 9 for the
       headroom of R12, which raises its thermal noise, and no noise run of
       the resized csa is kept yet.

5 Findings on the revised plan
==============================

The review of the revised plan gave R11 to R13. Their covering runs are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 29 29

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - high
     - The OTA's pair couples OUT into IN through its common source and cut
       a model's gain from 21.9 to 7.3 mV/ke-.
     - Hold OUT's side of the OTA still with a low-pass of at least 50 us
       and at most about 100 MOhm, and count the IN-side capacitance.
     - ``make behavioural-loop`` (doc/behavioural_loop.rst): the
       3.1 um x 3.1 um pair on OUT cuts the deck's gain by 54 to 57 %, and
       behind a 50 us low pass by 7.0 to 8.3 %. In the transistor loop MR
       and CLP give at least 59.7 us with at most 64 uV of drop, and
       ``make loop`` measures the gain lost to the loop at 6.7 to 8.0 % and
       25 to 26 fF added at IN (leakage loop datasheet). Open: the charge,
       tot and noise benches on the pixel with the loop.
   * - R12
     - high
     - With OUT held at IN the gain aim and the 100 mV headroom rule cannot
       both hold.
     - At least 120 mV more room, from a lower input VGS or a higher knee.
     - The row csa_headroom (M3), met at every corner: the load at gm/ID 9
       raises the knee to about 0.99 V and the larger input device lowers
       the baseline to 0.453 V at ss, -20 C, 134 mV more room than the
       first CSA had (charge-sensitive amplifier datasheet, sections 4
       and 5).
   * - R13
     - medium
     - A 1 kHz loop needs about 31 RL devices, but a hit's effect on the
       loop is mild.
     - Accept the loop by a two-hit transient, second ToT within 2 %.
     - The two-hit transient of ``make loop`` at ff, 27 C and 10 nA, second
       ToT 0.08 % under the first (S2).

6 Findings on the built CSA, column bias and loop
=================================================

A review of the built CSA, column bias and leakage loop ran their schematic
netlists at the corners and the extracted csa through .noise, and gave R14
to R18. Their covering runs are below. The figures are from the runs that
each datasheet names.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 29 29

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14
     - high
     - MB's gate on IN couples the noise of TAIL into IN, 147 e- with the
       loop against 124 e- without it at tt, 27 C, and the loop costs 7 %
       of the charge gain.
     - MB's gate on INF, fed from IN through MRI, a copy of MR on VR_LEAK.
     - ``make loop``, its noise run with and without the loop at tt and ff,
       27 C, both BWLIM settings (leakage loop datasheet). The loop's share
       of the ENC is at most 0.92 % against 5 %, and the gain it costs at
       most 1.96 %. Open: the noise bench on the pixel.
   * - R15
     - high
     - The noise bench to 1 GHz on one pixel counts the long devices'
       induced gate noise and the column bias's undecoupled lines, about
       30 e- of a 150 e- row, and its operating point falls back to a
       transient start at ss, -20 C.
     - Check the long devices once against the non-quasi-static PSP,
       decouple VBP_CSA and VF in the column, start from a settled point.
     - The column decouples both lines, with poles of 12.7 to 46.4 kHz and
       48.5 to 68.1 kHz (column bias datasheet, section 6). ``make noise``
       on the extracted csa gives the column 0.2 % of the noise power behind
       a 30 ns pole, against 11.9 % with the undecoupled column (CSA noise
       design aid). Open: plan:case:noise_nqs, plan:case:noise_settled and
       plan:case:noise_column_share, for the noise bench.
   * - R16
     - medium-high
     - The gain-limit diode holds the DC loop gain at 3.3 to 60, so OUT - IN
       reaches -4.0 and +4.7 mV and MF carries up to 0.6 nA at rest.
     - A DC loop gain of at least 65, OUT - IN within 1 mV from 0 to 10 nA,
       margin and the two-hit run as before.
     - ``make loop`` at six corners and the two-hit run at ff, 27 C and ss,
       -20 C (leakage loop datasheet, sections 4 and 5, and the 28 attempts
       of section 10). MG and MGD clamp the OTA's gain at 5.5 to 6.7, four
       RL devices with a lead capacitor across them set the dominant pole,
       and the DC loop gain is 75.6 to 387, OUT - IN -0.93 to +0.38 mV,
       820 Hz at ff, 27 C with at least 67.9 degrees, the second hit within
       0.18 %. plan:target:loop_out_in stays open, since copies of the loop
       gave 58.8 to 75.6 at ss, -20 C and 10 nA. Open: the leak bench on
       the pixel.
   * - R17
     - medium
     - At power-up with 10 nA, GL falls only through RL's leakage, and OUT
       stays near 1.09 V for about 9 s at ss, -20 C.
     - A reset device joining DRIVE and GL while the new pin LEAK_RST is
       high.
     - MX on LEAK_RST. The power-up run of ``make loop`` at ss, -20 C and
       10 nA, with LEAK_RST high for 1 ms, brings OUT within 2.67 mV of its
       settled baseline by 10 ms, against 5 mV. Without MX, OUT stands at
       1.09 V at 10 ms (leakage loop datasheet).
   * - R18
     - medium
     - The ToT at 15000 e- spreads 22.1 % rms against the 10 % aim, the
       input device and the column replica giving about 12 % each.
     - The column's replica and IF mirror as 16 copies, the input device
       near 2 um2 with M2 widened for A0, MF's area doubled.
     - ``make tot-spread`` with the split by part (ToT spread datasheet,
       fourth attempt): 10.79 % whole, the input device 7.90 % and the
       column 1.80 %, run with the loop of commit bce82c2.
       plan:target:tot_spread stays open with that figure.
