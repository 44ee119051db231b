.. ----------------------------------------------------------------------------
.. noise.rst    CSA noise design aid datasheet
.. ----------------------------------------------------------------------------

====================
CSA noise design aid
====================

1 Function
==========

The design aid ``benches/noise`` measures the equivalent noise charge
(ENC) of the extracted csa with the column bias at transistor level and
50 fF at IN. It is not the sign-off noise bench of the plan (section 5.1),
which reads the pre-comparator's differential output on the pixel top, so
the rows pixel:spec:enc and plan:spec:enc_stretch stay pending. It gives
the csa's own noise against the limits of the specification, 150 e- and the
stretch of 100 e-, the split of that noise by device, and the share of the
column bias that the design review (R15) asks for.

Each point is one ngspice run of ``benches/noise/noise.sp`` on one thread.
The run finds the operating point, runs ``.noise`` at OUT and at the output
of a 30 ns single pole from 1 kHz to 1 GHz, 20 points a decade, and then a
200 ns transient with 2000 e- at IN. The ENC is the integrated rms noise at
a node divided by the charge gain that the transient of the same run
measures at that node, the peak less the baseline over 2000 e-. The
unfiltered figure uses the gain at OUT and the shaped figure the gain
behind the pole. No AC gain enters either figure.

2 Bench
=======

The deck holds the parts below. The column's supplies and reference
currents are not written in it. The runner takes the sections Supplies and
Bias of ``benches/column/column.sp`` as they stand, so that the column
deck stays the one place for the column's currents, and refuses a column
deck whose column bias does not drive VF and VBP_CSA from its first two
ports.

==============  ==================================================  ================================
Part            Circuit                                             Source
==============  ==================================================  ================================
csa             Extracted R/C netlist, ``signoff extract``          build/extracted/csa.spice
Column bias     Schematic netlist at transistor level               build/netlists/column_bias.spice
Supplies, bias  Sections Supplies and Bias of the column deck       benches/column/column.sp
Detector        50 fF from IN to VSS                                noise.sp
Charge          320.4 nA for 1 ns at 20 ns, 2000 e-                 noise.sp
BWLIM           {bwlim} times 1.2 V                                 noise.sp
Shaper          Ideal buffer, 30 kOhm with noisy=0, 1 pF            noise.sp
==============  ==================================================  ================================

The shaper is a bench part only. Its resistor is noiseless, so the shaped
noise holds the circuit's sources alone.

A second deck, ``benches/noise/lines.sp``, runs ``.noise`` at VBP_CSA and
at VF from 10 Hz to 1 GHz at tt, 27 C and writes both spectra with every
source. The noise pole of a line is the frequency where its density falls
3 dB below its value at 10 Hz. The flicker sources are taken out of the
density first, in quadrature, since with them the value at 10 Hz sits on
the 1/f slope and falls 3 dB within the first octave.

The runner ``benches/noise/run.tcl`` fails on each of the cases below.

- A csa netlist, column netlist or column deck that is missing or garbled.
- An extracted device that matches no schematic device, or two, or
  extracted parts whose width or area misses the schematic's by more than
  1 %.
- An operating point that fell back to ngspice's transient start.
- A totals file without onoise_total, which is a noise analysis that did
  not run, a figure that is no number, or device totals whose sum in
  quadrature misses onoise_total by more than 1 %.
- A missing figure of the transient, or a spectrum that is not 161 points
  long or never falls 3 dB.

``make noise`` extracts the csa and runs all twelve points. Its command is
``tclsh benches/noise/run.tcl build/extracted/csa.spice build/netlists
benches/column/column.sp build/noise/run``. The runner writes report.txt,
range.txt, split.txt, share.txt and poles.txt into its folder and keeps
each run's deck, log and totals under it.

3 ENC at the corners
====================

