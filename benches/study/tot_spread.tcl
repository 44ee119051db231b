# ----------------------------------------------------------------------------
# tot_spread.tcl    ToT spread over mismatch and its split by part
# ----------------------------------------------------------------------------

package require md5

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches measure.tcl]
source [file join $root benches spice.tcl]
source [file join $here split.tcl]

namespace eval ::spread {
    variable cells   {csa column_bias leakage_loop}
    variable parts   {all input discharge ota column rest}
    variable shares  {input discharge ota column rest}
    variable bench   tot_spread
    variable row     tot_spread
    variable config  benches/study/tot_spread.toml
    variable samples 40
    variable offset  0.016
    variable aim     0.10
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Figures of one sample's log: ToT in ns, baseline and level in V.
proc ::spread::figures {text} {
    return [measure::require [measure::values $text] {tot_ns baseline_v level_v}]
}

# Every sample of a part's run, from the run folder that signoff sim was
# given. Each sample must be there once and must have used the level.
proc ::spread::samples {folder count level} {
    variable bench
    set result {}
    for {set number 1} {$number <= $count} {incr number} {
        set found [glob -nocomplain -types d -directory [file join $folder spec $bench] *_sample_$number]
        if {[llength $found] != 1} {
            error "[llength $found] run folders for sample $number in [file join $folder spec $bench]"
        }
        set log [file join [lindex $found 0] run.log]
        if {[catch {figures [measure::contents $log]} values]} {
            error "$log: $values"
        }
        lassign $values width baseline used
        if {abs($used - $level) > 1e-6} {
            error "$log: level $used V is not the run's $level V"
        }
        lappend result [list $width $baseline]
    }
    return $result
}

# signoff's own sigma/mean of the row, which must come from all samples.
proc ::spread::statistic {folder count} {
    variable row
    set path [file join $folder spec values.csv]
    set found {}
    foreach line [lrange [split [string trim [measure::contents $path]] \n] 1 end] {
        if {[regexp "^$row,\"\[^\"\]*, sigma/mean of (\[0-9\]+) samples\",(\[^,\]*)," $line -> number value]} {
            lappend found [list $number $value]
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] lines of row $row"
    }
    lassign [lindex $found 0] number value
    if {$number != $count} {
        error "$path gives sigma/mean of $number samples, not $count"
    }
    if {![measure::figure $value]} {
        error "$path gives no number for row $row: $value"
    }
    return $value
}

# Ports of each [[cell]] of a configuration, by cell name.
proc ::spread::config_ports {path} {
    set result {}
    set inside 0
    set cell {}
    foreach line [split [measure::contents $path] \n] {
        if {[regexp {^\s*\[\[cell\]\]\s*$} $line]} {
            set inside 1
            set cell {}
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\s*name\s*=\s*"([^"]*)"} $line -> cell]} {
            continue
        }
        if {[regexp {^\s*ports\s*=\s*"([^"]*)"} $line -> ports]} {
            if {$cell eq {}} {
                error "$path gives ports before the name of a cell"
            }
            dict set result $cell [regexp -all -inline {\S+} $ports]
        }
    }
    return $result
}

