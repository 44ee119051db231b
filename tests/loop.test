# ----------------------------------------------------------------------------
# loop.test    Leakage loop runners, picks and hand values
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests loop]
source [file join $root benches measure.tcl]
source [file join $root benches spice.tcl]
source [file join $root benches loop loop.tcl]

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1.0) < $tolerance}
}

proc case {name} {
    file join $::cases $name
}

# ----------------------------------------------------------------------------
# Cut netlist
# ----------------------------------------------------------------------------

test loop-cut-ports {the cut cell gains the ports OTA and BREAK} -body {
    set path [loop::break_netlist [case loop_reset_cell.spice] [file join $scratch cut.spice]]
    lsearch -inline -regexp [split [loop::read_text $path] \n] {^\.subckt}
} -result {.subckt leakage_loop IN OUT VB_LEAK VR_LEAK LEAK_RST VDDA VSS OTA BREAK}

test loop-cut-gate {MS takes its gate from BREAK and MM keeps OTA} -body {
    set lines [split [loop::read_text [file join $scratch cut.spice]] \n]
    list [lindex [lsearch -inline -regexp $lines {^XMS}] 2] [lindex [lsearch -inline -regexp $lines {^XMM}] 1]
} -result {BREAK OTA}

test loop-cut-reset {the reset switch stays on LEAK_RST} -body {
    set lines [split [loop::read_text [file join $scratch cut.spice]] \n]
    lrange [lsearch -inline -regexp $lines {^XMX}] 1 3
} -result {DRIVE LEAK_RST GL}

test loop-cut-no-ms {a cell without MS fails} -body {
    loop::break_netlist [case loop_reset_no_ms.spice] [file join $scratch cut_no_ms.spice]
} -returnCodes error -match glob -result {loop: *loop_reset_no_ms.spice has 1 leakage_loop lines and 0 MS lines, not one each}

test loop-cut-two-ms {a cell with two MS lines fails} -body {
    loop::break_netlist [case loop_reset_two_ms.spice] [file join $scratch cut_two_ms.spice]
} -returnCodes error -match glob -result {loop: *loop_reset_two_ms.spice has 1 leakage_loop lines and 2 MS lines, not one each}

test loop-cut-ms-gate {an MS whose gate is not on OTA fails} -body {
    loop::break_netlist [case loop_reset_ms_gate.spice] [file join $scratch cut_gate.spice]
} -returnCodes error -match glob -result {loop: MS in *loop_reset_ms_gate.spice has its gate on DIODE, not on OTA}

test loop-cut-six-ports {a cell line without LEAK_RST fails} -body {
    loop::break_netlist [case loop_cell.spice] [file join $scratch cut_six.spice]
} -returnCodes error -match glob -result {loop: *loop_cell.spice has no seven-port leakage_loop line: .subckt leakage_loop IN OUT VB_LEAK VR_LEAK VDDA VSS}

test loop-cut-ports-short {a cell line with five ports fails} -body {
    loop::break_netlist [case loop_cell_ports.spice] [file join $scratch cut_ports.spice]
} -returnCodes error -match glob -result {loop: *has no seven-port leakage_loop line*}

test loop-cut-missing {a missing netlist fails} -body {
    loop::break_netlist [case loop_absent.spice] [file join $scratch cut_absent.spice]
} -returnCodes error -match glob -result {loop: cannot read *loop_absent.spice}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

test loop-staircase {the leakage holds each level for 40 s after a 1 s ramp} -body {
    loop::staircase in {1e-9 0 1e-8}
} -result {ileak  in  vss  pwl(0 1e-9 40 1e-9 41 0 80 0 81 1e-8)}

test loop-settle-levels {a settling run of five levels fails before it runs} -body {
    loop::settle [file join $::scratch settle_five] settle tt 27 {} {} {} in {0 1 2 3 4}
} -returnCodes error -result {loop: the settling run holds one to four levels, not 5}