The figures below are from ``make noise`` on the uncommitted tree on
d12ef16, resized csa. Its csa has M1 1.0/2.0 um, M2 4.13/1 um and MF
2.41/8 um (the csa datasheet, section 4), and its column bias draws 16
copies with VBP_CSA and VF decoupled. Every operating point converged
without a transient start.

======  ========  =====  ========  ========  =======  =======  =======  =======  =======
Corner  Temp (C)  BWLIM  Gain OUT  Gain      Rms OUT  Rms      ENC OUT  ENC      Column
                         (mV/ke-)  shaped    (uV)     shaped   (e-)     shaped   shaped
                                   (mV/ke-)           (uV)              (e-)     (e-)
======  ========  =====  ========  ========  =======  =======  =======  =======  =======
tt      27        0      19.99     15.38     2546.0   1316.8   127.3    85.6     4.2
tt      27        1      18.05     14.79     2033.4   1252.5   112.6    84.7     4.2
tt      -20       0      20.78     15.63     2349.6   1157.6   113.1    74.0     3.6
tt      -20       1      18.78     15.07     1880.5   1109.4   100.1    73.6     3.6
ss      27        0      19.87     15.41     2503.9   1309.6   126.0    85.0     3.8
ss      27        1      17.89     14.79     1994.6   1241.7   111.5    83.9     3.7
ss      -20       0      20.65     15.68     2312.3   1153.8   112.0    73.6     3.2
ss      -20       1      18.59     15.08     1848.9   1102.1   99.4     73.1     3.2
ff      27        0      20.13     15.35     2590.8   1324.4   128.7    86.3     4.7
ff      27        1      18.22     14.79     2082.4   1263.3   114.3    85.4     4.7
ff      -20       0      20.93     15.60     2389.5   1162.1   114.2    74.5     4.0
ff      -20       1      18.96     15.06     1924.1   1116.7   101.5    74.1     4.0
======  ========  =====  ========  ========  =======  =======  =======  =======  =======

The ENC at OUT runs from 99.4 e- (ss, -20 C, BWLIM set) to 128.7 e- (ff,
27 C, BWLIM low), and behind the 30 ns pole from 73.1 e- (ss, -20 C, BWLIM
set) to 86.3 e- (ff, 27 C, BWLIM low). Every point lies under the 150 e-
of the specification with the csa alone, the greatest 21.3 e- under it.
Behind the pole every point also lies under the stretch of 100 e-, the
greatest 13.7 e- under it. At OUT every point but one exceeds the stretch, 11 of 12 from
100.1 e- (tt, -20 C, BWLIM set) to 128.7 e-. Only ss, -20 C with BWLIM
set lies under it, at 99.4 e-.

The column figure is the ENC that the column's devices alone give behind
the pole (section 5). The corner moves the ENC by up to 2.5 %. At 27 C it
is 12 to 13 % above that at -20 C at OUT and 15 to 16 % above it behind
the pole. BWLIM set takes 11 to 12 % off the unfiltered ENC, since C_BW
narrows the output's band, and at most 1.3 % off the shaped one. The gain
at OUT agrees at every point with the charge bench of the csa datasheet
(section 3), to the 0.1 mV/ke- of that table.

3.1 Against the design review and the earlier csa
-------------------------------------------------

The design review measured the extracted csa of commit 4da9c70 with the
column of its time (the design review, section 8). The requests of
``design/csa.tcl`` are the same at 4da9c70 and at bce82c2. The table below
sets the review's figures beside three runs of this runner, each over the
twelve points of section 3. Run bce82c2 is the runner on the netlists of
commit bce82c2 with that commit's column deck. Run d12ef16 is ``make
noise`` on commit d12ef16 with the runner of the uncommitted tree, the csa
of bce82c2 with the 16-copy column. Run resized is that of section 3.
The column power is the column's part of the shaped noise power at tt,
27 C with BWLIM low, for the review that of its bias mirror.

=======  ========  =============  =============  ============  =============  ==========
Run      csa       Column bias    ENC OUT (e-)   ENC shaped    Column shaped  Column
                                                 (e-)          (e-)           power (%)
