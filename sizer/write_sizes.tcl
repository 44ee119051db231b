# ----------------------------------------------------------------------------
# write_sizes.tcl    Design file to size table
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]

if {$argc != 4} {
    puts stderr "usage: tclsh write_sizes.tcl KIT DESIGN.tcl TABLES SIZES.csv"
    exit 2
}
lassign $argv kit design tables output

# The operating points go beside the sizes, as CELL.op.csv. Both files of
# an earlier run go first, so that a failed run or a design without
# requests leaves no stale one behind.
set points_path [file rootname $output].op.csv
if {[catch {
    file delete -force $output $points_path
    ::sizes::load_design $design
    set points {}
    if {[dict size [::sizes::requests]] > 0} {
        source [file join $here sizer.tcl]
        ::sizer::setup $kit $tables
        set points [::sizer::resolve]
    }
    ::sizes::write $output
    if {[dict size $points] > 0} {
        ::sizer::write_points $points $points_path
    }

    # devices drawn as fixed by their request
    dict for {name point} $points {
        if {[dict exists $point miss]} {
            puts "[::sizer::place $name]sizer: $name is drawn at the finger width and fingers that it fixes, and misses its target: [dict get $point miss]"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