# The configuration must give each cell the ports of its subcircuit, in
# order. signoff's schematic runs do not compare the two, so a list left
# behind by a change of a subcircuit would otherwise stand unseen.
proc ::spread::check_ports {config netlists} {
    set ports [config_ports $config]
    foreach netlist $netlists {
        set text [measure::contents $netlist]
        if {![regexp -line -nocase {^\s*\.subckt\s+(\S+)(.*)$} $text -> cell list]} {
            error "$netlist defines no subcircuit"
        }
        if {![dict exists $ports $cell]} {
            error "$config gives no ports for $cell"
        }
        set want [string toupper [regexp -all -inline {\S+} $list]]
        set have [string toupper [dict get $ports $cell]]
        if {$have ne $want} {
            error "$config gives $cell the ports [join $have], its subcircuit [join $want]"
        }
    }
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# Mean and sigma with n - 1, as signoff takes them.
proc ::spread::moments {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Every part runs from one copy of the built netlists, taken at the start,
# so that a cell rebuilt during the run cannot reach some parts only.
proc ::spread::snapshot {source folder} {
    variable cells
    file delete -force $folder
    file mkdir $folder
    set result {}
    foreach cell $cells {
        set netlist [file join $source $cell.spice]
        if {![file readable $netlist]} {
            error "cannot read $netlist"
        }
        file copy $netlist [file join $folder $cell.spice]
        lappend result [file join $folder $cell.spice]
    }
    return $result
}

# The nominal sample, without mismatch, gives the level for every part.
proc ::spread::nominal {folder netlists} {
    variable offset
    global here
    set lines [list "* tot_spread nominal at tt, 27 C" {*}[spice::header tt 27] ".param vdd=1.2"]
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines [spice::body [file join $here tot_spread.sp]]
    lassign [figures [spice::run $folder deck [join $lines \n]]] width baseline level
    if {abs($level - $baseline - $offset) > 1e-6} {
        error "nominal run took level $level V against baseline $baseline V"
    }
    return [list $width [format %.6f $baseline]]
}

# signoff ends a run whose row misses with exit 1, which is a finding and
# no broken run, so only the samples' figures decide whether it ran.
proc ::spread::part {part folder netlists baseline cores} {
    variable config
    variable bench
    variable samples
    variable offset
    split::netlists $part [file join $folder split $part] $netlists
    set command [list signoff sim $config $bench --schematic --samples $samples --corner tt \
        --at temp=27 --at nominal=$baseline -D part=$part -D split=[file join $folder split] \
        --out [file join $folder $part] -j $cores]
    set status [catch {exec {*}$command 2>@1} output]
    set channel [open [file join $folder $part.log] w]
    puts $channel "# [join $command { }]"
    puts $channel $output
    close $channel
    if {$status && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "signoff sim did not start for part $part: $output"
    }
    if {$status && [lindex $::errorCode 2] != 1} {
        error "signoff sim failed for part $part, see [file join $folder $part.log]"
    }

    set level [expr {$baseline + $offset}]
    set widths {}
    set baselines {}
    foreach entry [samples [file join $folder $part] $samples $level] {
        lassign $entry width sample
        lappend widths $width
        lappend baselines $sample
    }
    lassign [moments $widths] mean sigma
    lassign [moments $baselines] -> wander
    set ratio [expr {$sigma / $mean}]
    set reported [statistic [file join $folder $part] $samples]
    if {abs($reported - $ratio) > 1e-4 * $ratio} {
        error "part $part: signoff gives sigma/mean $reported, the samples $ratio"
    }
    return [dict create mean $mean sigma $sigma ratio $ratio baseline_sigma $wander]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc ::spread::report {netlists nominal results} {
    variable shares
    variable offset
    variable samples
    variable aim
    lassign $nominal width baseline
    set lines {}
    foreach netlist $netlists {
        lappend lines [format "%-20s = %s" md5_[file rootname [file tail $netlist]] \
            [string tolower [md5::md5 -hex -file $netlist]]]
    }
    lappend lines \
        [format "nominal_baseline_v   = %.5f" $baseline] \
        [format "level_v              = %.5f" [expr {$baseline + $offset}]] \
        [format "nominal_tot_ns       = %.1f" $width] \
        "samples              = $samples" \
        "" \
        [format "%-10s  %9s  %9s  %9s  %12s" part mean_ns sigma_ns sigma_pct baseline_mv]
    dict for {part figures} $results {
        dict with figures {}
        lappend lines [format "%-10s  %9.1f  %9.2f  %9.2f  %12.2f" \
            $part $mean $sigma [expr {100.0 * $ratio}] [expr {1000.0 * $baseline_sigma}]]
    }
    if {[dict exists $results all]} {
        set whole [dict get $results all ratio]
        lappend lines "" [format "all_sigma_pct        = %.2f" [expr {100.0 * $whole}]] \
            "aim_pct              = [format %.0f [expr {100.0 * $aim}]]" \
            "aim_met              = [expr {$whole <= $aim ? "yes" : "no"}]"
        set complete 1
        foreach part $shares {
            if {![dict exists $results $part]} {
                set complete 0
            }
        }
        if {$complete} {
            set sum 0.0
            foreach part $shares {
                set sum [expr {$sum + [dict get $results $part ratio] ** 2}]
            }
            lappend lines [format "parts_rss_pct        = %.2f" [expr {100.0 * sqrt($sum)}]] \
                [format "parts_over_all       = %.3f" [expr {$sum / $whole ** 2}]]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# The tests source this file for its procedures, so the run starts only
# when the file is the script itself.
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

if {$argc < 2} {
    puts stderr "usage: tclsh tot_spread.tcl FOLDER CORES ?PART ...?"
    exit 2
}
lassign $argv folder cores
set chosen [lrange $argv 2 end]
if {[llength $chosen] == 0} {
    set chosen $spread::parts
}

# signoff reads the configuration's paths from the project's root, so the
# folder is made absolute before the run moves there.
set folder [file normalize $folder]
cd $root
file delete [file join $folder report.txt]

if {[catch {
    if {![string is integer -strict $cores] || $cores < 1} {
        error "cores must be a whole number above zero, got $cores"
    }
    foreach part $chosen {
        if {$part ni $spread::parts} {
            error "unknown part $part (one of [join $spread::parts {, }])"
        }
    }
    set netlists [spread::snapshot [file join $root build netlists] [file join $folder netlists]]
    spread::check_ports [file join $root $spread::config] $netlists
    set nominal [spread::nominal [file join $folder nominal] $netlists]
    set results {}
    foreach part $chosen {
        dict set results $part [spread::part $part $folder $netlists [lindex $nominal 1] $cores]
    }
    set lines [spread::report $netlists $nominal $results]
} message]} {
    puts stderr "tot_spread.tcl: $message"
    exit 1
}

set channel [open [file join $folder report.txt] w]
puts $channel "# tclsh benches/study/tot_spread.tcl $argv"
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
