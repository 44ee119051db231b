.. ----------------------------------------------------------------------------
.. tot_spread.rst    ToT spread over mismatch and its split
.. ----------------------------------------------------------------------------

========================
ToT spread over mismatch
========================

1 ToT at 15000 e- over mismatch
===============================

The deck ``benches/study/tot_spread.sp`` joins csa, column_bias and
leakage_loop at tt, 27 C, with BWLIM low, the 50 fF detector, no detector
leakage and a 15000 e- hit (2.4033 uA for 1 ns). The ToT is the time OUT
stays above one level that every sample shares, the nominal sample's
baseline plus 16 mV (800 e- at the 20 mV/ke- aim). The nominal sample is
one ngspice run of the same deck on the kit's tt models, without mismatch.
Each part is then 40 samples of ``signoff sim`` with its fixed seeds 1 to
40, on copies of the netlists in which every kit device outside the part
carries ``mm_ok=0``. The parts are below.

==========  ==============================================================
Part        Devices that keep their mismatch
==========  ==============================================================
all         Every device of the three cells
input       csa M1, M2
discharge   csa MF, column_bias MFP
ota         leakage_loop MA, MB (pair), MD, MM, MG (load)
column      column_bias MPB, M1R, M2R, MPR, MFR, MFM
rest        csa MP, CF, MSN, MSP, CBW, MIN, MIP, MH, leakage_loop MT, MC,
            MR, CLP, MS, MQ, MK, MLD, RL, CL, ML
==========  ==============================================================

The run gave the figures below. The nominal baseline is 0.38125 V, the
level 0.39725 V and the nominal ToT 473.1 ns. Sigma is taken with n - 1,
as signoff takes it, and the baseline column is the sigma of OUT before
the hit.

==========  ==========  ==========  ==========  =============
Part        Mean ToT    Sigma       Sigma/mean  Baseline
            (ns)        (ns)        (%)         sigma (mV)
==========  ==========  ==========  ==========  =============
all         459.5       101.41      22.07       3.59
input       475.7       58.05       12.20       2.70
discharge   481.8       26.82       5.57        0.06
ota         473.7       9.46        2.00        0.56
column      457.0       53.86       11.78       0.29
rest        472.7       7.57        1.60        0.39
==========  ==========  ==========  ==========  =============

The whole spreads 22.1 %, against the aim of at most 10 %, so the aim is
missed. The five parts' variances add up to 0.67 of the whole's (18.0 %
root sum square). A device with ``mm_ok=0`` draws no random number, so a
part's samples are other draws than the whole's, and a 40-sample variance
has a standard error near 23 %. On the netlists of commit 2991d5e the whole
drawn with signoff's seeds 2 and 3 gave 21.3 and 19.7 %.

IN is MF's source, so a shift of IN moves IF by 1/UT, 3.9 % a mV, and not
by MF's gm/ID of 31.5 per V. With 2.70 mV of baseline spread the input
device alone gives 12.2 %, above the aim. The replica M1R and M2R set VF
through REP in the same way from the column, so the column part gives as
much. It is shared by every pixel of a column and spreads the ToT from
column to column. Without it the other four parts add up to 13.8 %. The
discharge part's 5.57 % lies near the hand value of 5.63 %, the thresholds
of MF and MFP (3.9 mV um / sqrt(W L) each) through MF's gm/ID. The OTA
moves OUT against IN by 0.56 mV rms and the ToT by 2.0 %.

2 Attempts
==========

The aim was tried three times. The table gives each attempt with the run
that measured it.

==================================  =========  ====================================================
Input device M1 (and replica M1R)   Whole (%)  Run
==================================  =========  ====================================================
0.69/0.5 um, the first CSA          27         The plan, section 4.2, tt, 27 C, no loop
1.0/0.75 um, this revision          22.1       ``make tot-spread`` on commit 9b7a68d
2.0/1.0 um, M2 as this revision     10.7       The same runner, parts all and input, in a scratch
                                               worktree of commit 13abd9b with the loop files of
                                               that time and M1 and M1R drawn 2.0/1.0 um, not kept
==================================  =========  ====================================================

The 2.0/1.0 um device brings the input part to 7.0 % and the baseline
spread to 1.5 mV, and the whole still lies over the aim. It costs 11 % of
the charge gain at ss, -20 C on the schematic (``make alternatives``, the
charge-sensitive amplifier datasheet, section 4.1), which on the extracted
cell would leave about 19.6 mV/ke- with BWLIM set, under the 20 mV/ke-
aim, before the loop takes its own 7 %. The gain aim and the spread aim
therefore do not hold together while IF follows IN, and signoff/pending
keeps the spread as plan:target:tot_spread.

3 Commands
==========

The report lists the md5 sums of the netlists it ran (csa 60e14e73,
column_bias 38b00ef0, leakage_loop 4417639e). The commands below made the
figures of section 1, in this order: the netlists, the nominal run with
the six parts on 4 cores into build/study/tot_spread/report.txt, and the
tests. The whole with other seeds (N) was run on the earlier netlists.

::

    make tot-spread JOBS=4
    signoff sim benches/study/tot_spread.toml tot_spread --schematic --samples 40 \
        --corner tt --at temp=27 --at nominal=0.380877 -D part=all \
        -D split=build/study/tot_spread/split --seed N --out build/study/tot_spread_seedN/all -j 4
    tclsh tests/spread.test

The runner copies the built netlists once, so that every part runs on the
same cells, and fails on a missing or garbled figure, a missing sample, a
sample at another level, or a sigma/mean that differs from signoff's own.