=======  ========  =============  =============  ============  =============  ==========
Review   4da9c70   Of 4da9c70     82 to 107      61 to 72      Not given      12
bce82c2  bce82c2   One copy each  83.0 to 108.3  62.3 to 72.8  22.8 to 27.1   13.7
d12ef16  bce82c2   16 copies,     79.9 to 105.9  57.5 to 67.7  2.1 to 3.1     0.2
                   decoupled
resized  Resized   16 copies,     99.4 to 128.7  73.1 to 86.3  3.2 to 4.7     0.2
                   decoupled
=======  ========  =============  =============  ============  =============  ==========

On the csa of bce82c2 the runner comes within 1.5 e- of the review at each
end. Its split behind the pole at tt, 27 C, MF 37.6 %, MP 29.1 %, M1
16.7 %, the column's load gate MPB 11.9 % and M2 2.8 %, lies within a
point of the review's. On that column VBP_CSA was MPB's 1/gm, about
44 kOhm, with its noise pole at 4.93 MHz near the shaper's 5.3 MHz, so
MPB's noise passed. The 16-copy column with both lines decoupled took the
column's share down to 2.1 to 3.1 e- and the shaped ENC down by 4.5 to
5.4 e-. It also raised the shaped gain by 10 to 12 %, from 16.00 to
17.67 mV/ke- at tt, 27 C with BWLIM low, since CVF holds VF still while
OUT rises, and the ENC of the csa's own devices stayed at 67.0 e- against
67.1 e- before.

The resize raises the ENC at every point, by 19.1 to 23.3 e- at OUT and by
15.5 to 18.6 e- behind the pole. The larger input device adds gate
capacitance at IN. The hand constants of ``tests/hand.tcl`` count 18.2 fF
for M1 of 2 um2, its cgg in ``build/sizes/csa.op.csv``, where those of
commit bce82c2 counted 6.7 fF for the 0.75 um2 device. With the wider M2
and MF their input grows from 73.7 to 91.7 fF, the 50 fF detector
included, and the extracted IN load grows from 6.1 to 7.3 fF. At tt,
27 C with BWLIM low the series devices M1, M2 and MP now give 71.9 e-
behind the pole against 52.0 e-, and MF 46.3 e- against 42.2 e-, so the
load MP leads there with 47.8 % of the power where MF led with 39.6 %.
The hand estimate of section 6 gives only part of that rise, its series
part going from 54.6 to 61.5 e-. The gain falls as well, since the
effective Cf rises from 4.46 to 5.17 fF, mainly through M2's wider overlap
(the csa datasheet, section 6). At tt, 27 C with BWLIM low it falls from
24.44 to 19.99 mV/ke- at OUT and from 17.67 to 15.38 mV/ke- behind the
pole. The rms noise at OUT stays within 1.3 % of its value before, so the
ENC there rises by 21 to 25 % as the gain falls by 18 to 20 %. Behind the
pole the noise rises by 7 to 12 % and the gain falls by 12 to 16 %.

4 Split by device
=================

The split below is at tt, 27 C, from the run of section 3. Each device's
noise is ngspice's integrated output noise of that element, and the
extracted devices are named by their schematic partner, the two fingers of
MP as one MP. Shares are of the noise power, so they add up to 100 %.
Wiring is the sum of the extraction's resistors, and devices under 0.1 %
in every column are left out.

=======  ========  ============  ============  ============  ============
Owner    Device    OUT, BWLIM 0  Shaped,       OUT, BWLIM 1  Shaped,
                   (%)           BWLIM 0 (%)   (%)           BWLIM 1 (%)
=======  ========  ============  ============  ============  ============
csa      MP        60.2          47.8          55.6          44.8
csa      MF        15.0          29.2          19.9          33.4
csa      M1        21.7          20.8          21.4          19.7
csa      M2        2.5           1.8           2.3           1.7
column   MPR       0.3           0.2           0.2           0.1
csa      wiring    0.2           0.1           0.2           0.1
column   RBP       0.0           0.1           0.0           0.1
csa      MSN       0.0           0.0           0.3           0.0
=======  ========  ============  ============  ============  ============