test loop-settle-none {a settling run without levels fails} -body {
    loop::settle [file join $::scratch settle_none] settle tt 27 {} {} {} in {}
} -returnCodes error -result {loop: the settling run holds one to four levels, not 0}

test loop-raw-levels {each time takes the first point at or after it} -body {
    set found [loop::raw_values [case loop_settle.txt] {39.5 40}]
    list [dict get $found 39.5 in] [dict get $found 40 xloop.gl]
} -result {3.81e-01 9.3e-01}

test loop-raw-voltages {only node voltages without a # reach the nodeset} -body {
    dict keys [dict get [loop::raw_values [case loop_settle.txt] 0] 0]
} -result {in xloop.gl}

test loop-raw-nodeset {the nodeset names each node once} -body {
    loop::nodeset [dict get [loop::raw_values [case loop_settle.txt] 0] 0]
} -result ".nodeset v(in)=3.8e-01\n.nodeset v(xloop.gl)=9.0e-01"

test loop-raw-late {a time after the last point fails} -body {
    loop::raw_values [case loop_settle.txt] 80
} -returnCodes error -match glob -result {loop: *loop_settle.txt ends before 80 s}

test loop-raw-garbled {a value that is no number fails} -body {
    loop::raw_values [case loop_settle_garbled.txt] 0
} -returnCodes error -match glob -result {loop: *holds '9.1e-O1', which is no number}

test loop-raw-cut {a raw file cut after its header fails} -body {
    loop::raw_values [case loop_settle_cut.txt] 0
} -returnCodes error -match glob -result {loop: *has a short or garbled value block}

test loop-raw-no-values {a raw file without values fails} -body {
    loop::raw_values [case loop_settle_no_values.txt] 0
} -returnCodes error -match glob -result {loop: *is no ASCII raw file}

test loop-clean-transient {an operating point from a transient start is refused} -body {
    loop::clean_point [loop::read_text [case loop_transient_start.log]] "tt, 27 C, 10n"
} -returnCodes error -result {loop: the operating point of tt, 27 C, 10n did not converge and fell back to a transient start}

test loop-clean-newton {an operating point found by gmin stepping passes} -body {
    loop::clean_point [loop::read_text [case loop_clean.log]] "tt, 27 C, 10n"
} -result {}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

# |T| falls from 4 at 10 Hz to 0.25 at 100 Hz, so it crosses 1 half way on
# log axes, at 31.62 Hz, where the phase is -80 degrees.
test loop-margin {the crossing is interpolated on log axes} -body {
    lassign [loop::margin [loop::gain_rows [case loop_gain.dat]]] dc unity margin
    format "%.4g %.4g %.4g" $dc $unity $margin
} -result {10 31.62 100}

test loop-margin-edge {a gain starting just above 1 crosses} -body {
    lassign [loop::margin [loop::gain_rows [case loop_gain_edge.dat]]] dc unity
    expr {$unity > 1 && $unity < 1.01}
} -result 1

# |T| falls through 1 at 46.42 Hz with 86.67 degrees, rises through it at
# 316.2 Hz with 120 and falls again at 2154 Hz with 136.7.
test loop-margin-notch {the last crossing gives the frequency and the least margin wins} -body {
    lassign [loop::margin [loop::gain_rows [case loop_gain_notch.dat]]] dc unity margin
    format "%.4g %.4g %.4g" $dc $unity $margin
} -result {4 2154 86.67}

# The same crossings with margins of 130, 140 and 116.7 degrees.
test loop-margin-notch-late {a least margin at the last crossing wins} -body {
    lassign [loop::margin [loop::gain_rows [case loop_gain_notch_late.dat]]] dc unity margin
    format "%.4g %.4g %.4g" $dc $unity $margin
} -result {4 2154 116.7}

test loop-margin-ends-high {a gain that rises through 1 again and ends above it fails} -body {
    loop::margin [loop::gain_rows [case loop_gain_ends_high.dat]]
} -returnCodes error -result {loop: the loop gain ends at 2, not under 1}

