# ----------------------------------------------------------------------------
# behavioural.test    Behavioural CSA with the leakage OTA's pair
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches behavioural loop_run.tcl]
source $script

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case {name} {
    global root
    return [contents [file join $root tests cases $name]]
}

proc agrees {value reference tolerance} {
    expr {abs($value / $reference - 1.0) < $tolerance}
}

# The deck's gain with extra capacitance at IN, scaled from its gain without
# it by the loop factor 1 / (1 + Cin / (A0 Cf)). Cf is CF 2.17 fF with 2.0 fF
# of overlap, and Cin holds 50 fF of detector, 17 fF of input device, 3.3 fF
# of MF and Cf, at A0 100.
proc scaled_gain {gain extra} {
    set feedback [expr {2.168e-15 + 2.0e-15}]
    set input    [expr {70.3e-15 + $feedback}]
    set product  [expr {100.0 * $feedback}]
    return [expr {$gain * (1.0 + $input / $product) / (1.0 + ($input + $extra) / $product)}]
}

# Runs the runner, on its own PATH where one is given, and returns its exit
# status, its message and whether it left a report in the folder.
proc run_loop {folder arguments {path {}}} {
    global script env
    set saved $env(PATH)
    if {$path ne {}} {
        set env(PATH) $path
    }
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} message]
    set env(PATH) $saved
    return [list $status $message [file exists [file join $folder report.txt]]]
}

# ----------------------------------------------------------------------------
# Deck at tt, 27 C
# ----------------------------------------------------------------------------

set folder [file join $root build tests behavioural_loop_tt_27]
exec [info nameofexecutable] $script tt 27 $folder
set report [measure::values [contents [file join $folder report.txt]]]

# The slower rise with the added input capacitance lets MF drain a little
# more before the peak, which the loop factor leaves out. The tolerance of
# 3 % is under half the loss itself, so that a gate that cost nothing or
# twice as much would fail.
test loop-gate-against-hand {the low-passed pair's gain lies within 3 % of the loop factor's} -body {
    lassign [measure::require $report {gain_mv_per_ke_bw0_none gain_mv_per_ke_bw0_lowpass_w3100_l3100
        pair_gate_ff_lowpass_w3100_l3100}] bare held gate
    agrees $held [scaled_gain $bare [expr {$gate * 1e-15}]] 0.03
} -result 1

test loop-direct-order {the pair with its gate on OUT costs more gain than the low-passed one} -body {
    set result {}
    foreach size {w3100_l3100 w1000_l1000 w2000_l4000} {
        lassign [measure::require $report [list gain_mv_per_ke_bw0_none \
            gain_mv_per_ke_bw0_lowpass_$size gain_mv_per_ke_bw0_direct_$size]] bare held direct
        lappend result [expr {$direct < $held && $held < $bare}]
    }
    set result
} -result {1 1 1}

test loop-every-figure {the report holds every figure of the seven runs at both settings} -body {
    set names {}
    foreach configuration [loop::configurations $loop::pairs] {
        set name [lindex $configuration 0]
        foreach setting {0 1} {
            foreach figure {baseline_v gain_mv_per_ke peak_1200_mv peak_1200_e tot_15000_ns} {
                lappend names ${figure}_bw${setting}_$name
            }
        }
    }
    llength [measure::require $report $names]
} -result 70

# ----------------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------------

test loop-agrees-past {values just past 3 % on either side fail} -body {
    list [agrees 1.031 1.0 0.03] [agrees 0.969 1.0 0.03] [agrees 1.029 1.0 0.03] [agrees 0.971 1.0 0.03]
} -result {0 0 1 1}

test loop-scaled-sense {added input capacitance lowers the scaled gain} -body {
    list [expr {[scaled_gain 30.0 31e-15] < 30.0}] [expr {[scaled_gain 30.0 0.0] == 30.0}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

test loop-log-lowpass {a whole log of the low-passed pair gives its figures} -body {
    set figures [loop::figures [case behavioural_lowpass.log] 1]
    lmap name {pair_gate_ff gain_mv_per_ke_bw0 gain_mv_per_ke_bw1 peak_1200_e_bw1 tot_15000_ns_bw0} {
        format %.2f [dict get $figures $name]
    }
} -result {31.35 27.40 25.07 1178.47 533.20}

test loop-log-none {a log without the pair passes only as the run without it} -body {
    set figures [loop::figures [case behavioural_none.log] 0]
    list [format %.2f [dict get $figures gain_mv_per_ke_bw0]] \
        [catch {loop::figures [case behavioural_none.log] 1} message] $message
} -result {29.64 1 {measure: pair_gate_f is missing}}

test loop-log-no-tot {a log without the ToT at 15000 e- fails} -body {
    loop::figures [case behavioural_no_tot.log] 1
} -returnCodes error -result {measure: tot_bw1_15000 is missing}

test loop-log-garbled {a swing that is no number fails} -body {
    loop::figures [case behavioural_garbled.log] 1
} -returnCodes error -result {measure: swing_bw0_2000 is not a number: nan}

test loop-log-twice {a swing printed twice fails} -body {
    loop::figures [case behavioural_twice.log] 1
} -returnCodes error -result {measure: swing_bw0_1200 is printed twice}

test loop-log-flat {a 2000 e- hit with no swing fails} -body {
    loop::figures [case behavioural_flat.log] 1
} -returnCodes error -result {loop: 2000 e- gives no swing with BWLIM 1 (-0.000125 V)}

test loop-log-empty {an empty log fails} -body {
    loop::figures {} 0
} -returnCodes error -result {measure: tot_level_v is missing}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

set scratch [file join $root build tests behavioural_loop_broken]

# Each broken run starts over a stale report, which must be gone after it.
proc stale {} {
    global scratch
    file delete -force $scratch
    file mkdir $scratch
    set channel [open [file join $scratch report.txt] w]
    puts $channel "corner = tt"
    close $channel
}

test loop-run-corner {the runner refuses a corner it does not know} -body {
    stale
    lassign [run_loop $scratch [list nocorner 27 $scratch]] status message kept
    list $status [string match {*unknown corner nocorner*} $message] $kept
} -result {1 1 0}

test loop-run-override {the runner refuses to have its variant overridden} -body {
    stale
    lassign [run_loop $scratch [list tt 27 $scratch ota=1]] status message kept
    list $status [string match {*ota is set by the runner*} $message] $kept
} -result {1 1 0}

test loop-run-no-ngspice {the runner fails where ngspice is not on PATH} -body {
    stale
    set tools [file join $scratch tools]
    file mkdir $tools
    file link -symbolic [file join $tools sh] /bin/sh
    lassign [run_loop $scratch [list tt 27 $scratch] $tools] status message kept
    list $status [string match {*ngspice failed*} $message] $kept
} -result {1 1 0}

# At 0.2 nA of IF the 15000 e- hit stays above the level past the window.
test loop-run-long-tot {the runner fails where the ToT outlasts the window} -body {
    stale
    lassign [run_loop $scratch [list tt 27 $scratch ifeed=0.2n]] status message kept
    list $status [string match {*measure*falling*out of interval*} $message] $kept
} -result {1 1 0}

test loop-run-usage {the runner refuses too few arguments} -body {
    catch {exec [info nameofexecutable] $script tt 27} message
    string match {usage: *} $message
} -result 1

cleanupTests
