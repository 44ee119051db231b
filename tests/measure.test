# ----------------------------------------------------------------------------
# measure.test    Bench figures, fit and ToT non-linearity
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

test values-meas-line {a meas line gives its value} -body {
    measure::require [measure::values "peak                =  4.903141e-01 at=  2.862400e-08\n"] peak
} -result 4.903141e-01

test values-echo-line {an echo line gives its value} -body {
    measure::require [measure::values "tot_bw1_2000 = 9.59151E-08\n"] tot_bw1_2000
} -result 9.59151E-08

test values-missing {a figure that was not printed fails} -body {
    measure::require [measure::values "peak = 0.5\n"] swing
} -returnCodes error -result {measure: swing is missing}

test values-garbled {a figure printed without a number fails} -body {
    measure::require [measure::values "swing_bw0_2000 = \n"] swing_bw0_2000
} -returnCodes error -result {measure: swing_bw0_2000 is not a number: }

test values-failed-measure {a failed measure fails, not a zero} -body {
    set text " meas tran rising when v(out)=0.45 rise=1 failed!\n"
    measure::require [measure::values $text] rising
} -returnCodes error -result {measure: rising is not a number: failed}

test values-empty {an empty log fails} -body {
    measure::require [measure::values ""] peak
} -returnCodes error -result {measure: peak is missing}

# ----------------------------------------------------------------------------
# Figure form
# ----------------------------------------------------------------------------

test values-infinite {INF from an overflowed let fails} -body {
    measure::require [measure::values "gain = INF\n"] gain
} -returnCodes error -result {measure: gain is not a number: INF}

test values-negative-infinite {-INF fails} -body {
    measure::require [measure::values "gain = -INF\n"] gain
} -returnCodes error -result {measure: gain is not a number: -INF}

test values-not-a-number {NaN fails} -body {
    measure::require [measure::values "gain = NaN\n"] gain
} -returnCodes error -result {measure: gain is not a number: NaN}

test values-overflow {1e999 is past the largest double and fails} -body {
    measure::require [measure::values "gain = 1e999\n"] gain
} -returnCodes error -result {measure: gain is not a number: 1e999}

test values-hexadecimal {0x10 fails} -body {
    measure::require [measure::values "gain = 0x10\n"] gain
} -returnCodes error -result {measure: gain is not a number: 0x10}

test values-leading-zero {007 fails} -body {
    measure::require [measure::values "gain = 007\n"] gain
} -returnCodes error -result {measure: gain is not a number: 007}

test values-leading-zero-point {07.5 fails} -body {
    measure::require [measure::values "gain = 07.5\n"] gain
} -returnCodes error -result {measure: gain is not a number: 07.5}

test values-ngspice-forms {values as ngspice and the benches print them pass} -body {
    set text [join {
        "peak                =  4.903141e-01 at=  2.862400e-08"
        "tot_bw1_2000 = 9.59151E-08"
        "gain_mv_per_ke      =  2.27162e+01"
        "zero = 0"
        "half = 0.5"
        "below = -0.5"
        "bare = .5"
    } \n]
    measure::require [measure::values $text] {peak tot_bw1_2000 gain_mv_per_ke zero half below bare}
} -result {4.903141e-01 9.59151E-08 2.27162e+01 0 0.5 -0.5 .5}

# ----------------------------------------------------------------------------
# Figures printed twice
# ----------------------------------------------------------------------------

test values-twice-failed-last {a number then a failed measure fails} -body {
    set text "rising = 1e-9\n meas tran rising when v(out)=0.45 rise=1 failed!\n"
    measure::require [measure::values $text] rising
} -returnCodes error -result {measure: rising is printed twice}

test values-twice-failed-first {a failed measure then a number fails} -body {
    set text " meas tran rising when v(out)=0.45 rise=1 failed!\nrising = 1e-9\n"
    measure::require [measure::values $text] rising
} -returnCodes error -result {measure: rising is printed twice}

test values-twice-numbers {two numbers for one figure fail} -body {
    measure::require [measure::values "rising = 1e-9\nRising = 2e-9\n"] rising
} -returnCodes error -result {measure: rising is printed twice}

test values-twice-other {a repeated figure leaves the others readable} -body {
    measure::require [measure::values "peak = 0.5\npeak = 0.6\nswing = 0.1\n"] swing
} -result 0.1

# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------

# The tail of a charge bench log, ending in ngspice's memory statistics.
set log_tail {
  Measurements for Transient Analysis

baseline_v          =  3.991217e-01
peak                =  4.432011e-01 at=  4.432160e-08
gain_mv_per_ke      =  2.20397e+01


Total analysis time (seconds) = 0.460956

Total elapsed time (seconds) = 0.670 

Total DRAM available = 24101.316 MB.
DRAM currently available = 22705.957 MB.
Maximum ngspice program size =   26.867 MB.
Current ngspice program size =   19.605 MB.

Shared ngspice pages =    9.887 MB.
Text (code) pages =    6.340 MB.
Stack = 0 bytes.
Library pages =   10.004 MB.
}

test values-log-statistics {ngspice's Stack line is no figure} -body {
    measure::require [measure::values $log_tail] stack
} -returnCodes error -result {measure: stack is missing}

