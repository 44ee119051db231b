# ----------------------------------------------------------------------------
# curves.tcl    gm/ID design curves from the tables, with gnuplot
# ----------------------------------------------------------------------------

package require sqlite3

if {$argc < 4} {
    puts stderr "usage: tclsh curves.tcl TABLES PICTURES WORKFOLDER MODEL ..."
    exit 2
}
lassign $argv tables pictures work
set models [lrange $argv 3 end]

namespace eval ::curves {
    # operating point of every picture
    variable corner       tt
    variable temperature  27
    variable finger_nm    1000
    variable vsb_mv       0
    variable vds_mv       600

    # Picture name, y label, tic format and column of the derived view.
    # Each is drawn on a log axis, gm/gds too, since the PMOS reaches some
    # thousands at long L and a linear axis flattens its short lengths.
    variable quantities {
        gm_gds  {label "gm/gds"         format "%g"      column gm_gds}
        id_w    {label "ID/W (A/um)"    format "%.0s%c"  column id_w}
        ft      {label "fT (Hz)"        format "%.0s%c"  column ft}
    }
    variable footnote "make curves, sizer/curves.tcl"
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc ::curves::volts {mv} {
    return [format %g [expr {$mv / 1000.0}]]
}

proc ::curves::microns {nm} {
    return [format %g [expr {$nm / 1000.0}]]
}

# Opens one table read-only, and refuses one that names another device,
# corner or temperature than its file name asks for.
proc ::curves::open_table {tables model} {
    variable corner
    variable temperature
    set path [file join $tables ${model}_${corner}_${temperature}.db]
    if {![file isfile $path]} {
        error "curves: the $model table at $corner, $temperature C is missing ($path); make tables builds it"
    }
    if {[catch {
        sqlite3 ::curves::db $path -readonly 1
        set meta [db eval {SELECT key, value FROM meta}]
    } message]} {
        catch {db close}
        error "curves: table $path is garbled: $message"
    }
    foreach {key want} [list device $model corner $corner temperature $temperature] {
        if {![dict exists $meta $key] || [dict get $meta $key] ne $want} {
            set have [expr {[dict exists $meta $key] ? [dict get $meta $key] : "nothing"}]
            db close
            error "curves: table $path holds $key $have, not the $want asked for"
        }
    }
    set lengths [expr {[dict exists $meta length_nm] ? [dict get $meta length_nm] : {}}]
    set previous 0
    foreach length $lengths {
        if {![string is integer -strict $length] || $length <= $previous} {
            set lengths {}
            break
        }
        set previous $length
    }
    if {[llength $lengths] == 0} {
        db close
        error "curves: table $path has a garbled grid: length_nm"
    }
    return [list $path $lengths]
}

# The table must hold points at the picture's finger width, VSB and VDS,
# each on its own, so that the message names the key that is missing.
proc ::curves::check_keys {path} {
    variable finger_nm
    variable vsb_mv
    variable vds_mv
    foreach {column value text} [list \
            finger_nm $finger_nm "finger width [microns $finger_nm] um" \
            vsb_mv    $vsb_mv    "VSB [volts $vsb_mv] V" \
            vds_mv    $vds_mv    "VDS [volts $vds_mv] V"] {
        if {[db eval "SELECT count(*) FROM (SELECT 1 FROM point WHERE $column = \$value LIMIT 1)"] == 0} {
            error "curves: table $path has no point at $text"
        }
    }
}

# One VGS sweep from the gm/ID peak towards strong inversion, as rows of
# gm/ID and the quantities. The weak-inversion tail below the peak is left
# out, as the sizer searches only the falling range.
proc ::curves::curve {path length} {
    variable finger_nm
    variable vsb_mv
    variable vds_mv
    variable quantities
    set columns {}
    dict for {name quantity} $quantities {
        lappend columns [dict get $quantity column]
    }
    set where "finger [microns $finger_nm] um, L [microns $length] um, VSB [volts $vsb_mv] V, VDS [volts $vds_mv] V"
    if {[catch {
        set raw [db eval "SELECT vgs_mv, ids, gmid, [join $columns {, }] FROM derived
            WHERE finger_nm = \$finger_nm AND length_nm = \$length
            AND vsb_mv = \$vsb_mv AND vds_mv = \$vds_mv ORDER BY vgs_mv"]
    } message]} {
        error "curves: table $path is garbled: $message"
    }
    if {[llength $raw] == 0} {
        error "curves: table $path has no point at $where"
    }

    # The view divides by the current, so a point without a positive one is
    # left out before its quotients are read.
    set width [expr {[llength $columns] + 3}]
    set rows {}
    for {set index 0} {$index < [llength $raw]} {incr index $width} {
        set row [lrange $raw $index [expr {$index + $width - 1}]]
        foreach name [list ids gmid {*}$columns] value [lrange $row 1 end] {
            if {![string is double -strict $value] || abs($value) > 1e300} {
                error "curves: table $path holds '$value' as $name at VGS [volts [lindex $row 0]] V, $where, which is no number"
            }
            if {$name eq "ids" && $value <= 0} {
                break
            }
        }
        if {[lindex $row 1] > 0} {
            lappend rows [lrange $row 2 end]
        }
    }

    set peak 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 0] > [lindex $rows $peak 0]} {
            set peak $index
        }
    }
    set last $peak
    while {$last + 1 < [llength $rows] && [lindex $rows $last+1 0] < [lindex $rows $last 0]
            && [lindex $rows $last+1 0] > 0} {
        incr last
    }
    if {$last == $peak} {
        error "curves: table $path has no falling gm/ID range at $where"
    }

    # Every quantity is drawn on a log axis, which drops a point that is
    # not positive without a word, so such a point fails here.
    set rows [lrange $rows $peak $last]
    set column 0
    foreach name [dict keys $quantities] {
        incr column
        foreach row $rows {
            if {[lindex $row $column] <= 0} {
                error "curves: table $path holds $name [format %.4g [lindex $row $column]] at gm/ID [format %.4g [lindex $row 0]] /V, $where, which a log axis cannot show"
            }
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

proc ::curves::quote {text} {
    return "'[string map {' ''} $text]'"
}

proc ::curves::picture {pictures model name} {
    return [file join $pictures ${model}_$name.png]
}

# Colours run from blue at the shortest length to red at the longest, and
# every other length is dashed, so that neighbours stay apart.
proc ::curves::script {model lengths curves pictures} {
    variable corner
    variable temperature
    variable finger_nm
    variable vsb_mv
    variable vds_mv
    variable quantities
    variable footnote

    set lines [list \
        "# $model curves, written by sizer/curves.tcl" \
        "set terminal pngcairo noenhanced size 600,400 font 'sans,9' linewidth 1" \
        "set grid xtics ytics lc rgb '#dddddd'" \
        "set key outside right top title 'L (um)'" \
        "set xlabel 'gm/ID (1/V)'" \
        "set logscale y" \
        "set palette defined (0 '#1f4e9c', 0.5 '#2e9b4f', 1 '#c8341f')" \
        "unset colorbox" \
        "set label 1 [quote $footnote] at screen 0.99, 0.025 right font ',7' tc rgb '#666666'" \
        {}]

    set blocks {}
    foreach length $lengths rows $curves {
        set block "\$L$length"
        lappend blocks $block
        lappend lines "$block << EOD"
        foreach row $rows {
            lappend lines [join [lmap value $row {format %.6g $value}] " "]
        }
        lappend lines EOD {}
    }

    set title "$model, $corner, $temperature C, VDS [volts $vds_mv] V, VSB [volts $vsb_mv] V, finger [microns $finger_nm] um"
    set count [llength $lengths]
    set column 1
    dict for {name quantity} $quantities {
        incr column
        lappend lines \
            "set output [quote [picture $pictures $model $name]]" \
            "set title [quote $title]" \
            "set ylabel [quote [dict get $quantity label]]" \
            "set format y [quote [dict get $quantity format]]"
        set plots {}
        set index 0
        foreach length $lengths block $blocks {
            set fraction [expr {$count > 1 ? double($index) / ($count - 1) : 0.0}]
            lappend plots [format "%s using 1:%d with lines lc palette frac %.4f dt %d title %s" \
                $block $column $fraction [expr {$index % 2 + 1}] [quote [microns $length]]]
            incr index
        }
        lappend lines "plot [join $plots ", \\\n     "]" "unset output" {}
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Old pictures are removed first, so that a gnuplot run that writes none
# cannot leave the last run's pictures looking new.
proc ::curves::draw {tables pictures work model} {
    variable quantities
    lassign [open_table $tables $model] path lengths
    if {[catch {
        check_keys $path
        set curves [lmap length $lengths {curve $path $length}]
    } message options]} {
        db close
        return -options $options $message
    }
    db close

    if {[auto_execok gnuplot] eq {}} {
        error "curves: gnuplot is not on PATH"
    }
    file mkdir $pictures $work
    set expected [lmap name [dict keys $quantities] {picture $pictures $model $name}]
    file delete {*}$expected
    set deck [file join $work $model.gp]
    set channel [open $deck w]
    puts $channel [script $model $lengths $curves $pictures]
    close $channel

    if {[catch {exec gnuplot $deck 2>@ stderr} message]} {
        error "curves: gnuplot failed on $deck: $message"
    }
    foreach png $expected {
        if {![file isfile $png]} {
            error "curves: gnuplot wrote no $png from $deck"
        }
        if {[file size $png] == 0} {
            error "curves: gnuplot wrote an empty $png from $deck"
        }
        set channel [open $png rb]
        set signature [read $channel 8]
        close $channel
        if {$signature ne "\x89PNG\r\n\x1a\n"} {
            error "curves: $png from $deck is no PNG"
        }
    }
    return $expected
}

if {[catch {
    foreach model $models {
        foreach png [::curves::draw $tables $pictures $work $model] {
            puts "curves: wrote $png"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
