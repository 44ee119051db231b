# ----------------------------------------------------------------------------
# csa_stage.tcl    Open-loop DC figures of the CSA gain stage
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. sizer sizes.tcl]
source [file join $here .. measure.tcl]
source [file join $here .. spice.tcl]

namespace eval ::stage {}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc ::stage::card {table name} {
    set row [dict get $table $name]
    return "[dict get $row model] [::sizes::parameters $row]"
}

# The stage is swept open loop, and the baseline is where OUT equals IN,
# which is where MF holds it in the closed loop.
proc ::stage::lines {table} {
    return [list \
        "vdda vdda 0 1.2" \
        "ibp  vbp  0 2.5u" \
        "xmpb vbp vbp vdda vdda [card $table MP]" \
        "xmp  out vbp vdda vdda [card $table MP]" \
        "xm1  mid in 0 0 [card $table M1]" \
        "xm2  out in mid 0 [card $table M2]" \
        "vin  in 0 0.4" \
        ".control" \
        "dc vin 0.2 0.7 0.0005" \
        "let difference = v(out) - v(in)" \
        "meas dc baseline_v when difference = 0" \
        "let slope = -deriv(v(out))" \
        "meas dc open_gain find slope when difference = 0" \
        "let half = open_gain / 2" \
        "meas dc knee_v find v(out) when slope = half cross = 1" \
        ".endc" \
        ".end"]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# csa_alternatives.tcl sources this file for the deck, so the run starts
# only when the file is the script itself.
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

if {$argc != 3} {
    puts stderr "usage: tclsh csa_stage.tcl SIZES.csv CORNER TEMP"
    exit 2
}
lassign $argv sizes corner temp

set table  [::sizes::read $sizes]
set folder [file join build study stage_${corner}_$temp]
set deck   [join [list "* csa gain stage at $corner, $temp C" {*}[spice::header $corner $temp] \
    {*}[::stage::lines $table]] \n]

set log [spice::run $folder deck $deck]
lassign [measure::require [measure::values $log] {baseline_v open_gain knee_v}] baseline gain knee
puts [format "%-3s %4s  A0 %6.1f  baseline %.3f V  knee %.3f V" $corner $temp $gain $baseline $knee]
