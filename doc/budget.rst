.. ----------------------------------------------------------------------------
.. budget.rst    Simulation time budget of sign-off
.. ----------------------------------------------------------------------------

===============
Run-time budget
===============

1 Measured runs
===============

``make budget`` extracts ``csa`` with ``signoff extract`` (Magic, R/C) and
times two single-thread ngspice runs on that netlist at tt, 27 C with BWLIM
set. The runs of this section were made on the hand-sized csa of commit
8d4537f. The charge run is ``benches/charge.sp`` as signoff runs it (200 ns at a
0.1 ns step). The ToT run is the same deck at 15000 e- over 1 us at a 0.5 ns
step, the step planned for the tot bench. Three repeats on an 8-core machine
with nothing else running gave the times below.

==========  =====================  ===============  ==============
Run         Simulated              Wall time (s)    Output swing
==========  =====================  ===============  ==============
charge      200 ns, 0.1 ns step    0.78 to 0.79     39.4 mV
tot point   1 us, 0.5 ns step      0.79 to 0.81     344 mV
==========  =====================  ===============  ==============

Both runs hold the extracted CSA twice, as the channel and as the replica
of the charge bench, each with 45.6 fF of wiring capacitance and 81 wiring
resistors, plus the bench's two bias transistors. The whole signoff run of
that commit (DRC, LVS, extraction, 12 charge and 12 headroom runs, and the
two Cf faults' 24 charge runs) took 21 s of wall time in a fresh
clone (``time make``).

2 Planned runs
==============

The table below counts the transistor-level runs that the plan's benches
will make in one signoff run. Times for the CSA alone are the measured ones
of section 1. The pixel top is not drawn yet, so its times are an estimate
that scales the CSA's by the device count, about 41 against 12, which is
3.4 times. That scaling is an assumption and no run.

=========  ==============================  ======  =======  ==========
Bench      Sweep                           Runs    CSA (s)  Pixel (s)
=========  ==============================  ======  =======  ==========
supply     3 corners, 2 temperatures       6       1        3
charge     the same, 2 BWLIM               12      8        27
noise      the same, 2 BWLIM               12      12       41
walk       the same, 2 BWLIM, 2 charges    24      24       82
tot        the same, 2 BWLIM, 7 charges    84      84       286
leak       3 corners, 2 temps, 2 currents  12      4        14
tune       240 samples, 6 steps            1440    1440     4900
=========  ==============================  ======  =======  ==========

The faults rerun their rows. The Cf fault reruns charge (12 runs), the
mirror fault reruns tot (84 runs) and the DAC fault reruns tune (1440 runs).
With the estimate above the tune bench and its fault take about 9800 s of
single-thread time, 20 minutes on 8 cores and 82 minutes on 2. That is
more than the 40 minutes the plan gives signoff on a 2-core machine, and
each tune sample would take about 20 s against the plan's 5 s.

3 Tables and the sizer
======================

The gm/ID tables are built from source in every CI run, before the tests
and the sign-off. The figures below come from the runs named in the table.

==============================  ==========  ==========================================
Run                             Wall time   Source
==============================  ==========  ==========================================
``make tables``, 12 tables      about 70 s  ``.ci/run`` on a clean clone of commit
                                            11a4a50, 8 cores, from the first work
                                            folder to the last table
``make bench-sizer``, 2 jobs    388.5 s     doc/sizer.rst, commit 2c8ee66, 8 cores
``make check-invariant``        9.5 s       48 device points, working checkout of
                                            commit 11a4a50
Whole ``.ci/run``               206 s       Clean clone of commit 11a4a50 with an
                                            empty HOME, 8 cores
==============================  ==========  ==========================================

The sign-off grew with the column bias, the leakage loop and the row
charge_gain_mismatch, whose 40 samples at 12 points are 480 charge runs.
The figures below are from the runs named in the table.

==============================  ==========  ==========================================
Run                             Wall time   Source
==============================  ==========  ==========================================
``signoff run``, whole          139.7 s     Working checkout of commit 9b7a68d,
                                            8 cores, ``time``
spec group in CI                67 s        signoff's own count in ``.ci/run`` on a
                                            clean clone of commit 092b5ec
faults group in CI              60 s        the same run
Whole ``.ci/run``               451 s       the same run, empty HOME, 8 cores
``make loop``                   57 s        Working checkout of commit c835ceb
==============================  ==========  ==========================================

The test suite now also runs the loop, column, spread and behavioural
runners. The time of each test file was not taken, so the share of the
tests in the whole CI run is not known.

On 2 cores the tables took 168.3 s in the ``make bench-sizer`` run of
commit becfbd5 (doc/sizer.rst section 6), inside the 10 minutes that the
plan allows them. The tables are 953.2 MB under build/tables, and signoff
copies the build for each fault.

4 Open points
=============

The tune sample and the tot point have not been timed on an extracted pixel
top, which does not exist yet. The row ``plan:part:budget_pixel`` of
signoff/pending keeps this open. The tune bench will need a shorter
transient per bisection step, a coarser step where the threshold allows, or
fewer steps per sample to meet 5 s a sample.