test values-log-figures {the figures of a log tail are read} -body {
    measure::require [measure::values $log_tail] {baseline_v peak gain_mv_per_ke}
} -result {3.991217e-01 4.432011e-01 2.20397e+01}

test values-echo-stack {a stack figure printed by echo is read} -body {
    measure::require [measure::values "stack = 3\n"] stack
} -result 3

test values-meas-fields {trig, targ, from and to fields follow a figure} -body {
    set text [join {
        "delay               =  6.000000e-09 targ=  7.500000e-09 trig=  1.500000e-09"
        "level               =  6.703911e-01 from=  1.000000e-09 to=  1.005000e-08"
    } \n]
    measure::require [measure::values $text] {delay level}
} -result {6.000000e-09 6.703911e-01}

test values-trailing-words {a line with words after its value is no figure} -body {
    measure::require [measure::values "gain = 22 mV per ke\n"] gain
} -returnCodes error -result {measure: gain is missing}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

test fit-exact {a straight line is found exactly} -body {
    lassign [measure::fit {1 2 3 4} {3 5 7 9}] slope intercept
    format {%.6f %.6f} $slope $intercept
} -result {2.000000 1.000000}

test fit-two-points {two points are too few} -body {
    measure::fit {1 2} {1 2}
} -returnCodes error -result {measure: fit needs at least three points, got 2}

test fit-three-points {three points are enough} -body {
    lassign [measure::fit {1 2 3} {1 2 3}] slope
    format %.3f $slope
} -result 1.000

test fit-unequal-lists {x and y of unequal length fail} -body {
    measure::fit {1 2 3} {1 2}
} -returnCodes error -result {measure: fit needs as many x as y values}

test fit-not-number {a point that is not a number fails} -body {
    measure::fit {1 2 3} {1 two 3}
} -returnCodes error -result {measure: fit point two is not a number}

test fit-one-x {equal x values fail} -body {
    measure::fit {2 2 2} {1 2 3}
} -returnCodes error -result {measure: fit needs at least two distinct x values}

# ----------------------------------------------------------------------------
# Non-linearity
# ----------------------------------------------------------------------------

# Hand value: the line through (1,1) (2,2) (3,3.5) (4,4) has slope 1.05 and
# intercept 0, the worst residual is 0.35 at x = 3, over a range of 3.
test inl-hand {non-linearity agrees with a hand calculation} -body {
    format %.4f [measure::inl_pct {1 2 3 4} {1 2 3.5 4}]
} -result 11.6667

test inl-straight {a straight line has no non-linearity} -body {
    expr {[measure::inl_pct {1200 2000 15000} {60 100 750}] < 1e-9}
} -result 1

# The two sets mirror each other about the middle point, so the same worst
# deviation must be found whether it stands first or last.
test inl-worst-first {the worst point counts the same first or last} -body {
    set first [measure::inl_pct {1 2 3 4 5} {0.6 2 3 4 5}]
    set last  [measure::inl_pct {1 2 3 4 5} {1 2 3 4 5.4}]
    expr {$first > 1.0 && abs($first - $last) < 1e-9}
} -result 1

test inl-worst-order {unequal deviations give the greater in both orders} -body {
    set first  [measure::inl_pct {1 2 3 4 5} {1 2.5 3 4.1 5}]
    set second [measure::inl_pct {1 2 3 4 5} {1 2.1 3 4.5 5}]
    lassign [measure::fit {1 2 3 4 5} {1 2.5 3 4.1 5}] slope intercept
    set expected [expr {100.0 * abs(2.5 - (2 * $slope + $intercept)) / 4.0}]
    list [expr {abs($first - $expected) < 1e-9}] [expr {abs($first - $second) < 1e-9}]
} -result {1 1}

test inl-just-past-limit {5.1 % is above a 5 % limit and 4.9 % is below} -body {
    # A lone bent point d above a line through four others on x = 0..4: the
    # fit gives a residual of 0.8 d at x = 2 for a range of 4.
    set over  [measure::inl_pct {0 1 2 3 4} [list 0 1 [expr {2 + 0.051 * 4 / 0.8}] 3 4]]
    set under [measure::inl_pct {0 1 2 3 4} [list 0 1 [expr {2 + 0.049 * 4 / 0.8}] 3 4]]
    list [expr {$over > 5.0}] [expr {$under < 5.0}]
} -result {1 1}

test inl-flat {a flat ToT has no range and fails} -body {
    measure::inl_pct {1 2 3} {5 5 5}
} -returnCodes error -result {measure: non-linearity needs a y range above zero}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

test contents-reads {a file comes back as its text} -body {
    string match {*measure.tcl*} [measure::contents [file join $root benches measure.tcl]]
} -result 1

test contents-missing {a missing file fails naming it} -body {
    measure::contents [file join $root tests cases measure_absent.log]
} -returnCodes error -match glob -result {cannot read *measure_absent.log}

test contents-folder {a folder fails as unreadable} -body {
    measure::contents [file join $root tests cases]
} -returnCodes error -match glob -result {cannot read *cases}

cleanupTests
