# ----------------------------------------------------------------------------
# run.tcl    Column bias outputs at one corner
# ----------------------------------------------------------------------------

if {$argc != 4} {
    puts stderr "usage: tclsh run.tcl NETLISTS CORNER TEMP FOLDER"
    exit 2
}
lassign $argv netlists corner temp folder

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
source [file join $here .. spice.tcl]

set figures {rep_v baseline_v rep_offset_mv vf_v vbp_v mf_na vr_leak_v vb_leak_v
             vbp_mohm vbp_pole_hz vf_mohm vf_pole_hz}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

if {[catch {
    set includes {}
    foreach cell {csa column_bias} {
        set netlist [file normalize [file join $netlists $cell.spice]]
        if {![file readable $netlist]} {
            error "cannot read $netlist"
        }
        lappend includes ".include $netlist"
    }
    set deck [join [list "* column bias at $corner, $temp C, from benches/column/run.tcl" {*}[spice::header $corner $temp] \
        {*}$includes [spice::body [file join $here column.sp]]] \n]
    set values [measure::require [measure::values [spice::run $folder deck $deck]] $figures]
} message]} {
    puts stderr "run.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set report [list "# tclsh benches/column/run.tcl $argv" "corner = $corner" "temp = $temp"]
foreach name $figures value $values {
    lappend report [format "%-13s = %.6g" $name $value]
}
set channel [open [file join $folder report.txt] w]
puts $channel [join $report \n]
close $channel

foreach name $figures value $values {
    set figure($name) $value
}
puts [format "%-3s %4s  REP %.3f V  baseline %.3f V  VF %.3f V  VBP_CSA %.3f V  MF %.2f nA  VR_LEAK %.3f V  poles %.1f and %.1f kHz" \
    $corner $temp $figure(rep_v) $figure(baseline_v) $figure(vf_v) $figure(vbp_v) $figure(mf_na) $figure(vr_leak_v) \
    [expr {$figure(vbp_pole_hz) / 1e3}] [expr {$figure(vf_pole_hz) / 1e3}]]
