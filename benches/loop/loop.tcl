# ----------------------------------------------------------------------------
# loop.tcl    Leakage loop bench decks, settling and figure picks
# ----------------------------------------------------------------------------

package provide elkpixsize::loop 0.1

namespace eval ::loop {
    variable here    [file dirname [file normalize [info script]]]
    variable corners {tt 27 tt -20 ss 27 ss -20 ff 27 ff -20}
    variable hold    40

    # Targets of the loop, then the plan's aims for OUT - IN, the loop
    # gain and the unity-gain frequency at ff, 27 C.
    variable targets {
        pm_deg           {at_least  60}
        tau_us           {at_least  50}
        drop_uv          {at_most   1000}
        own_na           {at_most   200}
        tot_change_pct   {at_most   2}
        shift_mv         {at_most   10}
        noise_share_pct  {at_most   5}
        recovery_mv      {at_most   5}
        out_in_mv        {at_most   1}
        loop_gain        {at_least  65}
        ugf_hz           {at_most   1000}
    }
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

proc ::loop::read_text {path} {
    if {[catch {measure::contents $path} text]} {
        error "loop: $text"
    }
    return $text
}

proc ::loop::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# A copy of the filled cell whose OTA output is cut between the OTA and the
# gate of MS, with both ends made ports OTA and BREAK after the seven of
# the cell. Every path of the loop runs through that gate, and a probe
# between the two ports measures the whole loop gain.
proc ::loop::break_netlist {source target} {
    set lines {}
    set heads 0
    set cuts  0
    foreach line [split [read_text $source] \n] {
        if {[regexp -nocase {^\.subckt\s+leakage_loop\s} $line]} {
            if {[llength $line] != 9} {
                error "loop: $source has no seven-port leakage_loop line: $line"
            }
            set line "$line OTA BREAK"
            incr heads
        } elseif {[regexp {^XMS\s+(\S+)\s+(\S+)\s+(.*)$} $line -> drain gate rest]} {
            if {$gate ne "OTA"} {
                error "loop: MS in $source has its gate on $gate, not on OTA"
            }
            set line "XMS   $drain  BREAK  $rest"
            incr cuts
        }
        lappend lines $line
    }
    if {$heads != 1 || $cuts != 1} {
        error "loop: $source has $heads leakage_loop lines and $cuts MS lines, not one each"
    }
    write_text $target [join $lines \n]
    return $target
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Title, kit header, netlists, parameters and the body of one deck.
proc ::loop::deck {title corner temp netlists parameters body} {
    set lines [list "* $title at $corner, $temp C" {*}[spice::header $corner $temp]]
    foreach path $netlists {
        read_text $path
        lappend lines ".include [file normalize $path]"
    }
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines $body
    return [join $lines \n]
}

proc ::loop::body {name} {
    variable here
    return [spice::body [file join $here $name]]
}

# A run whose operating point fell back to ngspice's transient start holds
# no true operating point, so its figures are refused.
proc ::loop::clean_point {log where} {
    if {[regexp -line {^.*Transient op started.*$} $log]} {
        error "loop: the operating point of $where did not converge and fell back to a transient start"
    }
    if {[regexp -nocase {could not be simulated} $log]} {
        error "loop: the operating point of $where could not be simulated"
    }
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# The leakage source of a settling run, holding each level for the hold
# time after a 1 s ramp.
proc ::loop::staircase {node levels} {
    variable hold
    set points [list 0 [lindex $levels 0]]
    set time 0
    foreach level [lrange $levels 1 end] {
        incr time $hold
        lappend points $time [lindex $points end] [expr {$time + 1}] $level
    }
    return "ileak  $node  vss  pwl([join $points { }])"
}

# Node voltages of an ASCII raw file at each of the times given, from the
# first point at or after each time. Returns a dict time -> name -> value.
proc ::loop::raw_values {path times} {
    set lines [split [read_text $path] \n]
    set index [lsearch -exact $lines Variables:]
    set start [lsearch -exact $lines Values:]
    if {$index < 0 || $start < 0 || $start < $index} {
        error "loop: $path is no ASCII raw file"
    }
    set names {}
    set kinds {}
    foreach line [lrange $lines [expr {$index + 1}] [expr {$start - 1}]] {
        if {[llength $line] < 3} {
            error "loop: $path has a garbled variable line: $line"
        }
        lappend names [lindex $line 1]
        lappend kinds [lindex $line 2]
    }
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "loop: $path holds no transient"
    }
    set count [llength $names]
    set words [concat {*}[lrange $lines [expr {$start + 1}] end]]
    if {[llength $words] == 0 || [llength $words] % ($count + 1) != 0} {
        error "loop: $path has a short or garbled value block"
    }
    set rows {}
    for {set at 0} {$at < [llength $words]} {incr at [expr {$count + 1}]} {
        set row [lrange $words [expr {$at + 1}] [expr {$at + $count}]]
        foreach value $row {
            if {![measure::figure $value]} {
                error "loop: $path holds '$value', which is no number"
            }
        }
        lappend rows $row
    }
    set found {}
    foreach time $times {
        set chosen {}
        foreach row $rows {
            if {[lindex $row 0] >= $time - 1e-9} {
                set chosen $row
                break
            }
        }
        if {$chosen eq {}} {
            error "loop: $path ends before [format %g $time] s"
        }
        # OSDI devices add internal nodes, named with a #, which a nodeset
        # cannot name.
        set values {}
        foreach name $names kind $kinds value $chosen {
            set name [string tolower $name]
            regexp {^v\((.*)\)$} $name -> name
            if {$kind eq "voltage" && ![string match *#* $name]} {
                dict set values $name $value
            }
        }
        dict set found $time $values
    }
    return $found
}

proc ::loop::nodeset {values} {
    set lines {}
    dict for {name value} $values {
        lappend lines ".nodeset v($name)=$value"
    }
    return [join $lines \n]
}

# Runs the circuit through the leakage levels, holding each for the hold
# time, and returns the nodeset lines of each level's settled state.
proc ::loop::settle {folder title corner temp netlists parameters circuit node levels} {
    variable hold
    if {[llength $levels] < 1 || [llength $levels] * $hold > 160} {
        error "loop: the settling run holds one to four levels, not [llength $levels]"
    }
    set ends {}
    for {set step 1} {$step <= [llength $levels]} {incr step} {
        lappend ends [expr {$step * $hold - 0.5}]
    }
    set body [join [list $circuit [staircase $node $levels] [body settle.sp]] \n]
    set deck [deck $title $corner $temp $netlists $parameters $body]
    spice::run $folder settle $deck
    set states [raw_values [file join $folder settle.raw] $ends]
    set result {}
    foreach level $levels end $ends {
        dict set result $level [nodeset [dict get $states $end]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

# Rows of frequency, magnitude and phase in degrees from wrdata, which
# writes each vector after its own scale: f |T| f phase.
proc ::loop::gain_rows {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[llength $line] != 4} {
            error "loop: $path has a line of [llength $line] fields, not 4: $line"
        }
        lassign $line frequency magnitude again phase
        foreach value [list $frequency $magnitude $again $phase] {
            if {![measure::figure $value]} {
                error "loop: $path holds '$value', which is no number"
            }
        }
        lappend rows [list $frequency $magnitude $phase]
    }
    if {[llength $rows] < 2} {
        error "loop: $path holds no loop gain"
    }
    return $rows
}

# DC gain, unity-gain frequency and phase margin, each crossing of |T|
# through 1 interpolated on log frequency and log magnitude. CF's lead can
# lift |T| above 1 again after a first fall, so the unity-gain frequency is
# the last crossing and the margin the least of all crossings.
proc ::loop::margin {rows} {
    lassign [lindex $rows 0] - dc
    if {$dc <= 1} {
        error "loop: the loop gain starts at [format %.3g $dc], not above 1"
    }
    set crossings {}
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] f0 m0 p0
        lassign [lindex $rows $index] f1 m1 p1
        if {($m0 >= 1) != ($m1 >= 1)} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set unity [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            lappend crossings [list $unity [expr {180.0 + $phase}]]
        }
    }
    if {[llength $crossings] == 0} {
        error "loop: the loop gain never falls through 1"
    }
    lassign [lindex $rows end] - last
    if {$last >= 1} {
        error "loop: the loop gain ends at [format %.3g $last], not under 1"
    }
    set unity [lindex $crossings end 0]
    set least [lindex $crossings 0 1]
    foreach crossing $crossings {
        set least [expr {min($least, [lindex $crossing 1])}]
    }
    return [list $dc $unity $least]
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

# Every integrated output noise that "print all" of a noise run's second
# plot gives, in V rms, keyed by ngspice's name without onoise_total_.
proc ::loop::noise_entries {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^onoise_total_(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![measure::figure $value]} {
            error "loop: the noise of $name is no number: $value"
        }
        dict set found $name $value
    }
    if {[dict size $found] == 0} {
        error "loop: the noise run printed no device noise"
    }
    return $found
}

# The noise of each device by instance path. ngspice adds the parts of a
# device's noise under its own name with a suffix (_idid, _igig, _flicker,
# _thermal and others), and those are left out.
proc ::loop::noise_devices {entries} {
    set devices {}
    dict for {name value} $entries {
        set part 0
        foreach other [dict keys $entries] {
            if {$other ne $name && [string first ${other}_ $name] == 0} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        regsub {^[a-z]+\.} $name {} path
        regsub {\.[^.]+$} $path {} path
        set before [expr {[dict exists $devices $path] ? [dict get $devices $path] : 0.0}]
        dict set devices $path [expr {sqrt($before * $before + $value * $value)}]
    }
    return $devices
}

# Root sum square of the devices whose path begins with the prefix.
proc ::loop::noise_of {devices prefix} {
    set sum 0.0
    set count 0
    dict for {path value} $devices {
        if {[string first $prefix $path] == 0} {
            set sum [expr {$sum + $value * $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "loop: no device noise under $prefix"
    }
    return [expr {sqrt($sum)}]
}

# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

# The key whose figure is greatest (most) or least (least), the first of
# equal ones. Rows is a dict key -> figures.
proc ::loop::pick {rows figure mode} {
    if {$mode ni {most least}} {
        error "loop: pick takes most or least, not $mode"
    }
    set best {}
    dict for {key figures} $rows {
        if {![dict exists $figures $figure]} {
            error "loop: $key has no $figure"
        }
        set value [dict get $figures $figure]
        if {![measure::figure $value]} {
            error "loop: $figure of $key is no number: $value"
        }
        if {$best eq {} || ($mode eq "most" && $value > $top) || ($mode eq "least" && $value < $top)} {
            set best $key
            set top  $value
        }
    }
    if {$best eq {}} {
        error "loop: no row to pick $figure from"
    }
    return $best
}

# The rows of one corner and temperature from rows keyed
# CORNER_TEMP_LEVEL.
proc ::loop::rows_at {rows corner temp} {
    set found {}
    dict for {key figures} $rows {
        if {[string first ${corner}_${temp}_ $key] == 0} {
            dict set found $key $figures
        }
    }
    if {[dict size $found] == 0} {
        error "loop: no row at $corner, $temp C"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

# The bound of each figure's target, compared as a magnitude.
proc ::loop::verdict {figure value} {
    variable targets
    if {![dict exists $targets $figure]} {
        error "loop: $figure has no target"
    }
    if {![measure::figure $value]} {
        error "loop: $figure is no number: $value"
    }
    lassign [dict get $targets $figure] bound limit
    set size [expr {abs($value)}]
    if {$bound eq "at_least"} {
        return [expr {$size >= $limit ? "met" : "missed"}]
    }
    return [expr {$size <= $limit ? "met" : "missed"}]
}
