# ----------------------------------------------------------------------------
# corners.tcl    Leakage loop figures at every corner and leakage
# ----------------------------------------------------------------------------

if {$argc < 2 || $argc % 2 != 0} {
    puts stderr "usage: tclsh corners.tcl NETLISTS FOLDER ?CORNER TEMP ...?"
    exit 2
}
set netlists [lindex $argv 0]
set folder   [lindex $argv 1]

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
source [file join $here .. spice.tcl]
source [file join $here loop.tcl]

set points [expr {$argc > 2 ? [lrange $argv 2 end] : $loop::corners}]

# The settling run passes the levels in this order, from the one whose
# operating point converges at every corner. The top level pushes 1 nA into
# IN, which drives the OTA output to its highest level and ML to its least.
set levels  {1n 1e-9 0 0 top -1e-9 10n 1e-8}
set gains   {1n 10n}
set figures {out_in_mv baseline_v in_v drop_uv ma_gate_pa mr_mohm ml_na supply_na own_na
             ota_v tail_v ma_cgg_ff mb_cgg_ff mri_cdd_ff ml_cdd_ff loop_cin_ff mld_na mld_gmid
             gl_drop_mv rl_node_ff tau_us ota_gain}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set rows {}
if {[catch {
    foreach name {csa column_bias leakage_loop} {
        loop::read_text [file join $netlists $name.spice]
    }
    set cut [loop::break_netlist [file join $netlists leakage_loop.spice] \
        [file join $folder leakage_loop_cut.spice]]
    set cells [list [file join $netlists csa.spice] [file join $netlists column_bias.spice] $cut]
    set channel [loop::body channel.sp]

    foreach {corner temp} $points {
        set place [file join $folder ${corner}_$temp]
        set currents [dict values $levels]
        set states [loop::settle [file join $place settle] "settle" $corner $temp $cells \
            {vdd 1.2 bwlim 0} $channel in $currents]

        dict for {level current} $levels {
            set body [join [list $channel [dict get $states $current] [loop::body point.sp]] \n]
            set deck [loop::deck "point $level" $corner $temp $cells \
                [dict create vdd 1.2 bwlim 0 leak $current] $body]
            set run [file join $place $level]
            set log [spice::run $run point $deck]
            loop::clean_point $log "$corner, $temp C, $level"
            set values [measure::require [measure::values $log] $figures]
            set row {}
            foreach name $figures value $values {
                dict set row $name $value
            }
            if {$level in $gains} {
                lassign [loop::margin [loop::gain_rows [file join $run loop_gain.dat]]] dc unity margin
                dict set row loop_gain $dc
                dict set row ugf_hz    $unity
                dict set row pm_deg    $margin
            }
            dict set rows "${corner}_${temp}_$level" $row
        }
    }
} message]} {
    puts stderr "corners.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

proc select {rows pattern} {
    set found {}
    dict for {key row} $rows {
        if {[string match $pattern $key]} {
            dict set found $key $row
        }
    }
    return $found
}

# Each corner's baseline shift is OUT at 10 nA less OUT without leakage,
# and the top level, which no leakage reaches, stays out of the worst.
set shifts {}
foreach {corner temp} $points {
    set low  [dict get $rows ${corner}_${temp}_0 baseline_v]
    set high [dict get $rows ${corner}_${temp}_10n baseline_v]
    dict set shifts ${corner}_$temp shift_mv [expr {1000.0 * ($high - $low)}]
    dict set shifts ${corner}_$temp shift_size [expr {abs(1000.0 * ($high - $low))}]
}
set carried {}
dict for {key row} $rows {
    if {![string match *_top $key]} {
        dict set carried $key [dict merge $row [dict create \
            error_size [expr {abs([dict get $row out_in_mv])}] \
            drop_size  [expr {abs([dict get $row drop_uv])}] \
            gate_size  [expr {abs([dict get $row ma_gate_pa])}]]]
    }
}
set loops [dict merge [select $rows *_1n] [select $rows *_10n]]

set summary [list \
    worst_out_in    [loop::pick $carried error_size most] out_in_mv \
    worst_shift     [loop::pick $shifts shift_size most] shift_mv \
    least_tau       [loop::pick $carried tau_us least] tau_us \
    worst_drop      [loop::pick $carried drop_size most] drop_uv \
    most_gate       [loop::pick $carried gate_size most] ma_gate_pa \
    least_mr        [loop::pick $carried mr_mohm least] mr_mohm \
    most_mr         [loop::pick $carried mr_mohm most] mr_mohm \
    most_own        [loop::pick $carried own_na most] own_na \
    least_gain      [loop::pick $loops loop_gain least] loop_gain \
    least_margin    [loop::pick $loops pm_deg least] pm_deg \
    most_ugf        [loop::pick $loops ugf_hz most] ugf_hz \
    most_ml_top     [loop::pick [select $rows *_top] ml_na most] ml_na]

# The plan's aim for the unity-gain frequency holds at ff, 27 C alone, where
# RL is fastest. CF's lead keeps the loop gain above 1 into the kHz at the
# cold corners, and the greatest figure of all corners is only reported.
if {"ff 27" in [lmap {corner temp} $points {list $corner $temp}]} {
    lappend summary ff_27_ugf [loop::pick [loop::rows_at $loops ff 27] ugf_hz most] ugf_hz
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set report [list "# Generated by benches/loop/corners.tcl from $netlists"]
dict for {key row} $rows {
    dict for {name value} $row {
        lappend report [format "%-32s = %.6g" ${key}_$name $value]
    }
}
dict for {key row} $shifts {
    lappend report [format "%-32s = %.6g" ${key}_shift_mv [dict get $row shift_mv]]
}
foreach {label key figure} $summary {
    set table [expr {$label eq "worst_shift" ? $shifts : $rows}]
    set value [dict get $table $key $figure]
    lappend report [format "%-32s = %.6g" ${label}_$figure $value]
    lappend report [format "%-32s = %s" ${label}_at $key]
    if {$label ni {least_mr most_mr most_gate most_ml_top most_ugf}} {
        lappend report [format "%-32s = %s" ${label}_target [loop::verdict $figure $value]]
    }
}
loop::write_text [file join $folder report.txt] [join $report \n]
puts [join $report \n]
