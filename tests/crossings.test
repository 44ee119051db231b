# ----------------------------------------------------------------------------
# crossings.test    Crossings report from a study run folder
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set case    [file join $root tests cases crossings_run]
set script  [file join $root benches crossings report.tcl]
set scratch [file join $root build tests crossings]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# A fresh copy of the case run folder, to be damaged by one test.
proc copy_case {} {
    global case scratch
    file delete -force $scratch
    file mkdir $scratch
    file copy $case [file join $scratch run]
    return [file join $scratch run]
}

proc report {run} {
    global script scratch
    set output [file join $scratch crossings.rst]
    file delete $output
    set status [catch {exec tclsh $script $run $output 2>@1} message]
    set text {}
    if {[file exists $output]} {
        set channel [open $output r]
        set text [read $channel]
        close $channel
    }
    return [list $status $message $text]
}

proc edit {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "edit: $path holds no '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
}

# ----------------------------------------------------------------------------
# Complete run
# ----------------------------------------------------------------------------

test crossings-table {a complete run gives the corner's figures in order} -body {
    lassign [report [copy_case]] status message text
    list $status [regexp -line {^tt\s+21\.9\s+19\.7\s+0\.399\s+0\.769\s+0\.872\s+103\s+127$} $text]
} -result {0 1}

test crossings-corner {the corner line comes from the run's deck title} -body {
    lassign [report [copy_case]] status message text
    regexp -line {^tt\s+tt\s+27\s+typ\s+typ$} $text
} -result 1

test crossings-verdict {signoff's verdict and row lines are carried over} -body {
    lassign [report [copy_case]] status message text
    list [string match {*ended SIGNOFF PASS.*} $text] \
        [regexp -line {^csa_headroom\s+pass\s+102\.786 mV} $text] [regexp -line {^corners\s} $text]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------

test crossings-no-values {a run without its table of values fails} -body {
    set run [copy_case]
    file delete [file join $run spec values.csv]
    lassign [report $run] status message text
    list $status [string match {*cannot read*values.csv*} $message] $text
} -result {1 1 {}}

test crossings-missing-setting {a corner without BWLIM 1 of a row fails naming it} -body {
    set run [copy_case]
    edit [file join $run spec values.csv] "csa_headroom,tt bwlim=1,127.295,mV,layout\n" {}
    lassign [report $run] status message
    list $status [string match {*no csa_headroom at tt with BWLIM 1*} $message]
} -result {1 1}

test crossings-garbled-value {a line of values that does not parse fails} -body {
    set run [copy_case]
    edit [file join $run spec values.csv] {charge_gain,tt bwlim=0} {charge_gain;tt bwlim=0}
    lassign [report $run] status message
    list $status [string match {*does not parse*} $message]
} -result {1 1}

test crossings-missing-figure {a headroom log without its knee fails naming it} -body {
    set run [copy_case]
    edit [file join $run spec headroom tt_bwlim_0 run.log] {knee_v} {kneeless}
    lassign [report $run] status message
    list $status [string match {*knee_v is missing*} $message]
} -result {1 1}

test crossings-failed-figure {a failed measure in a log fails, not a zero} -body {
    set run [copy_case]
    edit [file join $run spec charge tt_bwlim_1 run.log] "gain_mv_per_ke      =  1.97096e+01" \
        "meas tran gain_mv_per_ke param failed!"
    lassign [report $run] status message
    list $status [string match {*gain_mv_per_ke*} $message]
} -result {1 1}

test crossings-no-title {a deck without the corner title fails} -body {
    set run [copy_case]
    edit [file join $run spec charge tt_bwlim_0 run.sp] {* run at tt, 1.2 V, 27 C} {* bench}
    lassign [report $run] status message
    list $status [string match {*has no corner title*} $message]
} -result {1 1}

test crossings-no-verdict {a run without report.json fails} -body {
    set run [copy_case]
    file delete [file join $run report.json]
    lassign [report $run] status message
    list $status [string match {*cannot read*report.json*} $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
