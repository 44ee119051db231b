# ----------------------------------------------------------------------------
# check_invariant.tcl    Runs the sizer invariant over design files
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] invariant.tcl]

if {$argc < 5} {
    puts stderr "usage: tclsh check_invariant.tcl KIT TABLES FOLDER PENDING DESIGN.tcl ..."
    exit 2
}
set designs [lassign $argv kit tables folder pending]

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

if {[catch {
    ::sizer::setup $kit $tables
    file delete -force $folder
    set records {}
    set cells   {}
    foreach design $designs {

        # Two files of one cell would share every label and every row.
        ::sizes::load_design $design
        set cell $::sizes::cellname
        if {[dict exists $cells $cell]} {
            error "invariant: $design sizes cell $cell, which [dict get $cells $cell] sizes already"
        }
        dict set cells $cell $design

        lappend records {*}[::invariant::check_design $design $folder]
    }
    if {[llength $records] == 0} {
        error "invariant: the design files hold no request"
    }
} message]} {
    puts stderr $message
    exit 2
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set rows   {}
set errors {}
foreach record $records {
    set label [dict get $record label]
    if {[dict exists $record refused] || [dict exists $record unforced]} {
        set row [::invariant::row $record]
        lappend rows $row
        puts "invariant: miss $row"
        continue
    }
    set line  [format "invariant: %-28s" $label]
    dict for {figure error} [dict get $record errors] {
        append line [format "  %s %+6.1f %%" $figure [expr {100 * $error}]]
        lappend errors [list $label $figure $error]
    }
    puts $line
    if {[llength [::invariant::misses [dict get $record errors]]] > 0} {
        set row [::invariant::row $record]
        lappend rows $row
        puts "invariant: miss $row"
    }
}
if {[llength $errors] > 0} {
    lassign [::invariant::worst $errors] label figure error
    puts [format "invariant: worst error %.1f %% (%s of %s)" [expr {100 * abs($error)}] $figure $label]
} else {
    puts "invariant: no device gave a point to compare"
}
puts "invariant: [llength $records] device points, [llength $rows] misses"

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

# A miss that the pending list did not hold, or a row whose miss is gone,
# fails the check once the list is rewritten, so the change is committed.
if {[catch {::invariant::update_pending $pending $rows} change]} {
    puts stderr $change
    exit 2
}
lassign $change added dropped
foreach key $added {
    puts "invariant: $pending did not list $key"
}
foreach key $dropped {
    puts "invariant: $pending listed $key, which is met now"
}
exit [expr {[llength $added] + [llength $dropped] > 0}]
