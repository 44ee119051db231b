# ----------------------------------------------------------------------------
# report.tcl    Crossings table from a finished study run
# ----------------------------------------------------------------------------

package require json

if {$argc != 2} {
    puts stderr "usage: tclsh report.tcl RUN_FOLDER OUTPUT.rst"
    exit 2
}
lassign $argv run output

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches measure.tcl]

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc figures {run bench corner bwlim names} {
    set folder [file join $run spec $bench ${corner}_bwlim_$bwlim]
    return [measure::require [measure::values [measure::contents [file join $folder run.log]]] $names]
}

# The first line of each run's deck names the corner as signoff built it.
proc conditions {run corner} {
    set deck [file join $run spec charge ${corner}_bwlim_0 run.sp]
    set title [lindex [split [measure::contents $deck] \n] 0]
    if {![regexp {^\* run at (\w+), ([0-9.]+) V, (-?[0-9]+) C(?:, res (\w+), cap (\w+))?$} $title \
            -> process vdd temp res cap]} {
        error "$deck has no corner title: $title"
    }
    if {$res eq {}} {
        set res typ
        set cap typ
    }
    return [list $process $temp $res $cap]
}

# Corners in the order of the study, from signoff's table of values. Each
# corner must hold both BWLIM settings of both benches.
proc corners {run} {
    set found {}
    foreach line [lrange [split [string trim [measure::contents [file join $run spec values.csv]]] \n] 1 end] {
        if {![regexp {^(\w+),(\w+) bwlim=([01]),} $line -> row corner bwlim]} {
            error "values.csv line does not parse: $line"
        }
        dict lappend found $corner $row/$bwlim
    }
    if {[dict size $found] == 0} {
        error "values.csv holds no value"
    }
    dict for {corner entries} $found {
        foreach row {charge_gain csa_headroom} {
            foreach bwlim {0 1} {
                if {"$row/$bwlim" ni $entries} {
                    error "values.csv has no $row at $corner with BWLIM $bwlim"
                }
            }
        }
    }
    return [dict keys $found]
}

proc verdict {run} {
    set report [::json::json2dict [measure::contents [file join $run report.json]]]
    set lines {}
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] ne "corners"} {
            lappend lines [list [dict get $item name] [dict get $item status] [dict get $item text]]
        }
    }
    return [list [dict get $report verdict] $lines]
}

# ----------------------------------------------------------------------------
# Table text
# ----------------------------------------------------------------------------

# A header may take two lines, the second with its first cell empty.
proc table {widths headers rows} {
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule]
    foreach header $headers {
        lappend lines [row $widths $header]
    }
    lappend lines $rule
    foreach entry $rows {
        lappend lines [row $widths $entry]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc row {widths cells} {
    set text {}
    foreach width $widths cell $cells {
        append text [format "%-*s  " $width $cell]
    }
    return [string trimright $text]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

if {[catch {
    set order [corners $run]
    lassign [verdict $run] status items
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne {}} {
        append commit ", with uncommitted changes"
    }

    set corner_rows {}
    set csa_rows {}
    foreach corner $order {
        lassign [conditions $run $corner] process temp res cap
        lappend corner_rows [list $corner $process $temp $res $cap]
        set cells [list $corner]
        foreach bwlim {0 1} {
            lappend cells [format %.1f [figures $run charge $corner $bwlim gain_mv_per_ke]]
        }
        lassign [figures $run headroom $corner 0 {baseline_v peak_v knee_v headroom_mv}] baseline peak knee room
        lappend cells [format %.3f $baseline] [format %.3f $peak] [format %.3f $knee] [format %.0f $room]
        lappend cells [format %.0f [figures $run headroom $corner 1 headroom_mv]]
        lappend csa_rows $cells
    }
} message]} {
    puts stderr "report.tcl: $message"
    exit 1
}

set text [join [list \
    ".. ----------------------------------------------------------------------------" \
    ".. crossings.rst    CSA at the corner crossings" \
    ".. ----------------------------------------------------------------------------" \
    ".. Generated by benches/crossings/report.tcl from make crossings. Do not edit." \
    "" \
    "================" \
    "Corner crossings" \
    "================" \
    "" \
    "1 Run" \
    "=====" \
    "" \
    "\`\`make crossings\`\` ran \`\`signoff run benches/crossings/crossings.toml\`\` on" \
    "the layout built from commit $commit, and" \
    "benches/crossings/report.tcl wrote this page from that run. The netlists" \
    "are Magic's R/C extraction. The study ended SIGNOFF [string toupper $status]." \
    "" \
    "2 Corners" \
    "=========" \
    "" \
    "The study runs each drawn block's shortest bench at the corners below." \
    "" \
    [table {12 11 8 9 10} {{Corner Transistors {Temp (C)} Resistors Capacitors}} $corner_rows] \
    "" \
    "3 CSA" \
    "=====" \
    "" \
    "The charge bench gives the gain at 2000 e- and the headroom bench the" \
    "output at 15000 e- against the knee of the load, both on the extracted" \
    "csa. Baseline, peak and knee are taken with BWLIM low." \
    "" \
    [table {12 8 8 8 8 8 8 8} {{Corner {Gain 0} {Gain 1} Baseline Peak Knee {Room 0} {Room 1}}
        {{} (mV/ke-) (mV/ke-) (V) (V) (V) (mV) (mV)}} $csa_rows] \
    "" \
    "4 Rows" \
    "======" \
    "" \
    "signoff judged the study's rows as below." \
    "" \
    [table {13 7 60} {{Row Status Result}} $items] \
    ""] \n]

set channel [open $output w]
puts -nonewline $channel $text
close $channel
puts "report.tcl: wrote $output"
