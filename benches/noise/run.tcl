# ----------------------------------------------------------------------------
# run.tcl    CSA noise, ENC and the column bias share
# ----------------------------------------------------------------------------

if {$argc < 4 || $argc % 2 != 0} {
    puts stderr "usage: tclsh run.tcl CSA_NETLIST NETLISTS COLUMN_DECK FOLDER ?CORNER TEMP ...?"
    exit 2
}
lassign $argv csa netlists column folder

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
source [file join $here .. spice.tcl]
source [file join $here noise.tcl]

set points   [expr {$argc > 4 ? [lrange $argv 4 end] : $noise::corners}]
set settings {0 1}
set figures  {baseline_v peak_v shaped_baseline_v shaped_peak_v gain_mv_per_ke shaped_gain_mv_per_ke}

proc microvolts {value} {
    format %.1f [expr {1e6 * $value}]
}

proc percent {part whole} {
    format %.1f [expr {100.0 * ($part / $whole) ** 2}]
}

# ----------------------------------------------------------------------------
# Noise at OUT
# ----------------------------------------------------------------------------

set rows   {}
set splits {}
set shares {}
set poles  {}
if {[catch {
    if {[lsearch -exact [lmap {corner temp} $points {list $corner $temp}] {tt 27}] < 0} {
        error "noise: the split and the column share are taken at tt, 27 C, which the points leave out"
    }
    set names [noise::names $csa [file join $netlists csa.spice]]
    lassign [noise::bias $column] bias instance
    set cells [list $csa [file join $netlists column_bias.spice]]

    foreach {corner temp} $points {
        foreach bwlim $settings {
            set where "$corner, $temp C, BWLIM $bwlim"
            set run [file join $folder ${corner}_${temp}_bwlim$bwlim]
            noise::clear $run {out_totals.txt shaped_totals.txt noise.log}
            set deck [noise::deck noise $corner $temp $cells [dict create vdd 1.2 bwlim $bwlim] $bias noise.sp]
            set log [spice::run $run noise $deck]
            noise::clean_point $log $where
            foreach name $figures value [measure::require [measure::values $log] $figures] {
                set found($name) $value
            }

            lassign [noise::totals [file join $run out_totals.txt]] rms elements
            lassign [noise::totals [file join $run shaped_totals.txt]] shaped shaped_elements
            set groups         [noise::groups $elements $names $instance]
            set shaped_groups  [noise::groups $shaped_elements $names $instance]
            set share          [noise::column $shaped_groups]
            set own            [noise::quadrature [dict values [dict filter $shaped_groups key {csa *}]]]
            set induced        [noise::induced [file join $run out_totals.txt]]
            set shaped_induced [noise::induced [file join $run shaped_totals.txt]]

            set gain  $found(gain_mv_per_ke)
            set sgain $found(shaped_gain_mv_per_ke)
            lappend rows [dict create corner $corner temp $temp bwlim $bwlim \
                baseline_v            [format %.4f $found(baseline_v)] \
                gain_mv_per_ke        [format %.2f $gain] \
                shaped_gain_mv_per_ke [format %.2f $sgain] \
                rms_uv                [microvolts $rms] \
                shaped_rms_uv         [microvolts $shaped] \
                enc_e                 [format %.1f [noise::enc $rms $gain]] \
                shaped_enc_e          [format %.1f [noise::enc $shaped $sgain]] \
                csa_shaped_enc_e      [format %.1f [noise::enc $own $sgain]] \
                column_shaped_enc_e   [format %.1f [noise::enc [dict get $share column] $sgain]] \
                induced_pct           [percent $induced $rms] \
                shaped_induced_pct    [percent $shaped_induced $shaped]]

            if {$corner ne "tt" || $temp != 27} {
                continue
            }
            set order [lsort -stride 2 -index 1 -real -decreasing $shaped_groups]
            dict for {group value} $order {
                lassign $group owner device
                lappend splits [dict create bwlim $bwlim owner $owner device $device \
                    rms_uv           [microvolts [dict get $groups $group]] \
                    power_pct        [percent [dict get $groups $group] $rms] \
                    shaped_rms_uv    [microvolts $value] \
                    shaped_power_pct [percent $value $shaped]]
            }
            dict for {part value} $share {
                lappend shares [dict create bwlim $bwlim part $part \
                    shaped_rms_uv    [microvolts $value] \
                    shaped_enc_e     [format %.1f [noise::enc $value $sgain]] \
                    shaped_power_pct [percent $value $shaped]]
            }
        }
    }

    # ------------------------------------------------------------------------
    # Column lines at tt, 27 C
    # ------------------------------------------------------------------------

    foreach bwlim $settings {
        set run [file join $folder lines_bwlim$bwlim]
        noise::clear $run {vbp_spectrum.raw vf_spectrum.raw lines.log}
        set deck [noise::deck lines tt 27 $cells [dict create vdd 1.2 bwlim $bwlim] $bias lines.sp]
        noise::clean_point [spice::run $run lines $deck] "the lines at tt, 27 C, BWLIM $bwlim"
        foreach line {vbp vf} part {vbp_csa vf} {
            set spectrum [noise::spectrum [file join $run ${line}_spectrum.raw]]
            if {[llength $spectrum] != $noise::spectrum} {
                error "noise: the $line spectrum holds [llength $spectrum] points, not $noise::spectrum"
            }
            set kilohertz {}
            foreach point $spectrum {
                if {abs([lindex $point 0] / 1000.0 - 1.0) < 0.001} {
                    set kilohertz [lindex $point 1]
                }
            }
            if {$kilohertz eq {}} {
                error "noise: the $line spectrum has no point at 1 kHz"
            }
            lappend poles [dict create bwlim $bwlim line $part \
                white_nv      [format %.2f [expr {1e9 * [lindex $spectrum 0 2]}]] \
                density_1k_nv [format %.2f [expr {1e9 * $kilohertz}]] \
                pole_hz       [format %.4g [noise::pole $spectrum]]]
        }
    }
} message]} {
    puts stderr "run.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

proc write_table {path command rows} {
    set columns [dict keys [lindex $rows 0]]
    set lines [list "# $command" [join $columns { }]]
    foreach row $rows {
        lappend lines [join [dict values $row] { }]
    }
    noise::write_text $path [join $lines \n]
}

set command "tclsh benches/noise/run.tcl $argv"
write_table [file join $folder report.txt] $command $rows
write_table [file join $folder split.txt]  $command $splits
write_table [file join $folder share.txt]  $command $shares
write_table [file join $folder poles.txt]  $command $poles

set ranges {}
foreach name {enc_e shaped_enc_e} {
    foreach mode {least most} {
        set row [noise::pick $rows $name $mode]
        lappend ranges [dict create figure $name mode $mode corner [dict get $row corner] \
            temp [dict get $row temp] bwlim [dict get $row bwlim] value [dict get $row $name]]
    }
}
write_table [file join $folder range.txt] $command $ranges

foreach row $rows {
    dict with row {}
    puts [format "%-2s %3s C  BWLIM %s  gain %6.2f / %6.2f mV/ke-  rms %7.1f / %7.1f uV  ENC %6.1f / %6.1f e-  column %5.1f e-" \
        $corner $temp $bwlim $gain_mv_per_ke $shaped_gain_mv_per_ke $rms_uv $shaped_rms_uv $enc_e $shaped_enc_e $column_shaped_enc_e]
}
foreach row $ranges {
    dict with row {}
    puts [format "%-12s %-5s %6.1f e- at %s, %s C, BWLIM %s" $figure $mode $value $corner $temp $bwlim]
}
foreach row $poles {
    dict with row {}
    puts [format "tt  27 C  BWLIM %s  %-7s  white %7.2f nV/rtHz  pole %.4g Hz" $bwlim $line $white_nv $pole_hz]
}
