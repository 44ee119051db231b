# ----------------------------------------------------------------------------
# tables.test    gm/ID table control script, import and schema
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set tables [file join $root build tables]
source [file join $root sizer tables.tcl]
source [file join $root benches spice.tcl]

testConstraint tables [file exists [file join $tables complete]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    elkpixsize-tables-[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

proc script_lines {model} {
    return [split [::tables::script ihp-sg13g2 $model tt 27] \n]
}

proc lines_of {lines word} {
    set found {}
    foreach line $lines {
        if {[lindex $line 0] eq $word} {
            lappend found $line
        }
    }
    return $found
}

# Imports one wrdata case into a fresh in-memory table, which stays open
# as ::sweep for the test to read. A case holds VGS 0, 20 and 40 mV at VDS
# 100 and 110 mV, which is the whole grid of the sweep given here, so that
# the per-file point count holds on a short file.
proc import {name {model sg13_lv_nmos} {sign 1} {range fine}} {
    catch {::sweep close}
    sqlite3 ::sweep :memory:
    ::sweep eval [::tables::schema]
    set drains [dict get {fine {100 110} coarse {250 300}} $range]
    set sweep [dict create finger 1 length 0.5 vsb 0.2 range $range \
        gates {0 20 40} drains $drains]
    return [::tables::import_sweep ::sweep [case $name] $sweep $model $sign]
}

proc keys {order} {
    return [::sweep eval "SELECT finger_nm, length_nm, vsb_mv, vds_mv, vgs_mv FROM point
        ORDER BY vds_mv $order, vgs_mv $order LIMIT 1"]
}

proc relative {value target} {
    return [expr {abs($value / $target - 1)}]
}

# Imports one case as the first sweep file of a table's work folder, and
# returns the error and whatever the import left beside the table.
proc import_table {name} {
    set folder [file join $::scratch table]
    file delete -force $folder
    file mkdir [file join $folder work]
    file copy [case $name] [file join $folder work sweep_1.txt]
    set output [file join $folder sg13_lv_nmos_tt_27.db]
    catch {::tables::import_table ihp-sg13g2 sg13_lv_nmos tt 27 $output [file join $folder work]} message
    list [string map [list $folder FOLDER] $message] \
        [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]
}

# ----------------------------------------------------------------------------
# Kit, corners and temperatures
# ----------------------------------------------------------------------------

test tables-1.1 {an unknown kit fails naming it} -body {
    ::tables::kit nokit
} -returnCodes error -result {tables: unknown kit nokit (known: ihp-sg13g2)}

test tables-1.2 {a control script for kit nokit fails naming it} -body {
    ::tables::script nokit sg13_lv_nmos tt 27
} -returnCodes error -result {tables: unknown kit nokit (known: ihp-sg13g2)}

test tables-1.3 {an unknown corner fails naming it} -body {
    ::tables::script ihp-sg13g2 sg13_lv_nmos sf 27
} -returnCodes error -result {tables: unknown corner sf (tt, ss, ff)}

test tables-1.4 {a temperature with no table fails naming it} -body {
    ::tables::script ihp-sg13g2 sg13_lv_nmos tt 85
} -returnCodes error -result {tables: no table at 85 C (-20, 27)}

test tables-1.5 {every tabulated corner and temperature passes} -body {
    set refused {}
    foreach corner {tt ss ff} {
        foreach temp {-20 27} {
            if {[catch {::tables::check_point $corner $temp}]} {
                lappend refused "$corner $temp"
            }
        }
    }
    set refused
} -result {}

test tables-1.6 {each device type has its kit model} -body {
    list [::tables::model ihp-sg13g2 nmos] [::tables::model ihp-sg13g2 pmos]
} -result {sg13_lv_nmos sg13_lv_pmos}

# ----------------------------------------------------------------------------
# Control script
# ----------------------------------------------------------------------------

# ngspice forgets the saved device vectors at each reset, so a save line
# that came before the reset would leave every sweep after it stale.
test tables-2.1 {every reset is followed by the save line} -body {
    set lines  [script_lines sg13_lv_nmos]
    set resets [lsearch -all -exact $lines reset]
    set stale  {}
    foreach index $resets {
        if {![string match {save v(g) v(d) @n.xm.nsg13_lv_nmos\[ids\] *} [lindex $lines $index+1]]} {
            lappend stale $index
        }
    }
    list [llength $resets] $stale
} -result {60 {}}

test tables-2.2 {each finger width and length is set once, before its reset} -body {
    set lines [script_lines sg13_lv_nmos]
    set pairs {}
    foreach index [lsearch -all -exact $lines reset] {
        lappend pairs [lrange $lines $index-2 $index-1]
    }
    list [llength [lsort -unique $pairs]] [lindex $pairs 0] [lindex $pairs end]
} -result {60 {{alterparam finger=0.15} {alterparam length=0.13}} {{alterparam finger=5} {alterparam length=10}}}

test tables-2.3 {one wrdata a sweep, each to its own file} -body {
    set files [lmap line [lines_of [script_lines sg13_lv_nmos] wrdata] {lindex $line 1}]
    set named [lmap sweep [::tables::sweeps] {dict get $sweep file}]
    list [llength $files] [llength [lsort -unique $files]] [expr {$files eq $named}]
} -result {480 480 1}

test tables-2.4 {each wrdata follows its own dc sweep} -body {
    set lines  [script_lines sg13_lv_nmos]
    set orphan {}
    foreach index [lsearch -all -glob $lines {wrdata *}] {
        if {![string match {dc VG *} [lindex $lines $index-1]]} {
            lappend orphan $index
        }
    }
    set orphan
} -result {}

test tables-2.5 {wrdata writes the vectors that were saved} -body {
    set lines  [script_lines sg13_lv_nmos]
    set saved  [lsort -unique [lmap line [lines_of $lines save] {lrange $line 1 end}]]
    set writes [lsort -unique [lmap line [lines_of $lines wrdata] {lrange $line 2 end}]]
    list [llength $saved] [expr {$writes eq $saved}] [lindex $saved 0 end]
} -result {1 1 {@n.xm.nsg13_lv_nmos[cjd]}}

test tables-2.6 {an NMOS is swept positive and a PMOS negative} -body {
    set found {}
    foreach model {sg13_lv_nmos sg13_lv_pmos} {
        set lines [script_lines $model]
        lappend found [lindex [lines_of $lines dc] 0] \
            [lsort -unique [lmap line [lines_of $lines alter] {lindex $line 2}]]
    }
    set found
} -result {{dc VG 0 1.2 0.02 VD 0 0.2 0.01} {dc=-0.2 dc=-0.4 dc=-0.6 dc=0} {dc VG 0 -1.2 -0.02 VD 0 -0.2 -0.01} {dc=0 dc=0.2 dc=0.4 dc=0.6}}

test tables-2.7 {the grid starts at the kit's least finger and drops 0.18, 1.5 and 3 um} -body {
    list $::tables::finger_widths $::tables::lengths
} -result {{0.15 0.25 0.5 1 2 5} {0.13 0.25 0.35 0.5 0.75 1 2 5 8 10}}

test tables-2.8 {every finger width lies on the 10 nm grid} -body {
    set off {}
    foreach width $::tables::finger_widths {
        if {[::tables::nm $width] % 10 != 0 || abs([::tables::nm $width] - $width * 1000) > 1e-6} {
            lappend off $width
        }
    }
    set off
} -result {}

test tables-2.9 {every length that a design or trial requests is tabulated} -body {
    set missing {}
    set count 0
    foreach path [concat [glob [file join $root design *.tcl]] [list [file join $root sizer trials.tcl]]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach {line name fields} [regexp -all -inline -line {^\s*request\s+(\S+)\s+\{([^\}]*)\}} $text] {
            incr count
            if {![dict exists $fields l] || [dict get $fields l] + 0.0 ni [lmap value $::tables::lengths {expr {$value + 0.0}}]} {
                lappend missing "[file tail $path] $name"
            }
        }
    }
    list [expr {$count > 0}] $missing
} -result {1 {}}

test tables-2.10 {each sweep carries the gate and drain grid of its range} -body {
    set found {}
    foreach sweep [lrange [::tables::sweeps] 0 1] {
        set gates  [dict get $sweep gates]
        set drains [dict get $sweep drains]
        lappend found [dict get $sweep range] [llength $gates] [lindex $gates 0] [lindex $gates end] \
            [llength $drains] [lindex $drains 0] [lindex $drains end]
    }
    set found
} -result {fine 61 0 1200 21 0 200 coarse 61 0 1200 20 250 1200}

# ----------------------------------------------------------------------------
# Sweep import
# ----------------------------------------------------------------------------

test tables-3.1 {a good sweep imports every row at keys in nm and mV} -body {
    list [import tables_good.txt] [keys ASC] [keys DESC]
} -result {6 {1000 500 200 100 0} {1000 500 200 110 40}}

test tables-3.2 {the capacitances are stored as totals} -body {
    import tables_good.txt
    set channel [open [case tables_good.txt] r]
    set row [lindex [split [read $channel] \n] 1]
    close $channel
    lassign [lrange $row 7 end] cgg cgs cgd cdd vth sid sfl cgsol cgdol cjd
    ::sweep eval {SELECT cgg AS total_cgg, cgs AS total_cgs, cgd AS total_cgd, cdd AS total_cdd
        FROM point WHERE vds_mv = 100 AND vgs_mv = 0} {}
    list [expr {[relative $total_cgg [expr {$cgg + $cgsol + $cgdol}]] < 1e-12}] \
        [expr {[relative $total_cgs [expr {$cgs + $cgsol}]] < 1e-12}] \
        [expr {[relative $total_cgd [expr {$cgd + $cgdol}]] < 1e-12}] \
        [expr {[relative $total_cdd [expr {$cdd + $cgdol + $cjd}]] < 1e-12}]
} -result {1 1 1 1}

test tables-3.3 {a PMOS sweep of negative voltages imports at positive keys} -body {
    list [import tables_pmos.txt sg13_lv_pmos -1] [keys ASC] [keys DESC]
} -result {6 {1000 500 200 100 0} {1000 500 200 110 40}}

test tables-3.4 {an NMOS sweep imported as a PMOS fails naming the column} -body {
    import tables_good.txt sg13_lv_pmos -1
} -returnCodes error -match glob \
    -result {tables: *tables_good.txt has column @n.xm.nsg13_lv_nmos\[ids\] where @n.xm.nsg13_lv_pmos\[ids\] belongs}

test tables-3.5 {a short row fails naming its line} -body {
    import tables_short_row.txt
} -returnCodes error -match glob -result {tables: *tables_short_row.txt line 4 has 16 fields, not 17}

test tables-3.6 {a word in place of a number fails naming its line} -body {
    import tables_word.txt
} -returnCodes error -match glob -result {tables: *tables_word.txt line 3 holds 'abc', which is no number}

# ngspice prints nan and inf for a quantity that has no finite value.
test tables-3.7 {a nan fails naming its line} -body {
    import tables_nan.txt
} -returnCodes error -match glob -result {tables: *tables_nan.txt line 3 holds 'nan', which is no number}

test tables-3.8 {an inf fails naming its line} -body {
    import tables_inf.txt
} -returnCodes error -match glob -result {tables: *tables_inf.txt line 3 holds 'inf', which is no number}

test tables-3.9 {a header with gm and gds exchanged fails naming the column} -body {
    import tables_swapped_header.txt
} -returnCodes error -match glob \
    -result {tables: *tables_swapped_header.txt has column @n.xm.nsg13_lv_nmos\[gds\] where @n.xm.nsg13_lv_nmos\[gm\] belongs}

test tables-3.10 {a header one column short fails} -body {
    import tables_short_header.txt
} -returnCodes error -match glob -result {tables: *tables_short_header.txt has header *, not the 17 vectors asked for}

test tables-3.11 {a gate voltage off the grid fails naming its line} -body {
    import tables_vgs_off.txt
} -returnCodes error -match glob -result {tables: *tables_vgs_off.txt line 3 lies off the grid (VGS 30 mV, VDS 100 mV)}

test tables-3.12 {a drain voltage 0.4 mV off the grid passes} -body {
    import tables_vds_near.txt
} -result 6

test tables-3.13 {a drain voltage 0.6 mV off the grid fails} -body {
    import tables_vds_off.txt
} -returnCodes error -match glob -result {tables: *tables_vds_off.txt line 3 lies off the grid (VGS 20 mV, VDS 101 mV)}

test tables-3.14 {a fine sweep read as a coarse one fails} -body {
    import tables_good.txt sg13_lv_nmos 1 coarse
} -returnCodes error -match glob -result {tables: *tables_good.txt line 2 lies off the grid (VGS 0 mV, VDS 100 mV)}

test tables-3.15 {a missing sweep file fails naming it} -body {
    import tables_absent.txt
} -returnCodes error -result {tables: ngspice wrote no tables_absent.txt}

test tables-3.16 {a repeated row fails naming the file and both lines} -body {
    import tables_repeated_row.txt
} -returnCodes error -match glob \
    -result {tables: *tables_repeated_row.txt line 8 repeats the point of line 3 (VGS 20 mV, VDS 100 mV)}

test tables-3.17 {a file one row short of its sweep's grid fails naming it} -body {
    import tables_short_file.txt
} -returnCodes error -match glob -result {tables: *tables_short_file.txt holds 5 points, not the 6 of its sweep}

test tables-3.18 {a file of its header alone fails naming it} -body {
    import tables_header_only.txt
} -returnCodes error -match glob -result {tables: *tables_header_only.txt holds 0 points, not the 6 of its sweep}

# The first sweep of the build's own grid holds 61 gate and 21 drain
# voltages, so a case of six rows is short there.
test tables-3.19 {a short file fails naming it at the build's grid} -body {
    catch {::sweep close}
    sqlite3 ::sweep :memory:
    ::sweep eval [::tables::schema]
    ::tables::import_sweep ::sweep [case tables_good.txt] [lindex [::tables::sweeps] 0] sg13_lv_nmos 1
} -returnCodes error -match glob -result {tables: *tables_good.txt holds 6 points, not the 1281 of its sweep}

test tables-3.20 {a sweep already stored by another file fails naming the file} -body {
    import tables_good.txt
    ::tables::import_sweep ::sweep [case tables_vds_near.txt] \
        [dict create finger 1 length 0.5 vsb 0.2 range fine gates {0 20 40} drains {100 110}] sg13_lv_nmos 1
} -returnCodes error -match glob -result {tables: *tables_vds_near.txt: UNIQUE constraint failed: *}

test tables-3.21 {tabs, runs of blanks and CR line ends import as the good sweep} -body {
    import tables_good.txt
    set good [::sweep eval {SELECT * FROM point ORDER BY vds_mv, vgs_mv}]
    list [import tables_spaced.txt] [expr {[::sweep eval {SELECT * FROM point ORDER BY vds_mv, vgs_mv}] eq $good}]
} -result {6 1}

test tables-3.22 {a value just past 1e300 fails naming its line} -body {
    import tables_past_limit.txt
} -returnCodes error -match glob -result {tables: *tables_past_limit.txt line 4 holds '1.00000001e+300', which is no number}

test tables-3.23 {a value of -1e300 passes} -body {
    list [import tables_at_limit.txt] [::sweep onecolumn {SELECT count(*) FROM point WHERE cgg < -1e299}]
} -result {6 1}

# ----------------------------------------------------------------------------
# Schema
# ----------------------------------------------------------------------------

test tables-4.1 {the derived view gives gm/ID, gm/gds, ID/W and fT} -body {
    catch {::sweep close}
    sqlite3 ::sweep :memory:
    ::sweep eval [::tables::schema]
    ::sweep eval {INSERT INTO point VALUES (2000, 1000, 0, 600, 400,
        1e-6, 2e-5, 1e-6, 3e-6, 1e-15, 8e-16, 2e-16, 3e-16, 0.3, 1e-25, 1e-20)}
    lmap value [::sweep eval {SELECT gmid, gm_gds, id_w, ft FROM derived}] {format %.4g $value}
} -result {20 20 5e-07 3.183e+09}

# ----------------------------------------------------------------------------
# Built tables
# ----------------------------------------------------------------------------

test tables-5.1 {each built table's header matches its file name and the grid} -constraints tables -body {
    set grid [dict create \
        finger_nm [lmap value $::tables::finger_widths {::tables::nm $value}] \
        length_nm [lmap value $::tables::lengths {::tables::nm $value}] \
        vsb_mv    [lmap value $::tables::vsbs {::tables::mv $value}] \
        vds_mv    [lmap value [::tables::vds_values] {::tables::mv $value}] \
        vgs_mv    [lmap value [::tables::vgs_values] {::tables::mv $value}]]
    set wrong {}
    foreach type {nmos pmos} {
        foreach corner {tt ss ff} {
            foreach temp {-20 27} {
                set name sg13_lv_${type}_${corner}_$temp
                sqlite3 ::built [file join $tables $name.db] -readonly 1
                set meta [::built eval {SELECT key, value FROM meta}]
                ::built close
                set want [dict merge $grid [dict create device sg13_lv_$type type $type \
                    corner $corner temperature $temp]]
                dict for {key value} $want {
                    if {![dict exists $meta $key] || [dict get $meta $key] ne $value} {
                        lappend wrong "$name $key"
                    }
                }
            }
        }
    }
    set wrong
} -result {}

test tables-5.2 {a built table holds every grid point} -constraints tables -body {
    sqlite3 ::built [file join $tables sg13_lv_nmos_tt_27.db] -readonly 1
    set count [::built onecolumn {SELECT count(*) FROM point}]
    ::built close
    set count
} -result 600240

# The design review measured ID/W of one NMOS at two finger widths with
# separate ngspice runs, 1.049 and 1.606 uA/um at L 0.5 um, VGS 0.3 V,
# VDS 0.6 V, tt, 27 C. The table must give the same within 1 %.
test tables-5.3 {ID/W at 0.5 and 5 um fingers matches the review's runs} -constraints tables -body {
    sqlite3 ::built [file join $tables sg13_lv_nmos_tt_27.db] -readonly 1
    set density [::built eval {SELECT finger_nm, id_w FROM derived WHERE length_nm = 500
        AND vsb_mv = 0 AND vds_mv = 600 AND vgs_mv = 300 AND finger_nm IN (500, 5000)
        ORDER BY finger_nm}]
    ::built close
    list [expr {abs([dict get $density 500] / 1.049e-6 - 1) < 0.01}] \
        [expr {abs([dict get $density 5000] / 1.606e-6 - 1) < 0.01}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Table import
# ----------------------------------------------------------------------------

test tables-6.1 {a repeated row leaves neither a table nor its partial file} -body {
    import_table tables_repeated_row.txt
} -result {{tables: FOLDER/work/sweep_1.txt line 8 repeats the point of line 3 (VGS 20 mV, VDS 100 mV)} work}

test tables-6.2 {a short file leaves neither a table nor its partial file} -body {
    import_table tables_good.txt
} -result {{tables: FOLDER/work/sweep_1.txt holds 6 points, not the 1281 of its sweep} work}

test tables-6.3 {the build report reads back} -body {
    ::tables::read_report "ngspice-45 done\n[::tables::report t.db {points 600240 ngspice 17.1 import 9.8}]\n"
} -result {points 600240 ngspice 17.10 import 9.80}

test tables-6.4 {a build that printed no report fails} -body {
    ::tables::read_report "tables: t.db holds 600240 points"
} -returnCodes error -result {tables: 0 build reports where one belongs}

test tables-6.5 {a build that printed two reports fails} -body {
    set line [::tables::report t.db {points 6 ngspice 1 import 1}]
    ::tables::read_report "$line\n$line"
} -returnCodes error -result {tables: 2 build reports where one belongs}

test tables-6.6 {a report with a time that is no number fails} -body {
    ::tables::read_report "tables: t.db holds 6 points, ngspice nan s, import 1.00 s"
} -returnCodes error -result {tables: 0 build reports where one belongs}

test tables-6.7 {a report that gives ngspice no time fails} -body {
    ::tables::read_report [::tables::report t.db {points 6 ngspice 0.001 import 1}]
} -returnCodes error -result {tables: the build report gives the ngspice run no time}

# ----------------------------------------------------------------------------
# Narrowest finger
# ----------------------------------------------------------------------------

# The 0.15 um curve of the table must match one 0.15 um finger run alone
# within these bounds, at gm/ID 20 and 10 1/V of an NMOS at L 0.5 um, VDS
# 0.6 V, VSB 0, tt, 27 C. The 0.25 um curve reads 8 to 13 % lower in ID/W
# and 6 to 10 mV higher in VGS there, so it must fail them.
set narrow_density 0.02
set narrow_vgs     0.002

# VGS and ID/W where gm/ID falls through the target, on the side of the
# peak towards strong inversion, linear in gm/ID as the sizer reads a curve
# and geometric in ID/W. A curve is a list of {vgs id_w gmid} rows in VGS
# order.
proc crossing {curve target} {
    if {[llength $curve] < 2} {
        error "tables: a curve of [llength $curve] points has no crossing"
    }
    set peak 0
    for {set index 1} {$index < [llength $curve]} {incr index} {
        if {[lindex $curve $index 2] > [lindex $curve $peak 2]} {
            set peak $index
        }
    }
    for {set index $peak} {$index < [llength $curve] - 1} {incr index} {
        lassign [lindex $curve $index] vgs0 density0 gmid0
        lassign [lindex $curve $index+1] vgs1 density1 gmid1
        if {$gmid0 >= $target && $target >= $gmid1} {
            set share 0.0
            if {$gmid0 != $gmid1} {
                set share [expr {double($target - $gmid0) / ($gmid1 - $gmid0)}]
            }
            return [dict create \
                vgs     [expr {$vgs0 + $share * ($vgs1 - $vgs0)}] \
                density [expr {exp(log($density0) + $share * (log($density1) - log($density0)))}]]
        }
    }
    error "tables: gm/ID $target lies off the falling side of the curve"
}

# The figures of a reading outside the bounds around the reference.
proc outside {reading reference} {
    set found {}
    if {abs([dict get $reading density] / [dict get $reference density] - 1) > $::narrow_density} {
        lappend found density
    }
    if {abs([dict get $reading vgs] - [dict get $reference vgs]) > $::narrow_vgs} {
        lappend found vgs
    }
    return $found
}

proc table_curve {finger} {
    sqlite3 ::built [file join $::tables sg13_lv_nmos_tt_27.db] -readonly 1
    set rows [::built eval {SELECT vgs_mv, id_w, gmid FROM derived WHERE finger_nm = $finger
        AND length_nm = 500 AND vsb_mv = 0 AND vds_mv = 600 ORDER BY vgs_mv}]
    ::built close
    if {[llength $rows] != 3 * [llength [::tables::vgs_values]]} {
        error "tables: the table holds [expr {[llength $rows] / 3}] points of the $finger nm curve"
    }
    set curve {}
    foreach {vgs density gmid} $rows {
        lappend curve [list [expr {$vgs / 1000.0}] $density $gmid]
    }
    return $curve
}

# One 0.15 um finger swept in 1 mV steps, run once for the tests below.
proc spice_curve {} {
    if {[info exists ::narrow_curve]} {
        return $::narrow_curve
    }
    set vector @n.xm.nsg13_lv_nmos
    set deck [join [list "* one 0.15 um NMOS finger, written by tests/tables.test" \
        {*}[::spice::header tt 27] \
        "XM d g s b sg13_lv_nmos w=0.15u l=0.5u ng=1" \
        "VD d 0 0.6" \
        "VG g 0 0" \
        "VS s 0 0" \
        "VB b 0 0" \
        ".control" \
        "set wr_singlescale" \
        "save v(g) $vector\[ids\] $vector\[gm\]" \
        "dc VG 0 1.2 0.001" \
        "wrdata narrow.txt v(g) $vector\[ids\] $vector\[gm\]" \
        "quit" \
        ".endc" \
        ".end"] \n]
    set folder [file join $::scratch narrow]
    ::spice::run $folder narrow $deck
    set channel [open [file join $folder narrow.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 1201} {
        error "tables: ngspice wrote [llength $lines] points of the 0.15 um finger, not 1201"
    }
    set curve {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "tables: ngspice wrote '$line' for the 0.15 um finger"
        }
        foreach value $fields {
            if {![::tables::finite $value]} {
                error "tables: ngspice wrote '$value' for the 0.15 um finger"
            }
        }
        lassign $fields - vgs ids gm
        lappend curve [list $vgs [expr {$ids / 0.15}] [expr {$gm / $ids}]]
    }
    set ::narrow_curve $curve
    return $curve
}

set rising {{0.1 1e-7 10} {0.2 1e-6 25} {0.3 4e-6 20} {0.4 1e-5 10}}

test tables-7.1 {a crossing is read on the falling side of the peak} -body {
    set point [crossing $rising 15]
    list [format %.4f [dict get $point vgs]] [format %.4e [dict get $point density]]
} -result {0.3500 6.3246e-06}

test tables-7.2 {a crossing on a curve that only falls starts at its first row} -body {
    set point [crossing [lrange $rising 1 end] 25]
    list [format %.4f [dict get $point vgs]] [format %.4e [dict get $point density]]
} -result {0.2000 1.0000e-06}

test tables-7.3 {a gm/ID above the peak has no crossing} -body {
    crossing $rising 25.5
} -returnCodes error -result {tables: gm/ID 25.5 lies off the falling side of the curve}

test tables-7.4 {a gm/ID below the last row has no crossing} -body {
    crossing $rising 9.9
} -returnCodes error -result {tables: gm/ID 9.9 lies off the falling side of the curve}

test tables-7.5 {a curve of one row has no crossing} -body {
    crossing [lrange $rising 0 0] 10
} -returnCodes error -result {tables: a curve of 1 points has no crossing}

test tables-7.6 {ID/W just past 2 % either way is outside, just inside is not} -body {
    set reference {vgs 0.3 density 1e-6}
    lmap density {1.0201e-6 0.9799e-6 1.0199e-6 0.9801e-6} {
        outside [dict create vgs 0.3 density $density] $reference
    }
} -result {density density {} {}}

test tables-7.7 {VGS just past 2 mV either way is outside, just inside is not} -body {
    set reference {vgs 0.3 density 1e-6}
    lmap vgs {0.30201 0.29799 0.30199 0.29801} {
        outside [dict create vgs $vgs density 1e-6] $reference
    }
} -result {vgs vgs {} {}}

test tables-7.8 {the 0.15 um curve matches one 0.15 um finger at gm/ID 20 and 10} -constraints tables -body {
    set reference [spice_curve]
    set curve [table_curve 150]
    set found {}
    foreach target {20 10} {
        lappend found $target [outside [crossing $curve $target] [crossing $reference $target]]
    }
    set found
} -result {20 {} 10 {}}

test tables-7.9 {the 0.25 um curve read for that finger falls outside the bounds} -constraints tables -body {
    set reference [spice_curve]
    set curve [table_curve 250]
    set found {}
    foreach target {20 10} {
        lappend found $target [outside [crossing $curve $target] [crossing $reference $target]]
    }
    set found
} -result {20 {density vgs} 10 {density vgs}}

catch {::sweep close}
file delete -force $scratch
cleanupTests
