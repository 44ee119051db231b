# ----------------------------------------------------------------------------
# tables.tcl    gm/ID table generation with ngspice and SQLite
# ----------------------------------------------------------------------------

package provide elkpixsize::tables 0.1
package require sqlite3

namespace eval ::tables {
    variable kits {
        ihp-sg13g2 {
            models   {libs.tech ngspice models cornerMOSlv.lib}
            osdi     {libs.tech ngspice osdi}
            devices  {
                sg13_lv_nmos {type nmos sign 1}
                sg13_lv_pmos {type pmos sign -1}
            }
        }
    }
    variable corners      {tt ss ff}
    variable temperatures {-20 27}

    # grid keys
    variable finger_widths {0.15 0.25 0.5 1 2 5}
    variable lengths       {0.13 0.25 0.35 0.5 0.75 1 2 5 8 10}
    variable vgs_step      0.02
    variable vgs_top       1.2
    variable vds_fine      {0 0.2 0.01}
    variable vds_coarse    {0.25 1.2 0.05}
    variable vsbs          {0 0.2 0.4 0.6}

    # quantities read from PSP, and the columns stored
    variable vectors   {ids gm gds gmb cgg cgs cgd cdd vth sid sfl cgsol cgdol cjd}
    variable columns   {ids gm gds gmb cgg cgs cgd cdd vth sid sfl}
}

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

proc ::tables::kit {name} {
    variable kits
    if {![dict exists $kits $name]} {
        error "tables: unknown kit $name (known: [join [dict keys $kits] {, }])"
    }
    return [dict get $kits $name]
}

proc ::tables::kit_root {name} {
    global env
    kit $name
    set root /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
        set root $env(PDK_ROOT)
    }
    set folder [file join $root $name]
    if {![file isdirectory $folder]} {
        error "tables: kit $name is missing at $folder"
    }
    return $folder
}

proc ::tables::device {kitname model} {
    set devices [dict get [kit $kitname] devices]
    if {![dict exists $devices $model]} {
        error "tables: kit $kitname has no tabulated device $model (tabulated: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $model]
}

# The model of a device type, nmos or pmos, in one kit.
proc ::tables::model {kitname type} {
    dict for {model device} [dict get [kit $kitname] devices] {
        if {[dict get $device type] eq $type} {
            return $model
        }
    }
    error "tables: kit $kitname has no $type device"
}

proc ::tables::model_file {kitname} {
    return [file join [kit_root $kitname] {*}[dict get [kit $kitname] models]]
}

# The kit states no release number, so its version is the first dated
# heading of its change log.
proc ::tables::kit_version {kitname} {
    set path [file join [kit_root $kitname] CHANGELOG.md]
    if {![file readable $path]} {
        error "tables: kit $kitname has no CHANGELOG.md to date it"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^## \[([^\]]+)\] - ([0-9-]+)} $text -> release date]} {
        error "tables: $path has no dated release heading"
    }
    return "$release $date"
}

# A finite decimal. Tcl's own test of a double takes nan and inf, and
# SQLite's binding stores a NaN as an empty value, so neither may pass.
proc ::tables::finite {value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs([scan $value %g]) <= 1e300}]
}