test loop-margin-low {a gain starting at 1 fails} -body {
    loop::margin [loop::gain_rows [case loop_gain_low.dat]]
} -returnCodes error -result {loop: the loop gain starts at 1, not above 1}

test loop-margin-flat {a gain that never falls through 1 fails} -body {
    loop::margin [loop::gain_rows [case loop_gain_flat.dat]]
} -returnCodes error -result {loop: the loop gain never falls through 1}

test loop-gain-garbled {a gain line with nan fails} -body {
    loop::gain_rows [case loop_gain_garbled.dat]
} -returnCodes error -match glob -result {loop: *holds 'nan', which is no number}

test loop-gain-short {a gain line of three fields fails} -body {
    loop::gain_rows [case loop_gain_short.dat]
} -returnCodes error -match glob -result {loop: *has a line of 3 fields, not 4:*}

test loop-gain-missing {a missing gain file fails} -body {
    loop::gain_rows [case loop_gain_absent.dat]
} -returnCodes error -match glob -result {loop: cannot read *loop_gain_absent.dat}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

# The case holds each device's parts before and after its whole, a part
# printed twice, and MR beside MRI, whose name begins with MR's.
test loop-noise-devices {each device keeps its whole noise and drops its parts} -body {
    set devices [loop::noise_devices [loop::noise_entries [loop::read_text [case loop_noise.log]]]]
    lsort [dict keys $devices]
} -result {xcsa.xmf xloop.xcl xloop.xmg_1 xloop.xmr xloop.xmri}

test loop-noise-whole {a device's figure is its whole, not a part} -body {
    set devices [loop::noise_devices [loop::noise_entries [loop::read_text [case loop_noise.log]]]]
    format "%.6e %.6e" [dict get $devices xcsa.xmf] [dict get $devices xloop.xmri]
} -result {1.091302e-03 2.920333e-04}

test loop-noise-sum {the loop's noise is the root sum square of its devices} -body {
    set devices [loop::noise_devices [loop::noise_entries [loop::read_text [case loop_noise.log]]]]
    format %.6e [loop::noise_of $devices xloop.]
} -result [format %.6e [expr {sqrt(3.279252e-04 ** 2 + 2.920333e-04 ** 2 + 3e-06 ** 2 + 4e-06 ** 2)}]]

test loop-noise-prefix {no device under the prefix fails} -body {
    loop::noise_of [loop::noise_devices [loop::noise_entries [loop::read_text [case loop_noise.log]]]] xbias.
} -returnCodes error -result {loop: no device noise under xbias.}

test loop-noise-garbled {a noise that is no number fails} -body {
    loop::noise_entries [loop::read_text [case loop_noise_garbled.log]]
} -returnCodes error -result {loop: the noise of n.xloop.xmri.nsg13_lv_nmos is no number: nan}

test loop-noise-none {a log without device noise fails} -body {
    loop::noise_entries [loop::read_text [case loop_noise_none.log]]
} -returnCodes error -result {loop: the noise run printed no device noise}

# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

test loop-pick-most {the greatest value wins in either order} -body {
    list [loop::pick {a {x 1} b {x 2}} x most] [loop::pick {b {x 2} a {x 1}} x most]
} -result {b b}

test loop-pick-least {the least value wins in either order} -body {
    list [loop::pick {a {x 1} b {x 2}} x least] [loop::pick {b {x 2} a {x 1}} x least]
} -result {a a}

test loop-rows-at {the rows of ff, 27 C leave out those of ff, -20 C} -body {
    dict keys [loop::rows_at {ff_-20_1n {x 1} ff_27_1n {x 2} tt_27_1n {x 3} ff_27_10n {x 4}} ff 27]
} -result {ff_27_1n ff_27_10n}

test loop-rows-at-ugf {the unity-gain frequency of ff, 27 C is picked there alone} -body {
    set rows {ff_-20_10n {ugf_hz 8687} ff_27_1n {ugf_hz 672} ff_27_10n {ugf_hz 817}}
    loop::pick [loop::rows_at $rows ff 27] ugf_hz most
} -result ff_27_10n