Behind the pole the load MP, MF and the lower input device M1 make 98 % of
the noise, and M2 most of the rest. The load leads at OUT with 60 %, since
its noise reaches the output at the stage's full bandwidth, and behind the
pole with 45 to 48 %.

PSP's induced gate noise, the sources named igig, makes 24.9 % of the
power at OUT and 11.8 % behind the pole at tt, 27 C with BWLIM low (20.1
and 10.9 % with BWLIM set). By the element totals in out_totals.txt and
shaped_totals.txt of those two points, the load MP, 5 um long, gives 76 to
78 % of it at either setting. MF, 8 um long, gives 14 to 16 %
at OUT and 7 % behind the pole, and M1, 2 um long, 6 to 7 % at OUT and 11
to 12 % behind the pole. Whether that part is real for devices whose fT
lies in the MHz range is the check against the kit's non-quasi-static PSP
that the design review (R15) asks for, which this aid does not make
(section 8).

5 Column bias share
===================

The column's share is the noise behind the pole of the column bias's
devices, summed in quadrature. The VBP_CSA line holds the load gate MPB
and its filter RBP and CBP. The VF line holds the IF mirror, MFP, CVF and
the replica, whose REP carries MFP's source. The table gives the share of
the run of section 3, at tt, 27 C, each as an rms, as the ENC it would
give alone, and as a part of the shaped noise power.

=========  ========  =============  ==========  ===========
Line       BWLIM     Rms (uV)       ENC (e-)    Power (%)
=========  ========  =============  ==========  ===========
Whole      0         65.0           4.2         0.2
VBP_CSA    0         39.8           2.6         0.1
VF         0         51.5           3.3         0.2
Whole      1         62.0           4.2         0.2
VBP_CSA    1         40.2           2.7         0.1
VF         1         47.1           3.2         0.1
=========  ========  =============  ==========  ===========

The noise on each line, from ``lines.sp`` in the same run, is below,
beside the poles that the column deck finds from each line's impedance
(the column bias datasheet, section 6). ``tclsh benches/column/run.tcl
build/netlists tt 27 FOLDER`` gives the same 27.1 and 52.7 kHz on the
netlists of this run. The white density is the density without flicker at
10 Hz. Both settings of BWLIM give the same figures.

=========  ========================  ====================  ==========  ==============
Line       White density (nV/rtHz)   At 1 kHz (nV/rtHz)    Noise pole  Impedance pole
=========  ========================  ====================  ==========  ==============
VBP_CSA    141.1                     145.5                 27.9 kHz    27.1 kHz
VF         201.2                     230.3                 34.1 kHz    52.7 kHz
=========  ========================  ====================  ==========  ==============

Both noise poles lie under the 100 kHz aimed at. On VBP_CSA the two
measures agree within 3 %, and RBP makes 99 % of the line's white noise.
On VF the noise pole lies 35 % under the impedance pole. RBP makes 47 %
of VF's white noise power at low frequency, and its noise reaches REP
through MPR and the replica and so is filtered first by the 27 kHz pole of
VBP_CSA. The IF mirror and MFP make 92.8 % of VF's noise at 100 kHz and
more above it. These shares are read from the spectra that ``lines.sp``
wrote with BWLIM low.

6 Hand estimate
===============

The shaped ENC of the csa's own sources at tt, 27 C with BWLIM low is
compared below with a hand value built from the input device's gm, the
total input capacitance and the shaping. MF at the baseline is a
conductance IF/UT with the noise 4qIF, and with Cf it makes a CR of time
constant a = Cf UT/IF ahead of the pole b of 30 ns, so the shaping is a
CR-RC of two nearly equal time constants. The series noise e_n is
4kT (2/3)/gm of the input device with the load's drain noise referred
through the same gm. The signal is the small-signal CR-RC peak P of a unit
charge over Cf. Then ENC squared is 4qIF a^2 / (4(a + b)) plus e_n^2
Ctot^2 a / (4b(a + b)), over (qP)^2.

