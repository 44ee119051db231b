# ----------------------------------------------------------------------------
# layout.test    Layout size reader against the Tcl reader
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sizer sizes.tcl]

set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {} ? $::env(PDK_ROOT) : "/opt/pdk"}]
set ::env(KLAYOUT_PATH) [file join $pdk_root ihp-sg13g2 libs.tech klayout]

set layout_script [file join $root layout csa.py]
set scratch       [file join $root build tests layout]
set parallel      6

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

proc contents {path} {
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tcl_verdict {table} {
    if {[catch {::sizes::read $table} message]} {
        return "refused: $message"
    }
    return passed
}

# ----------------------------------------------------------------------------
# KLayout runs
# ----------------------------------------------------------------------------

# klayout -zz reports a Python exception by exiting with status 1 and writing
# "ERROR: TYPE: MESSAGE" to stderr, then one "  FILE:LINE" line per frame.
# A script that returns normally exits 0, whether or not it wrote anything.

# Each run gets its own TMPDIR. The kit's PCell library writes and removes
# a fixed via_stack_code_pre.py there on start, so KLayouts started together
# share it, and the one that finds it gone loses the SG13_dev library.
proc start_run {name script args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set command [list klayout -zz -r $script]
    foreach define $args {
        lappend command -rd [string map [list @folder $folder] $define]
    }
    set run [dict create folder $folder channel {} status {}]

    set saved [array get ::env TMPDIR]
    set ::env(TMPDIR) $folder
    set failed [catch {open |[concat $command [list 2> [file join $folder stderr.txt]]] r} channel]
    unset ::env(TMPDIR)
    array set ::env $saved

    if {$failed} {
        dict set run status "not started: $channel"
    } else {
        dict set run channel $channel
    }
    return $run
}

proc finish_run {run} {
    set folder  [dict get $run folder]
    set channel [dict get $run channel]
    set stdout  {}
    if {$channel ne {}} {
        set stdout [read $channel]
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                dict set run status [lindex $code 2]
            } else {
                dict set run status "no exit status: $code $message"
            }
        } else {
            dict set run status 0
        }
    }
    set stderr [contents [file join $folder stderr.txt]]
    set type  {}
    set error {}
    regexp -line {^ERROR: ([A-Za-z_][A-Za-z0-9_.]*): (.*)$} $stderr -> type error
    set gds [file join $folder csa.gds]
    return [dict merge $run [dict create stdout $stdout stderr $stderr type $type error $error \
        gds [expr {[file exists $gds] && [file size $gds] > 0}]]]
}

# Runs every job, a few at a time, since one KLayout start takes about two
# seconds. Each job is a name, a script and its -rd definitions.
proc run_all {jobs} {
    set results {}
    for {set first 0} {$first < [llength $jobs]} {incr first $::parallel} {
        set started {}
        foreach job [lrange $jobs $first [expr {$first + $::parallel - 1}]] {
            lappend started [lindex $job 0] [start_run {*}$job]
        }
        foreach {name run} $started {
            dict set results $name [finish_run $run]
        }
    }
    return $results
}

proc layout_job {name table} {
    return [list $name $::layout_script sizes=$table output=@folder/csa.gds]
}