test loop-rows-at-none {a corner without rows fails} -body {
    loop::rows_at {tt_27_1n {x 1}} ff 27
} -returnCodes error -result {loop: no row at ff, 27 C}

test loop-pick-negative {a negative figure is compared by value} -body {
    loop::pick {a {x -3} b {x 2}} x least
} -result a

test loop-pick-missing {a row without the figure fails} -body {
    loop::pick {a {x 1} b {y 2}} x most
} -returnCodes error -result {loop: b has no x}

test loop-pick-garbled {a figure that is no number fails} -body {
    loop::pick {a {x 1} b {x inf}} x most
} -returnCodes error -result {loop: x of b is no number: inf}

test loop-pick-mode {an unknown mode fails} -body {
    loop::pick {a {x 1}} x worst
} -returnCodes error -result {loop: pick takes most or least, not worst}

test loop-pick-empty {no rows fail} -body {
    loop::pick {} x most
} -returnCodes error -result {loop: no row to pick x from}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

# Each limit with a value just inside and just past it.
foreach {figure inside past} {
    pm_deg           60.01   59.99
    tau_us           50.01   49.99
    drop_uv          -999.9  -1000.1
    own_na           199.9   200.1
    tot_change_pct   -1.99   2.01
    shift_mv         9.99    10.01
    noise_share_pct  -4.99   5.01
    recovery_mv      4.99    -5.01
    out_in_mv        -0.99   1.01
    loop_gain        65.01   64.99
    ugf_hz           999     1001
} {
    test loop-target-$figure "$figure is judged on both sides of its limit" -body {
        list [loop::verdict $figure $inside] [loop::verdict $figure $past]
    } -result {met missed}
}

test loop-target-unknown {a figure without a target fails} -body {
    loop::verdict gain_loss_pct 5
} -returnCodes error -result {loop: gain_loss_pct has no target}

test loop-target-garbled {a target value that is no number fails} -body {
    loop::verdict pm_deg nan
} -returnCodes error -result {loop: pm_deg is no number: nan}

# ----------------------------------------------------------------------------
# Runs against hand values
# ----------------------------------------------------------------------------

set netlists [file join $root build netlists]
testConstraint netlists [expr {[file exists [file join $netlists csa.spice]] &&
    [file exists [file join $netlists column_bias.spice]] &&
    [file exists [file join $netlists leakage_loop.spice]]}]

# The corner runner at tt, 27 C, run once for the tests below.
set corners {}
if {[testConstraint netlists]} {
    set folder [file join $scratch corners]
    exec tclsh [file join $root benches loop corners.tcl] $netlists $folder tt 27
    set corners [measure::values [loop::read_text [file join $folder report.txt]]]
}

proc figure {name} {
    lindex [measure::require $::corners $name] 0
}

# MR's channel conductance at zero VDS is its forward current over UT, and
# its copy MRD in the column carries IR = 0.26 nA at the same VGS.
test loop-hand-mr {MR lies within 10 % of UT / IR} -constraints netlists -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    within [expr {[figure tt_27_1n_mr_mohm] * 1e6}] [expr {$thermal / 0.26e-9}] 0.10
} -result 1

# CLP is 20.5 um square at the kit's 1.5 fF/um2, with MA's gate beside it.
test loop-hand-tau {the low pass lies within 10 % of MR times CLP and MA's gate} -constraints netlists -body {
    set capacitance [expr {20.5 * 20.5 * 1.5e-15 + [figure tt_27_1n_ma_cgg_ff] * 1e-15}]
    within [expr {[figure tt_27_1n_tau_us] * 1e-6}] [expr {[figure tt_27_1n_mr_mohm] * 1e6 * $capacitance}] 0.10
} -result 1

# MA's gate current flows out of its gate, through MR into OUT, so OUTF
# stands above OUT by MR times that current.
test loop-hand-drop {the drop is minus MR times MA's gate current} -constraints netlists -body {
    within [figure tt_27_1n_drop_uv] [expr {-[figure tt_27_1n_mr_mohm] * [figure tt_27_1n_ma_gate_pa]}] 0.10
} -result 1

