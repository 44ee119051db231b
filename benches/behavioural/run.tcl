# ----------------------------------------------------------------------------
# run.tcl    Behavioural CSA deck at one corner
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
source [file join $here .. spice.tcl]

if {$argc < 3} {
    puts stderr "usage: tclsh run.tcl CORNER TEMP FOLDER ?PARAMETER=VALUE ...?"
    exit 2
}
lassign $argv corner temp folder
set overrides [lrange $argv 3 end]

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

set lines [list "* csa_behavioural at $corner, $temp C"]
if {[catch {
    lappend lines {*}[spice::header $corner $temp] ".include [file join $here csa_behavioural.sp]"
    foreach override $overrides {
        lappend lines ".param $override"
    }
    lappend lines .end
    set text [spice::run $folder deck [join $lines \n]]
} message]} {
    puts stderr "run.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set charges {1200 2000 3000 5000 8000 11000 15000}
set values [measure::values $text]
set report [list "corner = $corner" "temp = $temp"]
foreach setting {0 1} {
    lassign [measure::require $values [list baseline_bw$setting swing_bw${setting}_2000 swing_bw${setting}_1200]] \
        baseline swing2000 swing1200
    set gain [expr {$swing2000 * 1000.0 / 2.0}]
    set peak1200 [expr {$swing1200 * 1000.0 / ($gain / 1000.0)}]
    set widths {}
    foreach charge $charges {
        lappend widths [lindex [measure::require $values [list tot_bw${setting}_$charge]] 0]
    }
    set inl [measure::inl_pct $charges $widths]
    set walk [expr {([lindex [measure::require $values [list rise_bw${setting}_1200]] 0] \
        - [lindex [measure::require $values [list rise_bw${setting}_15000]] 0]) * 1e9}]
    lappend report [format "baseline_v_bw%d      = %.4f" $setting $baseline]
    lappend report [format "gain_mv_per_ke_bw%d  = %.2f" $setting $gain]
    lappend report [format "peak_1200_e_bw%d     = %.0f" $setting $peak1200]
    lappend report [format "tot_15000_ns_bw%d    = %.0f" $setting [expr {[lindex $widths end] * 1e9}]]
    lappend report [format "inl_pct_bw%d         = %.2f" $setting $inl]
    lappend report [format "csa_walk_ns_bw%d     = %.2f" $setting $walk]
}
set channel [open [file join $folder report.txt] w]
puts $channel [join $report \n]
close $channel
puts [join $report \n]
