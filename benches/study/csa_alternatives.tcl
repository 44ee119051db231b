# ----------------------------------------------------------------------------
# csa_alternatives.tcl    Self-cascode sizes weighed against the chosen ones
# ----------------------------------------------------------------------------

namespace eval ::alternatives {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable kit  ihp-sg13g2

    # M1 and M2 of each alternative as W, L and fingers. The chosen one is
    # the size table as given, and the others change only these devices.
    variable choices {
        third   {M1 {1.0  0.75 1}  M2 {3.04 1    1}}
        chosen  {}
        square  {M1 {2.0  1    1}  M2 {5.5  1    1}}
        larger  {M1 {1.25 2    1}  M2 {4.6  1    1}}
        wide    {M2 {5.0  1    1}}
        narrow  {M2 {3.5  1    1}}
    }

    # Inline column bias devices that copy a csa device, by bench instance.
    variable replicas {
        xm1r  M1
        xm2r  M2
        xmfp  MF
    }

    # Figures each section of the log must print once.
    variable wanted {
        headroom  {baseline_v peak_v knee_v headroom_mv}
        feedback  {overlap_f mim_f}
        charge_0  {gain_mv_per_ke}
        charge_1  {gain_mv_per_ke}
        stage     {baseline_v open_gain knee_v}
    }
}

source [file join $::alternatives::root sizer sizes.tcl]
source [file join $::alternatives::root benches measure.tcl]
source [file join $::alternatives::root benches spice.tcl]
source [file join $::alternatives::root benches study csa_stage.tcl]

# ----------------------------------------------------------------------------
# Size tables
# ----------------------------------------------------------------------------

proc ::alternatives::variant {table name} {
    variable choices
    if {![dict exists $choices $name]} {
        error "alternatives: unknown alternative $name (known: [join [dict keys $choices] {, }])"
    }
    foreach device {M1 M2} {
        if {![dict exists $table $device]} {
            error "alternatives: the size table has no $device"
        }
    }
    dict for {device size} [dict get $choices $name] {
        lassign $size w l fingers
        set model [dict get $table $device model]
        dict set table $device [::sizes::row $device $model $w $l $fingers 1]
    }
    return $table
}

