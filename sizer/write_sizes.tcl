# ----------------------------------------------------------------------------
# write_sizes.tcl    Design file to size table
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] sizes.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh write_sizes.tcl DESIGN.tcl SIZES.csv"
    exit 2
}
lassign $argv design output

if {[catch {
    ::sizes::load_design $design
    ::sizes::write $output
} message]} {
    puts stderr $message
    exit 1
}
