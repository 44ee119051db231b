# ----------------------------------------------------------------------------
# bwlim_step.tcl    CSA output step when BWLIM switches
# ----------------------------------------------------------------------------

if {$argc != 4} {
    puts stderr "usage: tclsh bwlim_step.tcl CSA_NETLIST CORNER TEMP FOLDER"
    exit 2
}
lassign $argv netlist corner temp folder

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
source [file join $here .. spice.tcl]

set figures {on_step_mv on_overshoot_mv on_recovery_ns on_end_mv
             off_step_mv off_kick_mv off_recovery_ns off_end_mv}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

if {[catch {
    if {![file readable $netlist]} {
        error "cannot read $netlist"
    }
    set deck [join [list "* bwlim_step at $corner, $temp C" {*}[spice::header $corner $temp] \
        ".include [file normalize $netlist]" [spice::body [file join $here bwlim_step.sp]]] \n]
    set values [measure::require [measure::values [spice::run $folder deck $deck]] $figures]
} message]} {
    puts stderr "bwlim_step.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# A recovery time is only a figure where OUT is back inside the 1 mV band at
# the end of its window, since the last crossing is taken as the settling.
foreach name $figures value $values {
    set figure($name) $value
}
foreach edge {on off} {
    if {$figure(${edge}_end_mv) >= 1.0} {
        puts stderr "bwlim_step.tcl: OUT is $figure(${edge}_end_mv) mV off its baseline at the end of the $edge window"
        exit 1
    }
}

set report [list "corner = $corner" "temp = $temp"]
foreach name $figures {
    lappend report [format "%-16s = %.2f" $name $figure($name)]
}
set channel [open [file join $folder report.txt] w]
puts $channel [join $report \n]
close $channel
puts [join $report \n]