proc ::tables::check_point {corner temp} {
    variable corners
    variable temperatures
    if {$corner ni $corners} {
        error "tables: unknown corner $corner ([join $corners {, }])"
    }
    if {$temp ni $temperatures} {
        error "tables: no table at $temp C ([join $temperatures {, }])"
    }
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

proc ::tables::steps {first last step} {
    set values {}
    set count [expr {round(($last - $first) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [expr {$first + $index * $step}]
    }
    return $values
}

proc ::tables::vds_values {} {
    variable vds_fine
    variable vds_coarse
    return [concat [steps {*}$vds_fine] [steps {*}$vds_coarse]]
}

proc ::tables::vgs_values {} {
    variable vgs_step
    variable vgs_top
    return [steps 0 $vgs_top $vgs_step]
}

# Keys are stored as whole nanometres and millivolts, which SQLite packs
# into one or two bytes, and which compare exactly.
proc ::tables::nm {um} {
    return [expr {round($um * 1000)}]
}

proc ::tables::mv {volts} {
    return [expr {round($volts * 1000)}]
}

# ----------------------------------------------------------------------------
# Control script
# ----------------------------------------------------------------------------

proc ::tables::vector {model name} {
    return "@n.xm.n$model\[$name\]"
}

# One sweep file a finger width, length, VSB and VDS range, with the gate
# and drain voltages in mV that it must hold.
proc ::tables::sweeps {} {
    variable finger_widths
    variable lengths
    variable vsbs
    variable vds_fine
    variable vds_coarse
    set gates [lmap value [vgs_values] {mv $value}]
    set drains [dict create \
        fine   [lmap value [steps {*}$vds_fine] {mv $value}] \
        coarse [lmap value [steps {*}$vds_coarse] {mv $value}]]
    set list {}
    set index 0
    foreach finger $finger_widths {
        foreach length $lengths {
            foreach vsb $vsbs {
                foreach range {fine coarse} {
                    lappend list [dict create file sweep_[incr index].txt \
                        finger $finger length $length vsb $vsb range $range \
                        gates $gates drains [dict get $drains $range]]
                }
            }
        }
    }
    return $list
}

proc ::tables::script {kitname model corner temp} {
    variable vectors
    variable vds_fine
    variable vds_coarse
    variable vgs_step
    variable vgs_top
    check_point $corner $temp
    set sign [dict get [device $kitname $model] sign]
    set names {}
    foreach name $vectors {
        lappend names [vector $model $name]
    }
    set saves "save v(g) v(d) [join $names { }]"

    set lines [list \
        "* $model at $corner, $temp C, written by sizer/tables.tcl" \
        ".lib [model_file $kitname] mos_$corner" \
        ".temp $temp" \
        ".param finger=0.5 length=0.13" \
        "XM d g s b $model w={finger*1u} l={length*1u} ng=1" \
        "VD d 0 0" \
        "VG g 0 0" \
        "VS s 0 0" \
        "VB b 0 0" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames"]

    foreach {first last step} $vds_fine break
    set fine   [format "VD %g %g %g" [expr {$sign * $first}] [expr {$sign * $last}] [expr {$sign * $step}]]
    foreach {first last step} $vds_coarse break
    set coarse [format "VD %g %g %g" [expr {$sign * $first}] [expr {$sign * $last}] [expr {$sign * $step}]]
    set gate   [format "VG 0 %g %g" [expr {$sign * $vgs_top}] [expr {$sign * $vgs_step}]]

    # ngspice forgets the saved device vectors at every reset, and a sweep
    # after it then writes one stale value down the whole column, so the
    # save line follows each reset.
    set current {}
    foreach sweep [sweeps] {
        set key [list [dict get $sweep finger] [dict get $sweep length]]
        if {$key ne $current} {
            lappend lines \
                "alterparam finger=[dict get $sweep finger]" \
                "alterparam length=[dict get $sweep length]" \
                "reset" \
                $saves
            set current $key
        }
        lappend lines "alter VB dc=[format %g [expr {-$sign * [dict get $sweep vsb]}]]"
        if {[dict get $sweep range] eq "fine"} {
            lappend lines "dc $gate $fine"
        } else {
            lappend lines "dc $gate $coarse"
        }
        lappend lines "wrdata [dict get $sweep file] v(g) v(d) [join $names { }]"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

proc ::tables::spiceinit {kitname} {
    set folder [file join [kit_root $kitname] {*}[dict get [kit $kitname] osdi]]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach library [lsort [glob -nocomplain -directory $folder *.osdi]] {
        lappend lines "osdi $library"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Import
# ----------------------------------------------------------------------------

proc ::tables::schema {} {
    variable columns
    set fields {}
    foreach name $columns {
        lappend fields "$name REAL NOT NULL"
    }
    return [join [list \
        "CREATE TABLE meta (key TEXT PRIMARY KEY, value TEXT NOT NULL);" \
        "CREATE TABLE point (finger_nm INTEGER NOT NULL, length_nm INTEGER NOT NULL,
            vsb_mv INTEGER NOT NULL, vds_mv INTEGER NOT NULL, vgs_mv INTEGER NOT NULL,
            [join $fields {, }],
            PRIMARY KEY (finger_nm, length_nm, vsb_mv, vds_mv, vgs_mv)) WITHOUT ROWID;" \
        "CREATE VIEW derived AS SELECT *,
            gm / ids                        AS gmid,
            gm / gds                        AS gm_gds,
            ids / (finger_nm * 1e-3)        AS id_w,
            gm / (6.283185307179586 * cgg)  AS ft
            FROM point;"] \n]
}

# The columns of a wrdata file, in the order ngspice writes them.
proc ::tables::staged_columns {} {
    variable vectors
    return [concat sweep vg vd $vectors]
}

# Runs of blanks become one space, and no line begins or ends with one, so
# that SQLite can split the rows on a single space. The short map does an
# ngspice file in one pass, and the long one serves a file spaced otherwise.
proc ::tables::normalise {text} {
    set text [string map {" \n " "\n" " \n" "\n" "  " " "} $text]
    while {[regexp {[\t\r\v\f]|  | \n|\n } $text]} {
        set text [string map {" \n " "\n" " \n" "\n" "\n " "\n" "  " " "
            \t " " \r " " \v " " \f " "} $text]
    }
    return $text
}

# The fields of one line of a text, counted from 1, split at the blanks
# that normalise knows. The first line is taken apart without splitting the
# whole text.
proc ::tables::fields {text number} {
    if {$number == 1} {
        set end [string first \n $text]
        if {$end >= 0} {
            set text [string range $text 0 $end-1]
        }
        return [regexp -all -inline {[^ \t\r\v\f\n]+} $text]
    }
    return [regexp -all -inline {[^ \t\r\v\f\n]+} [lindex [split $text \n] $number-1]]
}

# Reads one wrdata file into the open database. SQLite's copy loads the
# file whole into a staging table of REAL columns, where a field that SQLite
# cannot read as a number stays text. Every row must hold a finite number
# in every column, and the rows must cover the gate and drain grid of the
# sweep once each, so a cut, shifted or doubled file fails here.
proc ::tables::import_sweep {db path sweep model sign} {
    variable vectors
    if {![file readable $path]} {
        error "tables: ngspice wrote no [file tail $path]"
    }

    # header
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [string trim [read $channel]]
    close $channel
    set header [fields $text 1]
    set expected [list v-sweep v(g) v(d)]
    foreach name $vectors {
        lappend expected [vector $model $name]
    }
    if {[llength $header] != [llength $expected]} {
        error "tables: $path has header '$header', not the [llength $expected] vectors asked for"
    }
    foreach have $header want $expected {
        if {$have ne $want} {
            error "tables: $path has column $have where $want belongs"
        }
    }

    # staging table
    set staged [staged_columns]
    $db eval "CREATE TEMP TABLE IF NOT EXISTS staged ([join [lmap name $staged {string cat $name " REAL"}] {, }])"
    $db eval {DELETE FROM staged}

    # SQLite's copy commits whatever transaction is open, so the import may
    # not run inside one. The header becomes row 1, which makes each rowid
    # the line number in the file. The file is read and written as bytes,
    # so that SQLite sees what ngspice wrote.
    set channel [file tempfile scratch]
    fconfigure $channel -translation binary
    set body {}
    if {[string first \n $text] >= 0} {
        set body [string trimleft [string range $text [string first \n $text]+1 end] " "]
    }
    puts -nonewline $channel [normalise "[join $header " "]\n$body"]
    close $channel
    set failed [catch {$db copy abort staged $scratch " "} message]
    file delete $scratch
    if {$failed} {
        if {![regexp {line ([0-9]+): expected} $message -> number]} {
            error "tables: $path: $message"
        }
        error "tables: $path line $number has [llength [fields $text $number]] fields, not [llength $expected]"
    }

    # numbers and grid, line by line
    set gates  [dict get $sweep gates]
    set drains [dict get $sweep drains]
    set cases  {}
    set index  0
    foreach name $staged {
        lappend cases "WHEN typeof($name) <> 'real' OR abs($name) > 1e300 THEN [incr index]"
    }
    set keyed "SELECT rowid AS line,
        CAST(round(\$sign * vg * 1000) AS INTEGER) AS vgs,
        CAST(round(\$sign * vd * 1000) AS INTEGER) AS vds, * FROM staged WHERE rowid > 1"
    $db eval "SELECT line, vgs, vds, CASE [join $cases { }] END AS bad FROM ($keyed)
        WHERE bad IS NOT NULL OR vgs NOT IN ([join $gates ,]) OR vds NOT IN ([join $drains ,])
        ORDER BY line LIMIT 1" {
        if {$bad ne {}} {
            set value [lindex [fields $text $line] $bad-1]
            error "tables: $path line $line holds '$value', which is no number"
        }
        error "tables: $path line $line lies off the grid (VGS $vgs mV, VDS $vds mV)"
    }

    # PSP gives the overlap and junction capacitances apart from the
    # intrinsic ones, and the gate sees them all, so the stored cgg, cgs,
    # cgd and cdd are totals. fT from the intrinsic cgg alone read 39 %
    # high against an AC run.
    set finger [nm [dict get $sweep finger]]
    set length [nm [dict get $sweep length]]
    set vsb    [mv [dict get $sweep vsb]]
    set insert "INSERT INTO point (finger_nm, length_nm, vsb_mv, vds_mv, vgs_mv,
            ids, gm, gds, gmb, cgg, cgs, cgd, cdd, vth, sid, sfl)
        SELECT \$finger, \$length, \$vsb, vds, vgs,
            ids, gm, gds, gmb, cgg + cgsol + cgdol, cgs + cgsol, cgd + cgdol,
            cdd + cgdol + cjd, vth, sid, sfl
        FROM ($keyed)"

    # A point twice in the file, or already stored by another file, breaks
    # the key of the table. The file's own repeat is named by its lines.
    set points [expr {[llength $gates] * [llength $drains]}]
    set rows [$db onecolumn {SELECT count(*) FROM staged WHERE rowid > 1}]
    if {[catch {$db transaction {$db eval $insert}} message]} {
        $db eval "SELECT line, first, vgs, vds FROM (SELECT line, vgs, vds,
            min(line) OVER (PARTITION BY vgs, vds) AS first FROM ($keyed))
            WHERE line > first ORDER BY line LIMIT 1" {
            error "tables: $path line $line repeats the point of line $first (VGS $vgs mV, VDS $vds mV)"
        }
        error "tables: $path: $message"
    }
    if {$rows != $points} {
        error "tables: $path holds $rows points, not the $points of its sweep"
    }
    return $rows
}

# Runs ngspice on the whole grid and imports its sweeps. Returns the point
# count and the seconds spent in ngspice and in the import.
proc ::tables::build {kitname model corner temp output folder} {
    # an unknown point or device fails before the run
    check_point $corner $temp
    device $kitname $model

    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [spiceinit $kitname]
    close $channel
    set channel [open [file join $folder table.sp] w]
    puts $channel [script $kitname $model $corner $temp]
    close $channel

    set started [clock milliseconds]
    if {[catch {exec -ignorestderr sh -c "cd [list $folder] && ngspice -b table.sp > table.log 2>&1"} message]} {
        error "tables: ngspice failed on $folder/table.sp: $message"
    }
    set simulated [clock milliseconds]
    set channel [open [file join $folder table.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|ERROR|Fatal|FATAL)\M.*$} $log line]} {
        error "tables: $folder/table.sp: $line"
    }

    set points [import_table $kitname $model $corner $temp $output $folder]
    return [dict create points $points \
        ngspice [expr {($simulated - $started) / 1000.0}] \
        import  [expr {([clock milliseconds] - $simulated) / 1000.0}]]
}

# Imports the sweep files of one ngspice run into a new table. The database
# is written under another name and renamed at the end, so an interrupted
# or refused import never leaves a table that looks whole. For the same
# reason the partial file needs neither a journal on disk nor a sync.
proc ::tables::import_table {kitname model corner temp output folder} {
    variable finger_widths
    variable lengths
    variable vsbs
    check_point $corner $temp
    set sign [dict get [device $kitname $model] sign]

    set partial $output.partial
    file delete -force $partial
    file mkdir [file dirname $output]
    sqlite3 ::tables::db $partial
    set expected [expr {[llength [vgs_values]] * [llength [vds_values]] \
        * [llength $finger_widths] * [llength $lengths] * [llength $vsbs]}]
    set total 0
    if {[catch {
        db eval {
            PRAGMA journal_mode = MEMORY;
            PRAGMA synchronous  = OFF;
            PRAGMA temp_store   = MEMORY;
        }
        db eval [schema]
        db transaction {
            foreach {key value} [list \
                    device       $model \
                    type         [dict get [device $kitname $model] type] \
                    corner       $corner \
                    temperature  $temp \
                    model_file   [model_file $kitname] \
                    kit          $kitname \
                    kit_version  [kit_version $kitname] \
                    simulator    [simulator_version] \
                    finger_nm    [lmap value $finger_widths {nm $value}] \
                    length_nm    [lmap value $lengths {nm $value}] \
                    vsb_mv       [lmap value $vsbs {mv $value}] \
                    vds_mv       [lmap value [vds_values] {mv $value}] \
                    vgs_mv       [lmap value [vgs_values] {mv $value}]] {
                db eval {INSERT INTO meta VALUES ($key, $value)}
            }
        }
        foreach sweep [sweeps] {
            set path [file join $folder [dict get $sweep file]]
            incr total [import_sweep ::tables::db $path $sweep $model $sign]
            file delete $path
        }
        if {$total != $expected} {
            error "tables: $model $corner $temp holds $total points, not the $expected of the grid"
        }
    } message options]} {
        db close
        file delete -force $partial
        return -options $options $message
    }
    db close
    file rename -force $partial $output
    return $total
}

# The line that make_table.tcl prints for a built table, and its reading
# by the benchmark, which must find it once.
proc ::tables::report {output built} {
    return [format "tables: %s holds %d points, ngspice %.2f s, import %.2f s" $output \
        [dict get $built points] [dict get $built ngspice] [dict get $built import]]
}

proc ::tables::read_report {text} {
    set pattern {^tables: .* holds ([0-9]+) points, ngspice ([0-9]+\.[0-9]+) s, import ([0-9]+\.[0-9]+) s$}
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 4} {
        error "tables: [expr {[llength $found] / 4}] build reports where one belongs"
    }
    lassign $found -> points ngspice import
    if {$ngspice == 0} {
        error "tables: the build report gives the ngspice run no time"
    }
    return [dict create points $points ngspice $ngspice import $import]
}

proc ::tables::simulator_version {} {
    if {[catch {exec -ignorestderr ngspice -v} text]} {
        error "tables: ngspice -v failed: $text"
    }
    if {![regexp {ngspice-([0-9A-Za-z.+-]+)} $text -> version]} {
        error "tables: ngspice -v printed no version"
    }
    return "ngspice $version"
}