# A refusal is a ValueError from the reader, whose text begins "sizes: ".
# csa.py refuses a table without its devices with "has no row for", which
# shows the table got past the reader. Any other status or report, and any
# GDS left by a failed run, gets no pass.
proc layout_verdict {run} {
    set status [dict get $run status]
    set type   [dict get $run type]
    set error  [dict get $run error]
    if {![string is integer -strict $status]} {
        return "no verdict: $status"
    }
    if {$status == 0} {
        if {[dict get $run gds]} {
            return passed
        }
        return "no verdict: status 0 without a GDS"
    }
    if {$status != 1 || $type eq {}} {
        return "no verdict: status $status, stderr: [string trim [dict get $run stderr]]"
    }
    if {[dict get $run gds]} {
        return "failed after writing a GDS: $type: $error"
    }
    if {$type eq "ValueError" && [string match "sizes: *" $error]} {
        return "refused: $error"
    }
    if {$type eq "ValueError" && [string match "* has no row for *" $error]} {
        return passed
    }
    return "failed: $type: $error"
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

set probes [file join $scratch probes]
file mkdir $probes
set channel [open [file join $probes raise.py] w]
puts $channel {raise ValueError("sizes: probe line 2 (M1) has a bad w_um: 4u")}
close $channel
set channel [open [file join $probes quiet.py] w]
puts $channel {print("quiet")}
close $channel

set tables [lsort [glob -nocomplain -directory $cases table_*.csv]]
set absent [case table_absent.csv]

set jobs [list \
    [list probe_raise [file join $probes raise.py]] \
    [list probe_quiet [file join $probes quiet.py]] \
    [layout_job absent $absent]]
foreach table $tables {
    lappend jobs [layout_job [file rootname [file tail $table]] $table]
}
foreach name {layout_mim_from_transistor layout_mos_from_mim layout_inf_width layout_nan_width
        layout_huge_length layout_hex_width layout_underscore_fingers} {
    lappend jobs [layout_job $name [case $name.csv]]
}

set runs [run_all $jobs]

# ----------------------------------------------------------------------------
# Exception report
# ----------------------------------------------------------------------------

test layout-1.1 {klayout reports a Python exception as status 1 and an ERROR line} -body {
    set run [dict get $runs probe_raise]
    list [dict get $run status] [dict get $run type] [dict get $run error] [layout_verdict $run]
} -result {1 ValueError {sizes: probe line 2 (M1) has a bad w_um: 4u} {refused: sizes: probe line 2 (M1) has a bad w_um: 4u}}

test layout-1.2 {a script that returns normally exits 0 and gets no pass without a GDS} -body {
    set run [dict get $runs probe_quiet]
    list [dict get $run status] [string trim [dict get $run stdout]] [layout_verdict $run]
} -result {0 quiet {no verdict: status 0 without a GDS}}

test layout-1.3 {a run that never started gets no verdict} -body {
    set run [finish_run [dict create folder [file join $scratch never] channel {} \
        status {not started: no such command}]]
    layout_verdict $run
} -result {no verdict: not started: no such command}

# ----------------------------------------------------------------------------
# Size table cases
# ----------------------------------------------------------------------------

test layout-2.0 {the cases folder holds size table cases} -body {
    expr {[llength $tables] > 0}
} -result 1

test layout-2.absent {a missing table gets the Tcl reader's verdict} -body {
    layout_verdict [dict get $runs absent]
} -result [tcl_verdict $absent]

foreach table $tables {
    set name [file rootname [file tail $table]]
    test layout-2.$name "$name gets the Tcl reader's verdict" -body {
        layout_verdict [dict get $runs $name]
    } -result [tcl_verdict $table]
}

# ----------------------------------------------------------------------------
# Device models
# ----------------------------------------------------------------------------

test layout-3.1 {a MIM drawn from a transistor row fails naming CF and its model} -body {
    list [tcl_verdict [case layout_mim_from_transistor.csv]] \
        [layout_verdict [dict get $runs layout_mim_from_transistor]]
} -result {passed {failed: ValueError: CF: no MIM PCell for model sg13_lv_nmos}}

test layout-3.2 {a transistor drawn from a MIM row fails naming MP and its model} -body {
    list [tcl_verdict [case layout_mos_from_mim.csv]] \
        [layout_verdict [dict get $runs layout_mos_from_mim]]
} -result {passed {failed: ValueError: MP: no PCell for model cap_cmim}}

# ----------------------------------------------------------------------------
# Numbers Python reads wider than Tcl
# ----------------------------------------------------------------------------

# Python's float() reads inf, nan and 1_0 and turns 1e999 into inf, and int()
# reads 1_0, so each such text has a case of its own.
foreach {number name field value} {
    4.1 layout_inf_width          w_um    inf
    4.2 layout_nan_width          w_um    nan
    4.3 layout_huge_length        l_um    1e999
    4.4 layout_hex_width          w_um    0x10
    4.5 layout_underscore_fingers fingers 1_0
} {
    test layout-$number "a $field of $value is refused" -body {
        layout_verdict [dict get $runs $name]
    } -result "refused: sizes: [case $name.csv] line 3 (M2) has a bad $field: $value"
}

# ----------------------------------------------------------------------------
# Bytes and bounds both readers refuse
# ----------------------------------------------------------------------------

# Tcl trims a byte-order mark and U+202F as blanks and Python keeps them,
# and scan %d clamps a long whole number, so each of these is pinned to
# the refusal both readers must give.
foreach {number name refusal} {
    5.1 table_bom_header         {line 1 holds byte 0xEF, which is not printable ASCII}
    5.2 table_count_nnbsp        {line 3 holds byte 0xE2, which is not printable ASCII}
    5.3 table_count_nul_overlong {line 3 holds byte 0xC0, which is not printable ASCII}
    5.4 table_count_1001         {line 3 (M2) has count 1001, more than 1000}
    5.5 table_count_huge         {line 3 (M2) has count 99999999999999999999, more than 1000}
    5.6 table_fingers_1001       {line 3 (M2) has fingers 1001, more than 1000}
    5.7 table_fingers_huge       {line 3 (M2) has fingers 99999999999999999999, more than 1000}
} {
    test layout-$number "$name is refused by both readers" -body {
        list [tcl_verdict [case $name.csv]] [layout_verdict [dict get $runs $name]]
    } -result [lrepeat 2 "refused: sizes: [case $name.csv] $refusal"]
}

foreach {number name} {
    5.8  table_count_1000
    5.9  table_fingers_1000
    5.10 table_crlf
} {
    test layout-$number "$name passes both readers" -body {
        list [tcl_verdict [case $name.csv]] [layout_verdict [dict get $runs $name]]
    } -result {passed passed}
}

file delete -force $probes
cleanupTests
