# ----------------------------------------------------------------------------
# budget.tcl    Times the charge and ToT transients of a netlist
# ----------------------------------------------------------------------------

if {$argc != 2} {
    puts stderr "usage: tclsh budget.tcl CSA_NETLIST FOLDER"
    exit 2
}
lassign $argv netlist folder

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches measure.tcl]
source [file join $root benches spice.tcl]

if {![file readable $netlist]} {
    puts stderr "budget.tcl: cannot read $netlist"
    exit 1
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

set bench [spice::body [file join $root benches charge.sp]]

# The ToT run is the charge bench at 15000 e- over 1 us, at the 0.5 ns step
# planned for the tot bench.
set runs [dict create \
    charge $bench \
    tot_1us [string map {{320.4n} {2403n} {.tran 0.1n 200n} {.tran 0.5n 1u}} $bench]]
if {[dict get $runs tot_1us] eq $bench} {
    puts stderr "budget.tcl: the charge bench no longer holds the lines that the ToT run replaces"
    exit 1
}

# ----------------------------------------------------------------------------
# Timed runs
# ----------------------------------------------------------------------------

set report {}
dict for {name body} $runs {
    set deck [join [list "* $name timing run at tt, 27 C" {*}[spice::header tt 27] \
        ".param vdd=1.2 bwlim=1" ".include [file normalize $netlist]" $body] \n]
    set start [clock milliseconds]
    if {[catch {spice::run $folder $name $deck} log]} {
        puts stderr "budget.tcl: $log"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lassign [measure::require [measure::values $log] {baseline_v peak}] baseline peak
    lappend report [format "%-8s seconds = %.2f   swing_v = %.4f" $name $seconds [expr {$peak - $baseline}]]
}

set channel [open [file join $folder timing.txt] w]
puts $channel [join $report \n]
close $channel
puts [join $report \n]
