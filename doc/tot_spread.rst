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
leakage and a 15000 e- hit (2.4033 uA for 1 ns). The column bias holds its
load gate, its replica of the csa core and its IF mirror as 16 copies of
the pixel's devices, fed with 40 uA and 64 nA. The ToT is the time OUT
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
discharge   csa MF, column_bias MFP (16 copies)
ota         leakage_loop MA, MB (pair), MD, MM, MG (load)
column      column_bias MPB, RBP, CBP, M1R, M2R, MPR, MFR, MFM, CVF, MTB,
            MRD
rest        csa MP, CF, MSN, MSP, CBW, MIN, MIP, MH, leakage_loop MT, MC,
            MR, CLP, MS, MQ, MK, MLD, RL, CL, ML
==========  ==============================================================

The run gave the figures below. The nominal baseline is 0.41662 V, the
level 0.43262 V and the nominal ToT 514.3 ns. Sigma is taken with n - 1,
as signoff takes it, and the baseline column is the sigma of OUT before
the hit.

==========  ==========  ==========  ==========  =============
Part        Mean ToT    Sigma       Sigma/mean  Baseline
            (ns)        (ns)        (%)         sigma (mV)
==========  ==========  ==========  ==========  =============
all         525.8       56.72       10.79       2.33
input       515.0       40.67       7.90        1.88
discharge   518.7       10.85       2.09        0.02
ota         514.7       10.12       1.97        0.56
column      515.7       9.27        1.80        0.09
rest        513.9       9.27        1.80        0.45
==========  ==========  ==========  ==========  =============

The whole spreads 10.8 %, against the aim of at most 10 % and the design
aim of 8.5 %, so both are missed. The five parts' variances add up to 0.66
of the whole's (8.78 % root sum square), as they added up to 0.67 on the
cells of the third attempt. A device with ``mm_ok=0`` draws no random
number, so a part's samples are other draws than the whole's, and a
40-sample variance has a standard error near 23 %. The whole drawn with
signoff's seeds 2 and 3 gave 9.61 and 10.15 %, so the three draws of 40
samples average 10.2 %. A whole near the 10 % aim is therefore as likely
to read under it as over it on another draw, and the 8.5 % design aim
that would show the aim met is missed.

IN is MF's source, so a shift of IN moves IF by 1/UT, 3.9 % a mV, and the
input part's 1.88 mV of baseline spread gives 7.9 %. The column part fell
from 11.8 % to 1.8 %, and the discharge part from 5.6 % to 2.1 %, so the
input device now holds 81 % of the parts' variance. The hand value of the
discharge part is 2.94 %, the thresholds of MF (0.89 mV) and of MFP's 16
copies (0.22 mV) through MF's gm/ID of 32.1 per V. The run lies 29 % under
it, where the third attempt's lay 1 % under. The same part drawn with
signoff's seeds 2 and 3 gave 2.87 and 2.77 %, 2 and 6 % under the hand
value, so the fixed seeds happen to draw MF's threshold narrow. The test
discharge-against-hand in tests/spread.test runs the fixed seeds and
fails at a ratio of 0.71 against its 25 %.

2 Attempts
==========

The aim was tried four times. The table gives each attempt with the run
that measured it.

=================================  ======  ===========================================================
Input device M1 (and replica M1R)  Whole   Run
                                   (%)
=================================  ======  ===========================================================
0.69/0.5 um, the first CSA         27      The plan, section 4.2, tt, 27 C, no loop
1.0/0.75 um, the third CSA         22.1    ``make tot-spread`` on commit 9b7a68d
2.0/1.0 um, M2 as the third        10.7    The same runner, parts all and input, in a scratch
                                           worktree of commit 13abd9b with the loop files of that
                                           time and M1 and M1R drawn 2.0/1.0 um, not kept
1.0/2.0 um, this cell              10.8    ``make tot-spread JOBS=3`` on the uncommitted tree on
                                           d12ef16
=================================  ======  ===========================================================

The fourth attempt made the three moves of the plan (section 4.2) at
once. M1 grew from 0.75 to 2 um2 with M2 widened from 3.04 to 4.13 um to
hold A0 at 104.6 at ss, -20 C, MF's area doubled to 2.41/8 um, and the
column bias drew its replica and IF mirror as 16 copies. The input part
fell from 12.2 to 7.9 %, the column part from 11.8 to 1.8 % and the
discharge part from 5.6 to 2.1 %. The whole fell from 22.1 to 10.8 %.

The shape of M1 was weighed in the same runner, parts all and input, on
a scratch copy of the same tree in which M1 and M1R were drawn 2.0/1.0 um
and M2 and M2R 5.5/1.0 um, the M2 that holds A0 at 106 for that M1. That
copy was not kept. It gave 10.27 % for the whole and 7.48 % for the input
part, with 1.72 mV of baseline spread, against 10.79 and 7.90 % for the
chosen shape on the same seeds. The wider M2 costs 6.5 % of the charge
gain at ss, -20 C with BWLIM low on the schematic (the charge-sensitive
amplifier datasheet, section 4.1), and the two shapes differ in spread by
less than the standard error of a 40-sample sigma, so the cell keeps
1.0/2.0 um.

The gain aim fell to 18 mV/ke- at ss, -20 C, which the extracted cell
holds with 18.60 mV/ke- with BWLIM set (the charge-sensitive amplifier
datasheet, section 3). An input device of 2.5 um2, with M2 widened to hold
A0, would take it to about 17.8 mV/ke- (the same datasheet, section 4.1),
under that floor, for an input part of about 7.1 % by the area law. The
spread aim is therefore not reachable by sizing while IF follows IN, and
signoff/pending keeps plan:target:tot_spread with the figure of this run.

3 Commands
==========

The report lists the md5 sums of the netlists it ran (csa 2a7aa8fc,
column_bias 1475b545, leakage_loop 4417639e). The leakage loop of that run
is the one of commit bce82c2, with MB's gate on IN and the gain-limit
diode MG. The loop revised after the design review, R14 and R16, came in
later, and the spread was not run again on it, so its OTA part may differ
from the 1.97 % of section 1. The commands below made the
figures of section 1, in this order: the nominal run with the six parts
on 3 cores into build/study/tot_spread/report.txt, the whole and the
discharge part with other seeds (N is 2 and 3, PART all or discharge),
and the tests.

::

    make tot-spread JOBS=3
    signoff sim benches/study/tot_spread.toml tot_spread --schematic --samples 40 \
        --corner tt --at temp=27 --at nominal=0.416618 -D part=PART \
        -D split=build/study/tot_spread/split --seed N --out build/study/tot_spread_seedN/PART -j 3
    tclsh tests/spread.test

The runner copies the built netlists once, so that every part runs on the
same cells. Before any run it checks that the configuration gives every
cell the ports of its subcircuit, in order. It fails on a missing or
garbled figure, a missing sample, a sample at another level, or a
sigma/mean that differs from signoff's own.