proc ::alternatives::size {table name} {
    set row [dict get $table $name]
    set text "[::sizes::format_number [dict get $row w_um]]/[::sizes::format_number [dict get $row l_um]]"
    if {[dict get $row fingers] > 1} {
        append text " x[dict get $row fingers]"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# The benches hold the column bias inline, with copies of M1, M2 and MF that
# set REP and VF. Each copy is drawn here as the alternative's own device,
# or REP would sit at another input level than the pixel and move IF.
proc ::alternatives::replica {body table bench} {
    variable replicas
    set lines {}
    set found {}
    foreach line [split $body \n] {
        set instance [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        dict for {copy device} $replicas {
            if {![regexp "^${copy}(_\[0-9\]+)?\$" $instance]} {
                continue
            }
            set card "[dict get $table $device model] [::sizes::parameters [dict get $table $device]]"
            if {![regsub {\ssg13_lv_\w+\s+w=\S+u\s+l=\S+u(\s+ng=\S+)?\s*$} $line " $card" line]} {
                error "alternatives: $bench: cannot read the size of: $line"
            }
            dict incr found $copy
        }
        lappend lines $line
    }
    foreach copy [dict keys $replicas] {
        if {![dict exists $found $copy]} {
            error "alternatives: $bench holds no copy $copy of [dict get $replicas $copy]"
        }
    }
    return [join $lines \n]
}

proc ::alternatives::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Each bench is a circuit file of its own, sourced in turn by one ngspice
# run. The headroom bench goes first, because its control block reads its
# peak from the plot tran1, and any earlier run would take that name.
proc ::alternatives::deck {folder table corner temp} {
    variable root
    variable kit
    set header [join [spice::header $corner $temp] \n]
    set netlist [file join $folder csa.spice]
    set template [file join $root netlists csa.spice]
    write $netlist [::sizes::fill [measure::contents $template] $table $kit $template]
    set include ".include $netlist"

    set charge [replica [spice::body [file join $root benches charge.sp]] $table charge.sp]
    set headroom [replica [spice::body [file join $root benches headroom.sp]] $table headroom.sp]
    foreach bwlim {0 1} {
        write [file join $folder charge_$bwlim.cir] [join [list "* charge, bwlim $bwlim" $header \
            ".param vdd=1.2 bwlim=$bwlim" $include $charge] \n]
    }
    write [file join $folder headroom.cir] [join [list "* headroom, bwlim 0" $header \
        ".param vdd=1.2 bwlim=0" $include $headroom] \n]

    write [file join $folder stage.cir] [join [list "* gain stage" $header \
        {*}[::stage::lines $table]] \n]

    return [join [list "* csa alternative at $corner, $temp C" \
        ".control" \
        "echo \"section headroom\"" \
        "source headroom.cir" \
        "echo \"section feedback\"" \
        "source charge_0.cir" \
        "op" \
        "let overlap = @n.xcsa.xm2.nsg13_lv_nmos\[cgdol\]" \
        "let mim = @c.xcsa.xcf.c1\[capacitance\]" \
        "echo \"overlap_f = \$&overlap\"" \
        "echo \"mim_f = \$&mim\"" \
        "echo \"section charge_0\"" \
        "run" \
        "echo \"section charge_1\"" \
        "source charge_1.cir" \
        "run" \
        "echo \"section stage\"" \
        "source stage.cir" \
        "echo \"section end\"" \
        ".endc" \
        ".end"] \n]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The log is cut at its section lines, and each part must print its own
# figures once. A figure printed in another part does not count.
proc ::alternatives::sections {log} {
    variable wanted
    set parts {}
    set current {}
    foreach line [split $log \n] {
        if {[regexp {^section (\w+)\s*$} $line -> name]} {
            if {$name ni [concat [dict keys $wanted] end]} {
                error "alternatives: the log has an unknown section $name"
            }
            if {[dict exists $parts $name]} {
                error "alternatives: section $name is printed twice"
            }
            set current $name
            dict set parts $name {}
            continue
        }
        if {$current ne {}} {
            dict append parts $current "$line\n"
        }
    }
    foreach name [concat [dict keys $wanted] end] {
        if {![dict exists $parts $name]} {
            error "alternatives: the log has no section $name"
        }
    }
    return $parts
}

proc ::alternatives::figures {log} {
    variable wanted
    set parts [sections $log]
    set found {}
    dict for {section names} $wanted {
        if {[catch {measure::require [measure::values [dict get $parts $section]] $names} values]} {
            error "alternatives: section $section: $values"
        }
        foreach name $names value $values {
            dict set found $section.$name $value
        }
    }
    return [dict create \
        gain_0      [dict get $found charge_0.gain_mv_per_ke] \
        gain_1      [dict get $found charge_1.gain_mv_per_ke] \
        headroom_mv [dict get $found headroom.headroom_mv] \
        peak_v      [dict get $found headroom.peak_v] \
        knee_v      [dict get $found stage.knee_v] \
        baseline_v  [dict get $found stage.baseline_v] \
        open_gain   [dict get $found stage.open_gain] \
        overlap_ff  [expr {[dict get $found feedback.overlap_f] * 1e15}] \
        feedback_ff [expr {([dict get $found feedback.mim_f] + [dict get $found feedback.overlap_f]) * 1e15}]]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc ::alternatives::report {rows} {
    set form "%-8s  %-9s  %-9s  %6s  %6s  %8s  %6s  %8s  %6s  %7s  %7s"
    set lines [list \
        [format $form Name M1 M2 "Gain 0" "Gain 1" Headroom A0 Baseline Knee Overlap "Cf eff"] \
        [format $form {} {} {} mV/ke- mV/ke- mV {} V V fF fF]]
    foreach row $rows {
        lassign $row name first second figures
        dict with figures {}
        lappend lines [format "%-8s  %-9s  %-9s  %6.2f  %6.2f  %8.1f  %6.1f  %8.3f  %6.3f  %7.2f  %7.2f" \
            $name $first $second $gain_0 $gain_1 $headroom_mv $open_gain $baseline_v $knee_v \
            $overlap_ff $feedback_ff]
    }
    return [join $lines \n]
}

proc ::alternatives::main {arguments} {
    variable choices
    if {[llength $arguments] < 4} {
        puts stderr "usage: tclsh csa_alternatives.tcl SIZES.csv CORNER TEMP FOLDER ?ALTERNATIVE ...?"
        exit 2
    }
    set names [lassign $arguments sizes corner temp folder]
    if {[llength $names] == 0} {
        set names [dict keys $choices]
    }

    if {[catch {
        set table [::sizes::read $sizes]
        set rows {}
        foreach name $names {
            set variant [variant $table $name]
            set place [file normalize [file join $folder ${name}_${corner}_$temp]]
            file delete -force $place
            file mkdir $place
            set ::sizes::table $variant
            ::sizes::write [file join $place csa.csv]
            set log [spice::run $place deck [deck $place $variant $corner $temp]]
            lappend rows [list $name [size $variant M1] [size $variant M2] [figures $log]]
        }
        set text [report $rows]
    } message]} {
        puts stderr "csa_alternatives.tcl: $message"
        exit 1
    }

    write [file join $folder report_${corner}_$temp.txt] "corner = $corner\ntemp = $temp\n$text"
    puts "$corner $temp C, schematic"
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::alternatives::main $argv
}
