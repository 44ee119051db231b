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

The run gave the figures below. The nominal baseline is 0.38088 V, the
level 0.39688 V and the nominal ToT 467.9 ns. Sigma is taken with n - 1,
as signoff takes it, and the baseline column is the sigma of OUT before
the hit.

==========  ==========  ==========  ==========  =============
Part        Mean ToT    Sigma       Sigma/mean  Baseline
            (ns)        (ns)        (%)         sigma (mV)
==========  ==========  ==========  ==========  =============
all         455.3       100.25      22.02       3.54
input       470.5       57.47       12.22       2.71
discharge   476.6       26.62       5.59        0.05
ota         469.2       12.01       2.56        0.71
column      452.0       53.41       11.82       0.28
rest        468.5       7.14        1.52        0.37
==========  ==========  ==========  ==========  =============

The whole spreads 22.0 %, against the aim of at most 10 %, so the aim is
missed. The five parts' variances add up to 0.68 of the whole's (18.1 %
root sum square). A device with ``mm_ok=0`` draws no random number, so a
part's samples are other draws than the whole's, and a 40-sample variance
has a standard error near 23 %. The whole drawn with signoff's seeds 2 and
3 gave 21.3 and 19.7 %.

IN is MF's source, so a shift of IN moves IF by 1/UT, 3.9 % a mV, and not
by MF's gm/ID of 31.5 per V. With 2.71 mV of baseline spread the input
device alone gives 12.2 %, above the aim. The replica M1R and M2R set VF
through REP in the same way from the column, so the column part gives as
much. It is shared by every pixel of a column and spreads the ToT from
column to column. Without it the other four parts add up to 13.8 %. The
discharge part's 5.59 % lies near the hand value of 5.63 %, the thresholds
of MF and MFP (3.9 mV um / sqrt(W L) each) through MF's gm/ID. The OTA
moves OUT against IN by 0.71 mV rms and the ToT by 2.6 %.

The netlists were built from commit 2991d5e with uncommitted changes, and
the report lists their md5 sums (csa 58d32fe5, column_bias d53d7629,
leakage_loop f4098796). The commands below made every figure on this page,
in this order: the netlists, the nominal run with the six parts on 4 cores
into build/study/tot_spread/report.txt, the whole with seeds 2 and 3 (N),
and the tests.

::

    make build/netlists/csa.spice build/netlists/column_bias.spice build/netlists/leakage_loop.spice
    tclsh benches/study/tot_spread.tcl build/study/tot_spread 4
    signoff sim benches/study/tot_spread.toml tot_spread --schematic --samples 40 \
        --corner tt --at temp=27 --at nominal=0.380877 -D part=all \
        -D split=build/study/tot_spread/split --seed N --out build/study/tot_spread_seedN/all -j 4
    tclsh tests/spread.test

The runner copies the built netlists once, so that every part runs on the
same cells, and fails on a missing or garbled figure, a missing sample, a
sample at another level, or a sigma/mean that differs from signoff's own.
