# ----------------------------------------------------------------------------
# loop_run.tcl    Behavioural CSA with the leakage OTA's pair
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
source [file join $here .. spice.tcl]

namespace eval ::loop {
    variable pairs    {{3.1 3.1} {1 1} {2 4}}
    variable settings {0 1}
    variable reserved {ota pairw pairl}
    variable formats  {
        tot_level_mv        %.1f
        pair_gate_ff        %.2f
        pair_share_in       %.3f
        baseline_v          %.4f
        gain_mv_per_ke      %.2f
        peak_1200_mv        %.2f
        peak_1200_e         %.0f
        tot_15000_ns        %.1f
    }
}

# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

# Each configuration is a name, the deck's variant (0 no pair, 1 OUT-side
# gate on OUT, 2 behind the low-pass) and the pair's W and L in um.
proc ::loop::configurations {pairs} {
    set result [list [list none 0 {} {}]]
    foreach pair $pairs {
        lassign $pair width length
        set size [format w%d_l%d [expr {round($width * 1000)}] [expr {round($length * 1000)}]]
        lappend result [list direct_$size 1 $width $length] [list lowpass_$size 2 $width $length]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Figures of one run's log. A run with the pair must print its gate
# capacitance and current share as well.
proc ::loop::figures {text paired} {
    variable settings
    set values [measure::values $text]

    lassign [measure::require $values tot_level_v] level
    set result [dict create tot_level_mv [expr {$level * 1000.0}]]
    if {$paired} {
        lassign [measure::require $values {pair_gate_f pair_share_in}] gate share
        dict set result pair_gate_ff  [expr {$gate * 1e15}]
        dict set result pair_share_in $share
    }

    foreach setting $settings {
        set names [list baseline_bw${setting}_2000 swing_bw${setting}_2000 \
            swing_bw${setting}_1200 tot_bw${setting}_15000]
        lassign [measure::require $values $names] baseline swing2000 swing1200 width
        if {$swing2000 <= 0} {
            error "loop: 2000 e- gives no swing with BWLIM $setting ($swing2000 V)"
        }
        set gain [expr {$swing2000 * 1000.0 / 2.0}]
        dict set result baseline_v_bw$setting     $baseline
        dict set result gain_mv_per_ke_bw$setting $gain
        dict set result peak_1200_mv_bw$setting   [expr {$swing1200 * 1000.0}]
        dict set result peak_1200_e_bw$setting    [expr {$swing1200 * 1e6 / $gain}]
        dict set result tot_15000_ns_bw$setting   [expr {$width * 1e9}]
    }
    return $result
}

# Report lines of one configuration's figures, each name ending in the
# configuration's name.
proc ::loop::lines {name figures} {
    variable formats
    set result {}
    dict for {figure value} $figures {
        regsub {_bw[01]$} $figure {} stem
        lappend result [format "%-40s = [dict get $formats $stem]" ${figure}_$name $value]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# One ngspice run a configuration, one after another, so that a corner
# takes one core.
proc ::loop::run {corner temp folder overrides} {
    variable pairs
    variable reserved
    global here

    foreach override $overrides {
        set name [string trim [lindex [split $override =] 0]]
        if {$name in $reserved} {
            error "loop: $name is set by the runner and cannot be overridden"
        }
    }
    set header [spice::header $corner $temp]

    set report [list "corner = $corner" "temp = $temp"]
    foreach configuration [configurations $pairs] {
        lassign $configuration name variant width length
        set lines [list "* loop_behavioural $name at $corner, $temp C" {*}$header \
            ".include [file join $here loop_behavioural.sp]" ".param ota = $variant"]
        if {$variant > 0} {
            lappend lines ".param pairw = $width" ".param pairl = $length"
        }
        foreach override $overrides {
            lappend lines ".param $override"
        }
        lappend lines .end
        set text [spice::run [file join $folder $name] deck [join $lines \n]]
        lappend report {*}[lines $name [figures $text [expr {$variant > 0}]]]
    }
    return $report
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# The tests source this file for its procedures, so the run starts only
# when the file is the script itself.
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

if {$argc < 3} {
    puts stderr "usage: tclsh loop_run.tcl CORNER TEMP FOLDER ?PARAMETER=VALUE ...?"
    exit 2
}
lassign $argv corner temp folder
set overrides [lrange $argv 3 end]

# A stale report would pass for this run's, so it goes before the run.
file delete [file join $folder report.txt]
if {[catch {loop::run $corner $temp $folder $overrides} report]} {
    puts stderr "loop_run.tcl: $report"
    exit 1
}

set channel [open [file join $folder report.txt] w]
puts $channel [join $report \n]
close $channel
puts [join $report \n]