# The tail's 50 nA, MC's 75 nA, MU's 12 nA, which MK carries before MLD,
# and MLD.
test loop-hand-current {the loop's own current lies within 10 % of 137 nA and MLD} -constraints netlists -body {
    within [figure tt_27_10n_own_na] [expr {137.0 + [figure tt_27_10n_mld_na]}] 0.10
} -result 1

# MX and ML's gate draw GL's current through RL, so GL rests under DRIVE
# and ML carries exp(drop gm/ID) times MLD's current.
test loop-hand-mirror {ML over MLD lies within 10 % of exp(drop times MLD's gm/ID) at 1 nA} -constraints netlists -body {
    within [expr {[figure tt_27_1n_ml_na] / [figure tt_27_1n_mld_na]}] \
        [expr {exp([figure tt_27_1n_gl_drop_mv] * 1e-3 * [figure tt_27_1n_mld_gmid])}] 0.10
} -result 1

# The hand loop is RL's ladder of n copies with one inner node's
# capacitance at each inner node, driven at DRIVE and loaded at GL by CL,
# with CF across the ladder, times the DC gain and the OUT-side low pass.
# RL's resistance is the one that puts the ladder's pole at the run's
# -3 dB frequency. CL and CF are 18 and 1.3 um square at the kit's
# 1.5 fF/um2. Returns the last unity-gain frequency and the least margin.
proc hand_loop {gain pole tau capacitance copies} {
    set pi    [expr {acos(-1)}]
    set lead  [expr {1.3 * 1.3 * 1.5e-15}]
    set load  [expr {18.0 * 18.0 * 1.5e-15}]
    set step  [expr {1.0 / ($copies * 2 * $pi * $pole * ($load + $lead))}]
    set crossings {}
    set before {}
    for {set point 0} {$point <= 400} {incr point} {
        set frequency [expr {10 ** ($point / 100.0)}]
        set omega [expr {2 * $pi * $frequency}]

        # ladder, solved from DRIVE at 1 V towards GL
        set diagonal {}
        set right {}
        for {set node 1} {$node <= $copies} {incr node} {
            if {$node < $copies} {
                lappend diagonal [list [expr {2.0 / $step}] [expr {$omega * $capacitance}]]
                lappend right [list [expr {$node == 1 ? 1.0 / $step : 0.0}] 0.0]
            } else {
                lappend diagonal [list [expr {1.0 / $step}] [expr {$omega * ($load + $lead)}]]
                lappend right [list [expr {$node == 1 ? 1.0 / $step : 0.0}] [expr {$omega * $lead}]]
            }
        }
        set gl [ladder $diagonal $right [expr {-1.0 / $step}]]

        # loop gain with the low pass
        lassign $gl re im
        lassign [divide [list [expr {$gain * $re}] [expr {$gain * $im}]] [list 1.0 [expr {$omega * $tau}]]] re im
        set size  [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$before ne {}} {
            lassign $before f0 m0 p0
            if {($m0 >= 1) != ($size >= 1)} {
                lappend crossings [list $frequency [expr {180.0 + $p0}]]
            }
        }
        set before [list $frequency $size $phase]
    }
    set least [lindex $crossings 0 1]
    foreach crossing $crossings {
        set least [expr {min($least, [lindex $crossing 1])}]
    }
    list [lindex $crossings end 0] $least
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

# Thomas's method on a tridiagonal system with one real off-diagonal,
# returning the last unknown.
proc ladder {diagonal right off} {
    set count [llength $diagonal]
    set scaled {}
    set carried {}
    for {set row 0} {$row < $count} {incr row} {
        lassign [lindex $diagonal $row] dr di
        lassign [lindex $right $row] rr ri
        if {$row > 0} {
            lassign [lindex $scaled end] sr si
            lassign [lindex $carried end] cr ci
            set dr [expr {$dr - $off * $sr}]
            set di [expr {$di - $off * $si}]
            set rr [expr {$rr - $off * $cr}]
            set ri [expr {$ri - $off * $ci}]
        }
        lappend scaled [divide [list $off 0.0] [list $dr $di]]
        lappend carried [divide [list $rr $ri] [list $dr $di]]
    }
    lindex $carried end
}

# The -3 dB frequency of the run's loop gain, on log axes.
proc run_pole {rows} {
    lassign [lindex $rows 0] - dc
    set target [expr {$dc / sqrt(2.0)}]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] f0 m0
        lassign [lindex $rows $index] f1 m1
        if {$m1 < $target} {
            set fraction [expr {log($m0 / $target) / log($m0 / $m1)}]
            return [expr {exp(log($f0) + $fraction * log($f1 / $f0))}]
        }
    }
    error "the loop gain never falls by the square root of 2"
}

