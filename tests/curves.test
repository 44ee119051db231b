# ----------------------------------------------------------------------------
# curves.test    gm/ID curve pictures and their refusals
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases]
set tables    [file join $root build tables]
set generator [file join $root sizer curves.tcl]
source [file join $root sizer tables.tcl]

testConstraint tables [file exists [file join $tables complete]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    elkpixsize-curves-[pid]]
file delete -force $scratch
file mkdir $scratch

set quantities {gm_gds id_w ft}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Builds the tiny table of curves_table.sql with the patches named, as the
# tt, 27 C table of one model in a folder of its own.
proc fixture {folder model args} {
    set folder [file join $::scratch $folder]
    file delete -force $folder
    file mkdir [file join $folder tables]
    sqlite3 ::fixture_db [file join $folder tables ${model}_tt_27.db]
    ::fixture_db eval [::tables::schema]
    foreach name [list curves_table.sql {*}$args] {
        ::fixture_db eval [contents [case $name]]
    }
    ::fixture_db close
    return $folder
}

# Runs the generator on the tables of a folder with an optional PATH, and
# returns its exit code and what it printed.
proc generate {tables folder models {path {}}} {
    set command [list [info nameofexecutable] $::generator $tables \
        [file join $folder pictures] [file join $folder work] {*}$models]
    if {$path ne {}} {
        set command [list env PATH=$path {*}$command]
    }
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc on_fixture {folder model args} {
    set folder [fixture $folder sg13_lv_nmos {*}$args]
    return [generate [file join $folder tables] $folder $model]
}

# A stand-in for gnuplot from tests/cases, first on PATH.
proc fake_gnuplot {folder name} {
    set bin [file join $::scratch $folder bin]
    file mkdir $bin
    file copy -force [case $name] [file join $bin gnuplot]
    file attributes [file join $bin gnuplot] -permissions 0755
    return $bin:$::env(PATH)
}

proc picture {folder model quantity} {
    return [file join $::scratch $folder pictures ${model}_$quantity.png]
}

# Each picture of one model, as missing, empty, png or other.
proc pictures {folder model} {
    set found {}
    foreach quantity $::quantities {
        set path [picture $folder $model $quantity]
        if {![file isfile $path]} {
            lappend found missing
            continue
        }
        set channel [open $path rb]
        set head [read $channel 8]
        close $channel
        if {[file size $path] == 0} {
            lappend found empty
        } elseif {$head eq "\x89PNG\r\n\x1a\n"} {
            lappend found png
        } else {
            lappend found other
        }
    }
    return $found
}

proc table_path {folder model} {
    return [file join $::scratch $folder tables ${model}_tt_27.db]
}

proc deck {folder model} {
    return [file join $::scratch $folder work $model.gp]
}

# The rows of one data block of a deck, each as a list of numbers.
proc block {folder model name} {
    set rows {}
    set inside 0
    foreach line [split [contents [deck $folder $model]] \n] {
        if {$line eq "\$$name << EOD"} {
            set inside 1
        } elseif {$inside && $line eq "EOD"} {
            break
        } elseif {$inside} {
            lappend rows $line
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

test curves-1.1 {the built NMOS table gives three PNG pictures of its lengths} -constraints tables -body {
    set result [generate $tables [file join $scratch built] sg13_lv_nmos]
    sqlite3 ::reference [file join $tables sg13_lv_nmos_tt_27.db] -readonly 1
    set lengths [::reference onecolumn {SELECT value FROM meta WHERE key = 'length_nm'}]
    ::reference close
    set want [lmap length $lengths {format %g [expr {$length / 1000.0}]}]
    set have [regexp -all -inline {dt [0-9] title '[^']*'} [contents [deck built sg13_lv_nmos]]]
    set have [lmap plot [lrange $have 0 [llength $lengths]-1] {string trim [lindex $plot 3] '}]
    list [lindex $result 0] [pictures built sg13_lv_nmos] \
        [expr {$have eq $want ? "meta lengths" : "$have against $want"}]
} -result {0 {png png png} {meta lengths}}

test curves-1.2 {the tiny table gives three PNG pictures and names them} -body {
    set folder [fixture tiny sg13_lv_nmos]
    set result [generate [file join $folder tables] $folder sg13_lv_nmos]
    list [lindex $result 0] [pictures tiny sg13_lv_nmos] \
        [string map [list [file join $scratch tiny pictures]/ {}] [lindex $result 1]]
} -result {0 {png png png} {curves: wrote sg13_lv_nmos_gm_gds.png
curves: wrote sg13_lv_nmos_id_w.png
curves: wrote sg13_lv_nmos_ft.png}}

test curves-1.3 {each picture holds one curve a length of the table's meta} -body {
    set folder [fixture lengths sg13_lv_nmos]
    generate [file join $folder tables] $folder sg13_lv_nmos
    set deck [contents [deck lengths sg13_lv_nmos]]
    list [regexp -all -inline {dt [0-9] title '([^']*)'} $deck] \
        [regexp -all -line {^set output '.*'$} $deck]
} -result {{{dt 1 title '0.5'} 0.5 {dt 2 title '1'} 1 {dt 1 title '0.5'} 0.5 {dt 2 title '1'} 1 {dt 1 title '0.5'} 0.5 {dt 2 title '1'} 1} 3}

test curves-1.4 {a curve runs from the gm/ID peak at VGS 0.1 V to VGS 0.6 V} -body {
    set folder [fixture peak sg13_lv_nmos]
    generate [file join $folder tables] $folder sg13_lv_nmos
    set rows [block peak sg13_lv_nmos L1000]
    list [llength $rows] [format %.4g [lindex $rows 0 0]] [format %.4g [lindex $rows end 0]]
} -result {6 31.45 5.603}

test curves-1.5 {points without a positive current are left out} -body {
    set folder [fixture no_current sg13_lv_nmos curves_no_current.sql]
    set result [generate [file join $folder tables] $folder sg13_lv_nmos]
    set rows [block no_current sg13_lv_nmos L1000]
    list [lindex $result 0] [llength $rows] [format %.4g [lindex $rows 0 0]]
} -result {0 5 28.52}

test curves-1.6 {a curve is read at finger 1 um, VSB 0 and VDS 0.6 V} -body {
    set folder [fixture point sg13_lv_nmos]
    generate [file join $folder tables] $folder sg13_lv_nmos
    sqlite3 ::reference [table_path point sg13_lv_nmos] -readonly 1
    set want [::reference eval {SELECT gmid, gm_gds, id_w, ft FROM derived
        WHERE finger_nm = 1000 AND length_nm = 500 AND vsb_mv = 0 AND vds_mv = 600 AND vgs_mv = 400}]
    ::reference close
    set have [lindex [block point sg13_lv_nmos L500] 3]
    expr {[lmap value $want {format %.6g $value}] eq $have ? "same" : "$have against $want"}
} -result same

test curves-1.7 {the PMOS table of its own name gives its pictures} -body {
    set folder [fixture own_pmos sg13_lv_pmos curves_pmos.sql]
    set result [generate [file join $folder tables] $folder sg13_lv_pmos]
    list [lindex $result 0] [pictures own_pmos sg13_lv_pmos]
} -result {0 {png png png}}

# ----------------------------------------------------------------------------
# Refused tables
# ----------------------------------------------------------------------------

test curves-2.1 {a missing table fails and names it} -body {
    set folder [file join $scratch missing]
    file mkdir [file join $folder tables]
    generate [file join $folder tables] $folder sg13_lv_nmos
} -result [list 1 "curves: the sg13_lv_nmos table at tt, 27 C is missing ([file join $scratch missing tables sg13_lv_nmos_tt_27.db]); make tables builds it"]

test curves-2.2 {a table of another corner fails} -body {
    on_fixture ss sg13_lv_nmos curves_ss.sql
} -result [list 1 "curves: table [table_path ss sg13_lv_nmos] holds corner ss, not the tt asked for"]

test curves-2.3 {a table of another temperature fails} -body {
    on_fixture cold sg13_lv_nmos curves_cold.sql
} -result [list 1 "curves: table [table_path cold sg13_lv_nmos] holds temperature -20, not the 27 asked for"]

test curves-2.4 {an NMOS file that holds the PMOS fails} -body {
    on_fixture pmos sg13_lv_nmos curves_pmos.sql
} -result [list 1 "curves: table [table_path pmos sg13_lv_nmos] holds device sg13_lv_pmos, not the sg13_lv_nmos asked for"]

test curves-2.5 {a PMOS file that holds the NMOS fails} -body {
    set folder [fixture nmos sg13_lv_pmos]
    generate [file join $folder tables] $folder sg13_lv_pmos
} -result [list 1 "curves: table [table_path nmos sg13_lv_pmos] holds device sg13_lv_nmos, not the sg13_lv_pmos asked for"]

test curves-2.6 {a table without VDS 0.6 V fails} -body {
    on_fixture no_vds sg13_lv_nmos curves_no_vds.sql
} -result [list 1 "curves: table [table_path no_vds sg13_lv_nmos] has no point at VDS 0.6 V"]

test curves-2.7 {a table without VSB 0 fails} -body {
    on_fixture no_vsb sg13_lv_nmos curves_no_vsb.sql
} -result [list 1 "curves: table [table_path no_vsb sg13_lv_nmos] has no point at VSB 0 V"]

test curves-2.8 {a table without 1 um fingers fails} -body {
    on_fixture no_finger sg13_lv_nmos curves_no_finger.sql
} -result [list 1 "curves: table [table_path no_finger sg13_lv_nmos] has no point at finger width 1 um"]

test curves-2.9 {a length of the meta without points fails} -body {
    on_fixture no_length sg13_lv_nmos curves_no_length.sql
} -result [list 1 "curves: table [table_path no_length sg13_lv_nmos] has no point at finger 1 um, L 2 um, VSB 0 V, VDS 0.6 V"]

test curves-2.10 {a table without lengths in its meta fails} -body {
    on_fixture no_lengths sg13_lv_nmos curves_no_lengths.sql
} -result [list 1 "curves: table [table_path no_lengths sg13_lv_nmos] has a garbled grid: length_nm"]

test curves-2.11 {a curve whose gm/ID peaks at its last point fails} -body {
    on_fixture rising sg13_lv_nmos curves_rising.sql
} -result [list 1 "curves: table [table_path rising sg13_lv_nmos] has no falling gm/ID range at finger 1 um, L 1 um, VSB 0 V, VDS 0.6 V"]

test curves-2.12 {a negative fT on the falling range fails} -body {
    on_fixture negative sg13_lv_nmos curves_negative_cgg.sql
} -result [list 1 "curves: table [table_path negative sg13_lv_nmos] holds ft -2.677e+09 at gm/ID 12.41 /V, finger 1 um, L 0.5 um, VSB 0 V, VDS 0.6 V, which a log axis cannot show"]

test curves-2.13 {a word in place of a current fails} -body {
    on_fixture text sg13_lv_nmos curves_text.sql
} -result [list 1 "curves: table [table_path text sg13_lv_nmos] holds 'none' as ids at VGS 0.3 V, finger 1 um, L 0.5 um, VSB 0 V, VDS 0.6 V, which is no number"]

test curves-2.14 {a file that is no table fails} -body {
    set folder [file join $scratch no_table]
    file mkdir [file join $folder tables]
    set channel [open [table_path no_table sg13_lv_nmos] w]
    puts $channel "no table"
    close $channel
    generate [file join $folder tables] $folder sg13_lv_nmos
} -result [list 1 "curves: table [table_path no_table sg13_lv_nmos] is garbled: file is not a database"]

# ----------------------------------------------------------------------------
# gnuplot
# ----------------------------------------------------------------------------

test curves-3.1 {a PATH without gnuplot fails} -body {
    set folder [fixture no_gnuplot sg13_lv_nmos]
    file mkdir [file join $folder empty]
    generate [file join $folder tables] $folder sg13_lv_nmos [file join $folder empty]
} -result {1 {curves: gnuplot is not on PATH}}

test curves-3.2 {a gnuplot run that draws nothing fails, and old pictures go} -body {
    set folder [fixture silent sg13_lv_nmos]
    file mkdir [file join $folder pictures]
    foreach quantity $quantities {
        file copy [case curves_gnuplot_silent.sh] [picture silent sg13_lv_nmos $quantity]
    }
    set result [generate [file join $folder tables] $folder sg13_lv_nmos \
        [fake_gnuplot silent curves_gnuplot_silent.sh]]
    list {*}$result [pictures silent sg13_lv_nmos]
} -result [list 1 "curves: gnuplot wrote no [picture silent sg13_lv_nmos gm_gds] from [deck silent sg13_lv_nmos]" {missing missing missing}]

test curves-3.3 {a gnuplot run that leaves a picture empty fails} -body {
    set folder [fixture empty sg13_lv_nmos]
    generate [file join $folder tables] $folder sg13_lv_nmos [fake_gnuplot empty curves_gnuplot_empty.sh]
} -result [list 1 "curves: gnuplot wrote an empty [picture empty sg13_lv_nmos gm_gds] from [deck empty sg13_lv_nmos]"]

test curves-3.4 {a gnuplot run that writes text in place of a picture fails} -body {
    set folder [fixture text_picture sg13_lv_nmos]
    generate [file join $folder tables] $folder sg13_lv_nmos [fake_gnuplot text_picture curves_gnuplot_text.sh]
} -result [list 1 "curves: [picture text_picture sg13_lv_nmos gm_gds] from [deck text_picture sg13_lv_nmos] is no PNG"]

test curves-3.5 {a gnuplot run that stops on an error fails} -body {
    set folder [fixture fails sg13_lv_nmos]
    generate [file join $folder tables] $folder sg13_lv_nmos [fake_gnuplot fails curves_gnuplot_fails.sh]
} -result [list 1 "stopped on purpose\ncurves: gnuplot failed on [deck fails sg13_lv_nmos]: child process exited abnormally"]

test curves-3.6 {too few arguments print the usage} -body {
    catch {exec [info nameofexecutable] $generator $tables $scratch 2>@1} output options
    list [lindex [dict get $options -errorcode] end] [lindex [split $output \n] 0]
} -result {2 {usage: tclsh curves.tcl TABLES PICTURES WORKFOLDER MODEL ...}}

file delete -force $scratch
cleanupTests