==================================================  ============
Step                                                Value
==================================================  ============
Effective Cf, the csa datasheet, section 6          5.17 fF
Ctot, 91.7 fF of detector and gates, the extracted  104.1 fF
IN load of 7.3 fF and Cf
gm of M2 and of MP, sizer operating points          51.7, 22.5 uS
Series density e_n                                  17.5 nV/rtHz
CR time constant a                                  33.5 ns
Peak P of a unit charge                             0.388
Series part                                         61.5 e-
Parallel part, MF                                   54.1 e-
Hand ENC                                            81.9 e-
Simulated, csa's own devices                        85.5 e-
Simulated, series devices M1, M2 and MP             71.9 e-
Simulated, MF                                       46.3 e-
==================================================  ============

The 91.7 fF are the input of ``tests/hand.tcl``. The extracted IN load is
the sum of the extraction's capacitors from IN to VSS, to the middle node
and to VF, 2.97, 2.64 and 1.66 fF. The hand value is 4.2 % under the
simulation. Its series part lies 14 % under the simulated one and its part
of MF 17 % above it. The hand signal, the small-signal peak of
12.02 mV/ke-, lies 22 % under the bench's shaped gain of 15.38 mV/ke-, and
the hand noise, 0.984 mV, lies 25 % under the simulated 1.317 mV. The
bench's 2000 e- drive MF past a few UT, where it drains Cf at the constant
IF, slower than the small-signal time constant, which lifts both the
signal and the noise that MF's conductance shapes.

``tests/noise.test`` makes the same comparison on the schematic csa, so
that it needs no layout, with the constants of ``tests/hand.tcl`` (Cf
4.67 fF, input 91.7 fF) and the gm of M2 and MP read from
build/sizes/csa.op.csv, and fails outside 25 %. ``tclsh tests/noise.test``
on the uncommitted tree on d12ef16 passed all 54 tests. Its run at tt,
27 C (build/tests/noise/tt_27) gave 84.5 e- simulated against 78.6 e- by
hand, 7.5 % above it.

7 Tests
=======

``tests/noise.test`` holds 54 tests. The unit tests read the cases
tests/cases/noise_* and cover the column deck (a missing bias section, the
column bias placed twice, its ports swapped, no reference current), the
device names (a load 0.57 % wide passes and 1.15 % fails, a stray, a
missing and an ambiguous device, a size that is no number), the totals
(0.89 % under the total passes and 1.10 % fails, nan, a line without its
equals sign, an element given twice, no onoise_total), the spectra (the
pole on log axes with and without flicker, a flat, garbled, cut or foreign
file), the transient start, the ENC, the report tables and the least and
greatest pick in both orders. The runner tests refuse a missing netlist
folder, an unknown corner, points without tt, 27 C and a column deck
without its bias, and then run tt, 27 C on the schematic netlists, where
the split must add up to 100 % and name M1, M2, MP and MF.

8 Notes and open points
=======================

- The figures are of the csa alone. The leakage loop and 10 nA of detector
  leakage are not in the bench, and the design review puts the leakage's
  shot noise near 50 e- in quadrature.
- The shaper is one 30 ns pole behind OUT and not the channel's own
  shaping up to the pre-comparator output, which the sign-off bench of the
  plan (section 5.1) uses.
- The long devices' induced gate noise (section 4) is taken as PSP gives
  it. The comparison with psp103_nqs, the pending case plan:case:noise_nqs,
  is not made.
- At OUT the csa alone exceeds the stretch of 100 e- at 11 of the 12
  points (section 3). Behind the 30 ns pole it holds the stretch at every
  point, and the design review's 50 e- of leakage shot noise added in
  quadrature would take the greatest shaped figure, 86.3 e-, to about
  100 e-.
