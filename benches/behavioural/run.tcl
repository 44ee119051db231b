# ----------------------------------------------------------------------------
# run.tcl    Behavioural CSA deck at one corner
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]

if {$argc < 3} {
    puts stderr "usage: tclsh run.tcl CORNER TEMP FOLDER ?PARAMETER=VALUE ...?"
    exit 2
}
lassign $argv corner temp folder
set overrides [lrange $argv 3 end]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set capacitors [dict create tt typ ss wcs ff bcs]
if {![dict exists $capacitors $corner]} {
    puts stderr "run.tcl: unknown corner $corner (tt, ss or ff)"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "run.tcl: PDK_ROOT is not set"
    exit 2
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

file mkdir $folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck"
foreach library [lsort [glob -directory [file join $models osdi] *.osdi]] {
    puts $channel "osdi $library"
}
close $channel

set lines [list "* csa_behavioural at $corner, $temp C" \
    ".lib [file join $models models cornerMOSlv.lib] mos_$corner" \
    ".lib [file join $models models cornerCAP.lib] cap_[dict get $capacitors $corner]" \
    ".temp $temp" \
    ".include [file join $here csa_behavioural.sp]"]
foreach override $overrides {
    lappend lines ".param $override"
}
lappend lines .end
set channel [open [file join $folder deck.sp] w]
puts $channel [join $lines \n]
close $channel

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

set log [file join $folder deck.log]
if {[catch {exec -ignorestderr sh -c "cd [list $folder] && ngspice -b deck.sp" > $log 2>@1} message]} {
    puts stderr "run.tcl: ngspice failed: $message"
    exit 1
}
set channel [open $log r]
set text [read $channel]
close $channel
if {[regexp -line {^(Error|ERROR|Fatal).*$} $text line]} {
    puts stderr "run.tcl: ngspice reported: $line"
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