proc hand_at {level} {
    set lines  [split [loop::read_text [file join $::netlists leakage_loop.spice]] \n]
    set copies [llength [lsearch -all -regexp $lines {^XRL_\d+\s}]]
    set rows   [loop::gain_rows [file join $::scratch corners tt_27 $level loop_gain.dat]]
    hand_loop [figure tt_27_${level}_loop_gain] [run_pole $rows] [expr {[figure tt_27_${level}_tau_us] * 1e-6}] \
        [expr {[figure tt_27_${level}_rl_node_ff] * 1e-15}] $copies
}

test loop-hand-ugf {the unity-gain frequency lies within 15 % of the hand loop's} -constraints netlists -body {
    within [figure tt_27_10n_ugf_hz] [lindex [hand_at 10n] 0] 0.15
} -result 1

test loop-hand-margin {the margin lies within 10 degrees of the hand loop's} -constraints netlists -body {
    expr {abs([figure tt_27_10n_pm_deg] - [lindex [hand_at 10n] 1]) < 10.0}
} -result 1

# At the top level 1 nA is pushed into IN and ML gives its least current,
# so MF carries both back to OUT with OUT below IN by UT ln(1 + I / IF),
# IF = 4 nA.
test loop-hand-top {OUT - IN at the top level lies within 25 % of MF's reverse law} -constraints netlists -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set current [expr {1e-9 + [figure tt_27_top_ml_na] * 1e-9}]
    within [expr {[figure tt_27_top_out_in_mv] * 1e-3}] [expr {-$thermal * log(1.0 + $current / 4e-9)}] 0.25
} -result 1

test loop-shift-sense {the shift is OUT at 10 nA less OUT without leakage} -constraints netlists -body {
    expr {abs([figure tt_27_shift_mv] - 1000.0 * ([figure tt_27_10n_baseline_v] - [figure tt_27_0_baseline_v])) < 1e-3}
} -result 1

test loop-corners-missing {the corner runner fails on a missing netlist folder} -body {
    catch {exec tclsh [file join $root benches loop corners.tcl] [file join $scratch none] \
        [file join $scratch corners_none] tt 27} message
    string match {*cannot read*none*csa.spice*} $message
} -result 1

# 15000 e- is 2.40 fC, and MF drains what lies above the 20 mV level at
# IF, less the rise, so the width is near the charge over IF.
test loop-hand-tot {the first width lies within 25 % of 15000 e- over IF} -constraints netlists -body {
    set folder [file join $scratch two_hit]
    exec tclsh [file join $root benches loop two_hit.tcl] $netlists $folder
    set report [measure::values [loop::read_text [file join $folder report.txt]]]
    lassign [measure::require $report tot1_ns] width
    within [expr {$width * 1e-9}] [expr {15000 * 1.602176634e-19 / 4e-9}] 0.25
} -result 1

# ----------------------------------------------------------------------------
# Noise and power-up against hand values
# ----------------------------------------------------------------------------

