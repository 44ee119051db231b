# ----------------------------------------------------------------------------
# requests.test    Design-file requests through the size run
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set tables [file join $root build tables]
source [file join $root sizer sizes.tcl]
source [file join $root sizer sizer.tcl]

testConstraint tables [file exists [file join $tables complete]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    elkpixsize-requests-[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs one of the sizer's scripts and returns its exit status and output.
proc script {name args} {
    set command [list [info nameofexecutable] [file join $::root sizer $name] {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list crashed $output]
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc write_sizes {design output} {
    return [script write_sizes.tcl ihp-sg13g2 [case $design] $::tables [file join $::scratch $output]]
}

# The op.csv row of one instance as a dict of its columns.
proc point_row {output instance} {
    set lines [split [string trim [contents [file join $::scratch [file rootname $output].op.csv]]] \n]
    set columns [split [lindex $lines 0] ,]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $instance} {
            set row {}
            foreach column $columns value $fields {
                dict set row $column $value
            }
            return $row
        }
    }
    error "no row $instance in $output"
}

proc checked {args} {
    return [::sizer::check M1 [dict merge \
        {device nmos l 0.75 gmid 15 id 2.5e-6 vds 0.3 vsb 0 corner tt temp 27} $args]]
}

# A drawn result and its request, for the target bounds.
proc judged {mode asked have} {
    set request [dict create asked [list $mode $asked]]
    set result  [dict create gmid $have gm $have vgs $have]
    return [::sizer::miss $request $result]
}

proc minimal_pending {} {
    set path [file join $::scratch pending]
    set channel [open $path w]
    puts $channel "# Sizer invariant misses\n"
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# VDS 0 and the first grid point
# ----------------------------------------------------------------------------

test requests-1.1 {a request at VDS 0 fails naming its file, line and cause} -constraints tables -body {
    join [write_sizes probe_vds_zero.tcl vds_zero.csv]
} -match glob -result {1 *probe_vds_zero.tcl line 8: sizer: M1 asks for a drain current at VDS 0, where the device carries none (*)}

test requests-1.2 {the invariant's row for VDS 0 gives the refusal and no Tcl fault} -constraints tables -body {
    lassign [script check_invariant.tcl ihp-sg13g2 $tables [file join $scratch invariant_vds] \
        [minimal_pending] [case probe_vds_zero.tcl]] status output
    list $status [string match {*carries none*} $output] [string match {*too large*} $output]
} -result {1 1 0}

test requests-1.3 {a Tcl fault inside the sizer is no refusal} -body {
    catch {expr {1 / 0}} message options
    set fault [::sizer::refusal $options]
    catch {::sizer::refuse "sizer: refused"} message options
    list $fault [::sizer::refusal $options]
} -result {0 1}

test requests-1.4 {VDS 5 mV is sized from the curves at 0 and 10 mV} -constraints tables -body {
    lassign [write_sizes probe_low_vds.tcl low_vds.csv] status output
    set half [point_row low_vds.csv MV05]
    set full [point_row low_vds.csv MV10]
    set ratio [expr {[dict get $half w_um] / [dict get $full w_um]}]
    list $status [expr {$ratio > 1.8 && $ratio < 2.2}] [dict get $half vgs_v]
} -result {0 1 0.3831}

test requests-1.5 {a gm/ID request at VDS 5 mV keeps its gm/ID} -constraints tables -body {
    lassign [write_sizes probe_low_vds.tcl low_vds_gmid.csv] status output
    set row [point_row low_vds_gmid.csv MG05]
    list $status [expr {abs([dict get $row gmid_per_v] / 15.0 - 1) < 0.05}]
} -result {0 1}

# ----------------------------------------------------------------------------
# Fields
# ----------------------------------------------------------------------------

test requests-2.1 {a field given twice fails naming it} -body {
    ::sizer::check M1 {device nmos l 0.75 l 2 gmid 15 id 2.5e-6 vds 0.3 vsb 0 corner tt temp 27}
} -returnCodes error -result {sizer: request M1 gives l twice}

test requests-2.2 {a device named by its model fails naming the request} -body {
    checked device sg13_lv_nmos
} -returnCodes error -result {sizer: request M1 asks for device sg13_lv_nmos, which is neither nmos nor pmos}

test requests-2.3 {every refusal of a file comes in one run, each with its line} -constraints tables -body {
    lassign [write_sizes probe_typos.tcl typos.csv] status output
    set lines {}
    foreach line [split $output \n] {
        regexp {probe_typos.tcl line ([0-9]+): sizer: request (\w+) } $line -> number name
        lappend lines "$number $name"
    }
    list $status $lines
} -result {1 {{9 MFIELD} {10 MUNIT} {11 MVSB} {12 MSIGN} {13 MZERO} {14 MKIT}}}

test requests-2.4 {a file with a refusal writes neither table} -constraints tables -body {
    write_sizes probe_typos.tcl typos_files.csv
    list [file exists [file join $scratch typos_files.csv]] [file exists [file join $scratch typos_files.op.csv]]
} -result {0 0}

test requests-2.5 {a corner line in capitals refuses each request at that line} -constraints tables -body {
    join [write_sizes probe_corner_case.tcl corner_case.csv]
} -match glob -result {1 *probe_corner_case.tcl line 6: sizer: request M1 asks for corner TT, which has no table (tt, ss, ff)
*probe_corner_case.tcl line 6: sizer: request M2 asks for corner TT, which has no table (tt, ss, ff)}

test requests-2.6 {a corner line at 25 C fails naming its line and the request} -constraints tables -body {
    join [write_sizes probe_corner_temp.tcl corner_temp.csv]
} -match glob -result {1 *probe_corner_temp.tcl line 6: sizer: request M1 asks for 25 C, which has no table (-20, 27 C)}

test requests-2.7 {a group member's refusal names it, and the others name it too} -constraints tables -body {
    join [write_sizes probe_group_refused.tcl group.csv]
} -match glob -result {1 *probe_group_refused.tcl line 8: sizer: request MA is not sized, since the sizer refused MB of its group
*probe_group_refused.tcl line 9: sizer: MB asks for gm/ID 60 /V, outside the table's *}

# ----------------------------------------------------------------------------
# Drawn device against its target
# ----------------------------------------------------------------------------

test requests-3.1 {a finger width that draws the device 53 % off is refused with both figures} -constraints tables -body {
    join [write_sizes probe_wide_finger.tcl wide.csv]
} -match glob -result {1 *probe_wide_finger.tcl line 8: sizer: M1 drawn 5 um wide in 1 finger(s) of 5 um gives gm/ID 22.9 /V against the 15 /V asked, +52.7 %}

test requests-3.2 {a device with its finger width and fingers fixed is drawn and its miss printed} -constraints tables -body {
    lassign [write_sizes probe_fixed_finger.tcl fixed.csv] status output
    list $status [file exists [file join $scratch fixed.csv]] \
        [string match {*probe_fixed_finger.tcl line 8: sizer: M1 is drawn at the finger width and fingers that it fixes, and misses its target: gm/ID 22.9 /V against the 15 /V asked, +52.7 %} $output]
} -result {0 1 1}

test requests-3.3 {gm/ID 5.1 % over its target is a miss} -body {
    judged gmid 15 15.765
} -result {gm/ID 15.77 /V against the 15 /V asked, +5.1 %}

test requests-3.4 {gm/ID 4.9 % over its target is no miss} -body {
    judged gmid 15 15.735
} -result {}

test requests-3.5 {gm/ID 5.1 % under its target is a miss} -body {
    judged gmid 15 14.235
} -result {gm/ID 14.23 /V against the 15 /V asked, -5.1 %}

test requests-3.6 {gm 5.1 % under its target is a miss in S} -body {
    judged gm 1e-5 0.949e-5
} -result {gm 9.49e-06 S against the 1e-05 S asked, -5.1 %}

test requests-3.7 {VGS 10.1 mV over its target is a miss} -body {
    judged vgs 0.4 0.4101
} -result {VGS 0.4101 V against the 0.4 V asked, +10.1 mV}

test requests-3.8 {VGS 9.9 mV under its target is no miss} -body {
    judged vgs 0.4 0.3901
} -result {}

test requests-3.9 {VGS 10.1 mV under its target is a miss} -body {
    judged vgs 0.4 0.3899
} -result {VGS 0.3899 V against the 0.4 V asked, -10.1 mV}

test requests-3.10 {a request keeps the target it asked for} -body {
    dict get [::sizer::check M1 {device nmos l 0.75 gm 3e-5 id 2.5e-6 vds 0.3 vsb 0 corner tt temp 27}] asked
} -result {gm 3e-5}

# ----------------------------------------------------------------------------
# Files of a run
# ----------------------------------------------------------------------------

test requests-4.1 {a design without requests leaves no operating points of an earlier run} -constraints tables -body {
    write_sizes probe_low_vds.tcl stale.csv
    set before [file exists [file join $scratch stale.op.csv]]
    lassign [write_sizes probe_fixed_only.tcl stale.csv] status output
    list $status $before [file exists [file join $scratch stale.csv]] [file exists [file join $scratch stale.op.csv]]
} -result {0 1 1 0}

test requests-4.2 {a failed run leaves no size table of an earlier run} -constraints tables -body {
    write_sizes probe_low_vds.tcl failed.csv
    set before [file exists [file join $scratch failed.csv]]
    lassign [write_sizes probe_typos.tcl failed.csv] status output
    list $status $before [file exists [file join $scratch failed.csv]]
} -result {1 1 0}

test requests-4.3 {a second design file of one cell stops the invariant} -constraints tables -body {
    lassign [script check_invariant.tcl ihp-sg13g2 $tables [file join $scratch invariant_cells] \
        [minimal_pending] [case probe_cell_first.tcl] [case probe_cell_second.tcl]] status output
    list $status [string match {*probe_cell_second.tcl sizes cell probe, which *probe_cell_first.tcl sizes already} $output]
} -result {2 1}

# ----------------------------------------------------------------------------
# Worked cell of the datasheet
# ----------------------------------------------------------------------------

# The netlist lines between the datasheet's markers, blanks squeezed.
proc quoted_lines {} {
    set text [contents [file join $::root doc sizer.rst]]
    if {![regexp {\.\. worked cell netlist begin\n(.*)\n\.\. worked cell netlist end} $text -> block]} {
        error "doc/sizer.rst has no worked cell netlist between its markers"
    }
    set lines {}
    foreach line [split $block \n] {
        if {[regexp {^\s+X} $line]} {
            lappend lines [regsub -all {\s+} [string trim $line] { }]
        }
    }
    return $lines
}

test requests-5.1 {the worked cell sizes and fills to the lines that the datasheet quotes} -constraints tables -body {
    set sizes   [file join $scratch worked.csv]
    set netlist [file join $scratch worked.spice]
    lassign [write_sizes worked_ota.tcl worked.csv] status output
    lassign [script fill_netlist.tcl ihp-sg13g2 [case worked_ota.spice] $sizes $netlist] filled message
    set lines {}
    foreach line [split [contents $netlist] \n] {
        if {[regexp {^X} $line]} {
            lappend lines [regsub -all {\s+} [string trim $line] { }]
        }
    }
    list $status $filled [expr {$lines eq [quoted_lines]}] [llength $lines]
} -result {0 0 1 5}

test requests-5.2 {the worked cell's pair is drawn at the least width within its target} -constraints tables -body {
    write_sizes worked_ota.tcl worked_pair.csv
    set row [point_row worked_pair.csv MA]
    list [dict get $row finger_w_um] [expr {abs([dict get $row gmid_per_v] / 15.0 - 1) <= 0.05}]
} -result {0.15 1}

file delete -force $scratch
cleanupTests
