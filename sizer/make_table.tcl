# ----------------------------------------------------------------------------
# make_table.tcl    One gm/ID table from an ngspice sweep
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] tables.tcl]

if {$argc != 6} {
    puts stderr "usage: tclsh make_table.tcl KIT MODEL CORNER TEMP TABLE.db WORKFOLDER"
    exit 2
}
lassign $argv kit model corner temp output folder

if {[catch {::tables::build $kit $model $corner $temp $output $folder} built]} {
    puts stderr $built
    exit 1
}
puts [::tables::report $output $built]