# The noise runner at tt, 27 C, run once for the tests below.
set noise {}
if {[testConstraint netlists]} {
    set folder [file join $scratch noise]
    exec tclsh [file join $root benches loop noise.tcl] $netlists $folder tt 27
    set noise [measure::values [loop::read_text [file join $folder report.txt]]]
}

proc noise_figure {name} {
    lindex [measure::require $::noise $name] 0
}

# MRI sits at VDS near zero, so its channel noise current is 4kT/R with
# R = UT/IR, and MF's is 4kT/R with R = UT/IF. Both flow into IN, and above
# the pole of MRI with MB's gate MF's resistance turns them into noise at
# OUT alike. MF's integrated noise is kT/Cf, so MRI's is IR/IF times that,
# with Cf the charge over the channel's own gain.
proc hand_channel {gain} {
    set cf [expr {1000 * 1.602176634e-19 / ($gain * 1e-3)}]
    expr {sqrt(0.26 / 4.0 * 1.380649e-23 * 300.15 / $cf)}
}

foreach bwlim {0 1} {
    test loop-hand-noise-channel-bw$bwlim "MRI's channel noise lies within 25 % of IR/IF of kT/Cf, BWLIM $bwlim" -constraints netlists -body {
        set gain [noise_figure tt_27_bw${bwlim}_loop_gain_mv_per_ke]
        within [expr {[noise_figure tt_27_bw${bwlim}_mri_channel_uv] * 1e-6}] [hand_channel $gain] 0.25
    } -result 1
}

# The share by hand holds MRI's channel noise in quadrature with the
# channel's noise alone and the gain that the loop costs. The run adds the
# induced gate noise of MR and MRI and takes off the bandwidth that the
# loop's capacitance at OUT costs, which the hand value leaves out.
test loop-hand-noise-share {the noise share lies within 2 points of the hand share, BWLIM 1} -constraints netlists -body {
    set loop  [noise_figure tt_27_bw1_loop_gain_mv_per_ke]
    set alone [noise_figure tt_27_bw1_alone_gain_mv_per_ke]
    set added [expr {[hand_channel $loop] / ([noise_figure tt_27_bw1_alone_noise_uv] * 1e-6)}]
    set hand  [expr {100.0 * ($alone / $loop * sqrt(1.0 + $added * $added) - 1.0)}]
    expr {abs([noise_figure tt_27_bw1_noise_share_pct] - $hand) < 2.0}
} -result 1

test loop-noise-missing {the noise runner fails on a missing netlist folder} -body {
    catch {exec tclsh [file join $root benches loop noise.tcl] [file join $scratch none] \
        [file join $scratch noise_none] tt 27} message
    string match {*cannot read*none*csa.spice*} $message
} -result 1

# While LEAK_RST is high, MX carries GL down from VDDA onto DRIVE, so GL
# falls at MX's current over CL, 18 um square at the kit's 1.5 fF/um2.
test loop-hand-reset {GL falls within 25 % of MX's current over CL} -constraints netlists -body {
    set folder [file join $scratch power_up]
    exec tclsh [file join $root benches loop power_up.tcl] $netlists $folder
    set report [measure::values [loop::read_text [file join $folder report.txt]]]
    lassign [measure::require $report {reset_mx_na reset_gl_fall_mv_per_us}] current fall
    within [expr {$fall * 1e3}] [expr {$current * 1e-9 / (18.0 * 18.0 * 1.5e-15)}] 0.25
} -result 1

test loop-power-up-plain {without the reset OUT stays near the csa's top at 10 ms} -constraints netlists -body {
    set report [measure::values [loop::read_text [file join $scratch power_up report.txt]]]
    expr {[lindex [measure::require $report plain_out_end_v] 0] > 1.0}
} -result 1

test loop-power-up-missing {the power-up runner fails on a missing netlist folder} -body {
    catch {exec tclsh [file join $root benches loop power_up.tcl] [file join $scratch none] \
        [file join $scratch power_up_none]} message
    string match {*cannot read*none*csa.spice*} $message
} -result 1

cleanupTests
