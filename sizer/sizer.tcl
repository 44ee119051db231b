# ----------------------------------------------------------------------------
# sizer.tcl    gm/ID table lookup and transistor sizing
# ----------------------------------------------------------------------------

package provide elkpixsize::sizer 0.1
package require sqlite3
source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval ::sizer {
    variable kit      ihp-sg13g2
    variable folder   build/tables
    variable handles  {}
    variable curves   {}
    variable serial   0

    # request and lookup fields
    variable fields {
        request {required {device l id corner temp vds vsb}     targets {gmid gm vgs}
                 optional {fingers finger count}}
        lookup  {required {device l corner temp vds vsb finger} targets {gmid vgs id_w}
                 optional {}}
    }

    # lookup columns, the width-bound ones per um of width
    variable lookup_columns {
        vgs     V
        vth     V
        id_w    A/um
        gmid    /V
        gm_gds  none
        ft      Hz
        gm_w    S/um
        gds_w   S/um
        gmb_w   S/um
        cgg_w   F/um
        cgs_w   F/um
        cgd_w   F/um
        cdd_w   F/um
        sid_w   A2/Hz/um
        sfl_w   A2/Hz/um
    }

    # finger widths are drawn on this grid
    variable finger_grid  0.01
    variable most_fingers 1000

    # how far a drawn device may lie from its target
    variable gmid_bound 0.05
    variable vgs_bound  0.010

    # curve columns after the gate voltage
    variable columns   {ids gm gds gmb cgg cgs cgd cdd vth sid sfl}
    variable extensive {ids gm gds gmb cgg cgs cgd cdd sid sfl}
}

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

proc ::sizer::setup {kitname folder} {
    if {[catch {::tables::kit $kitname}]} {
        error "sizer: unknown kit $kitname (known: [join [dict keys $::tables::kits] {, }])"
    }
    close_tables
    set ::sizer::kit    $kitname
    set ::sizer::folder $folder
}

proc ::sizer::close_tables {} {
    variable handles
    variable curves
    dict for {path entry} $handles {
        catch {[dict get $entry handle] close}
    }
    set handles {}
    set curves  {}
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

proc ::sizer::number {value} {
    if {![::tables::finite $value]} {
        return {}
    }
    return [scan $value %g]
}

proc ::sizer::bracket {grid value} {
    set last [expr {[llength $grid] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        if {$value <= [lindex $grid [expr {$index + 1}]]} {
            break
        }
    }
    set low  [lindex $grid $index]
    set high [lindex $grid [expr {min($index + 1, $last)}]]
    return [list $low $high]
}

proc ::sizer::blend {low high fraction} {
    if {$low > 0 && $high > 0} {
        return [expr {$low * pow($high / $low, $fraction)}]
    }
    return [expr {$low + ($high - $low) * $fraction}]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# A missing or garbled table is raised with its own error code, so that a
# caller that collects refused requests still fails on a table it cannot read.
proc ::sizer::table_error {message} {
    return -code error -level 2 -errorcode {SIZER TABLE} $message
}

# A request the sizer turns down is raised with a code of its own. Any other
# error, a Tcl fault included, fails the run and never reads as a refusal.
proc ::sizer::refuse {message} {
    return -code error -errorcode {SIZER REFUSED} $message
}

proc ::sizer::refusal {options} {
    return [expr {[lrange [dict get $options -errorcode] 0 1] eq {SIZER REFUSED}}]
}

proc ::sizer::model {type} {
    variable kit
    if {$type ni {nmos pmos}} {
        refuse "sizer: device $type is neither nmos nor pmos"
    }
    return [::tables::model $kit $type]
}

proc ::sizer::table_path {model corner temp} {
    variable folder
    return [file join $folder ${model}_${corner}_${temp}.db]
}

# Opens a table read-only once, and refuses one that names another device,
# corner or temperature, or whose grid does not read.
proc ::sizer::table {model corner temp} {
    variable kit
    variable handles
    variable serial
    set path [table_path $model $corner $temp]
    if {[dict exists $handles $path]} {
        return [dict get $handles $path]
    }
    if {![file isfile $path]} {
        table_error "sizer: the $model table at $corner, $temp C is missing ($path); make tables builds it"
    }
    set handle ::sizer::table[incr serial]
    if {[catch {
        sqlite3 $handle $path -readonly 1
        set meta [$handle eval {SELECT key, value FROM meta}]
    } message]} {
        catch {$handle close}
        table_error "sizer: table $path is garbled: $message"
    }
    if {![dict exists $meta device]} {
        $handle close
        table_error "sizer: table $path names no device in its meta table"
    }
    # A type or kit that is not the device's own is a garbled table, where
    # another device, corner or temperature is a table under the wrong name.
    set type [dict get [::tables::device $kit $model] type]
    foreach {key want} [list device $model corner $corner temperature $temp type $type kit $kit] {
        if {![dict exists $meta $key] || [dict get $meta $key] ne $want} {
            set have [expr {[dict exists $meta $key] ? [dict get $meta $key] : "nothing"}]
            $handle close
            if {$key in {type kit}} {
                table_error "sizer: table $path is garbled: its meta gives $key $have where $model needs $want"
            }
            table_error "sizer: table $path holds $key $have, not the $want asked for"
        }
    }
    set grid {}
    foreach key {finger_nm length_nm vsb_mv vds_mv vgs_mv} {
        set values [expr {[dict exists $meta $key] ? [dict get $meta $key] : {}}]
        set previous -1
        foreach value $values {
            if {![string is integer -strict $value] || $value <= $previous} {
                set values {}
                break
            }
            set previous $value
        }
        if {[llength $values] < 2} {
            $handle close
            table_error "sizer: table $path has a garbled grid: $key"
        }
        dict set grid $key $values
    }
    set entry [dict create path $path handle $handle model $model grid $grid]
    dict set handles $path $entry
    return $entry
}

proc ::sizer::grid {entry key} {
    return [dict get $entry grid $key]
}

# One VGS sweep, as rows of gate voltage and the columns. A row with an
# empty field, a field that is no finite number, or a missing gate voltage
# makes the table garbled.
proc ::sizer::curve {entry finger length vsb vds} {
    variable curves
    variable columns
    set path [dict get $entry path]
    set key  [list $path $finger $length $vsb $vds]
    if {[dict exists $curves $key]} {
        return [dict get $curves $key]
    }
    set handle [dict get $entry handle]
    set where "finger $finger nm, L $length nm, VSB $vsb mV, VDS $vds mV"
    if {[catch {
        set raw [$handle eval {SELECT vgs_mv, ids, gm, gds, gmb, cgg, cgs, cgd, cdd, vth, sid, sfl
            FROM point WHERE finger_nm = $finger AND length_nm = $length
            AND vsb_mv = $vsb AND vds_mv = $vds ORDER BY vgs_mv}]
    } message]} {
        table_error "sizer: table $path is garbled: $message"
    }
    set gates [grid $entry vgs_mv]
    set width [expr {[llength $columns] + 1}]
    if {[llength $raw] != [llength $gates] * $width} {
        table_error "sizer: table $path has a short curve at $where ([expr {[llength $raw] / $width}] of [llength $gates] points)"
    }
    set rows {}
    set index 0
    foreach gate $gates {
        set row [lrange $raw $index [expr {$index + $width - 1}]]
        incr index $width
        if {[lindex $row 0] ne $gate} {
            table_error "sizer: table $path has no point at VGS $gate mV, $where"
        }
        foreach name $columns value [lrange $row 1 end] {
            if {$value eq {}} {
                table_error "sizer: table $path has a short row at VGS $gate mV, $where (no $name)"
            }
            if {![::tables::finite $value]} {
                table_error "sizer: table $path holds '$value' as $name at VGS $gate mV, $where, which is no number"
            }
        }

        # A device carries no current at VDS 0 and a positive one above it,
        # so a drain current of the wrong sign is a garbled table and never
        # a target outside the curve.
        set ids [lindex $row 1]
        if {$ids < 0 || ($vds > 0 && $ids <= 0)} {
            table_error "sizer: table $path holds ids $ids A at VGS $gate mV, $where, which is garbled"
        }
        lappend rows [lreplace $row 0 0 [expr {$gate / 1000.0}]]
    }
    dict set curves $key $rows
    return $rows
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

# Finds where on one curve the target lies. gm/ID is searched linearly over
# the monotonic range from its peak towards strong inversion, VGS linearly
# and ID logarithmically. Returns the two rows and the fraction between
# them, or the range as {range LOW HIGH} when the target lies outside.
proc ::sizer::locate {rows mode target} {
    set count [llength $rows]
    switch -- $mode {
        gmid {
            set values {}
            foreach row $rows {
                lassign $row vgs ids gm
                lappend values [expr {$ids > 0 ? $gm / $ids : -1.0}]
            }
            set peak 0
            for {set index 1} {$index < $count} {incr index} {
                if {[lindex $values $index] > [lindex $values $peak]} {
                    set peak $index
                }
            }
            set last $peak
            while {$last + 1 < $count && [lindex $values [expr {$last + 1}]] < [lindex $values $last]
                    && [lindex $values [expr {$last + 1}]] > 0} {
                incr last
            }
            set high [lindex $values $peak]
            set low  [lindex $values $last]
            if {$target > $high || $target < $low || $last == $peak} {
                return [list range $low $high]
            }
            for {set index $peak} {$index < $last} {incr index} {
                set upper [lindex $values $index]
                set lower [lindex $values [expr {$index + 1}]]
                if {$target <= $upper && $target >= $lower} {
                    return [list $index [expr {($upper - $target) / ($upper - $lower)}]]
                }
            }
        }
        vgs {
            set low  [lindex $rows 0 0]
            set high [lindex $rows end 0]
            if {$target < $low || $target > $high} {
                return [list range $low $high]
            }
            for {set index 0} {$index < $count - 1} {incr index} {
                set lower [lindex $rows $index 0]
                set upper [lindex $rows [expr {$index + 1}] 0]
                if {$target <= $upper} {
                    return [list $index [expr {($target - $lower) / ($upper - $lower)}]]
                }
            }
        }
        ids {
            set low  [lindex $rows 0 1]
            set high [lindex $rows end 1]
            if {$low <= 0 || $target < $low || $target > $high} {
                return [list range $low $high]
            }
            for {set index 0} {$index < $count - 1} {incr index} {
                set lower [lindex $rows $index 1]
                set upper [lindex $rows [expr {$index + 1}] 1]
                if {$upper <= $lower} {
                    return [list range $low [lindex $rows $index 1]]
                }
                if {$target <= $upper} {
                    return [list $index [expr {log($target / $lower) / log($upper / $lower)}]]
                }
            }
        }
    }
    return [list range {} {}]
}

# The operating point of one tabulated device, with every width-bound
# quantity taken per um of finger width.
proc ::sizer::on_curve {rows mode target finger_um} {
    variable columns
    variable extensive
    if {$mode eq "density"} {
        set found [locate $rows ids [expr {$target * $finger_um}]]
    } else {
        set found [locate $rows $mode $target]
    }
    if {[lindex $found 0] eq "range"} {
        return $found
    }
    lassign $found index fraction
    set lower [lindex $rows $index]
    set upper [lindex $rows [expr {$index + 1}]]
    set point [dict create vgs [expr {[lindex $lower 0] + ([lindex $upper 0] - [lindex $lower 0]) * $fraction}]]
    foreach name $columns low [lrange $lower 1 end] high [lrange $upper 1 end] {
        set value [blend $low $high $fraction]
        if {$name in $extensive} {
            set value [expr {$value / $finger_um}]
        }
        dict set point $name $value
    }
    return [list point $point]
}

proc ::sizer::describe {mode target} {
    switch -- $mode {
        gmid    { return "gm/ID [format %.4g $target] /V" }
        vgs     { return "VGS [format %.4g $target] V" }
        density { return "ID/W [format %.4g $target] A/um" }
    }
}

proc ::sizer::range_text {mode low high} {
    switch -- $mode {
        gmid    { return "[format %.4g $low] to [format %.4g $high] /V" }
        vgs     { return "[format %.4g $low] to [format %.4g $high] V" }
        density { return "[format %.4g $low] to [format %.4g $high] A/um" }
    }
}

# Weights of the two grid points around a value, on a linear or a
# logarithmic axis.
proc ::sizer::weights {grid value scale what unit name path} {
    set first [lindex $grid 0]
    set last  [lindex $grid end]
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        refuse "sizer: $name asks for $what [format %g $value] $unit, outside the table's [format %g $first] to [format %g $last] $unit ($path)"
    }
    lassign [bracket $grid $value] low high
    if {$high == $low} {
        return [list $low 1.0]
    }
    if {$scale eq "log"} {
        set fraction [expr {log(double($value) / $low) / log(double($high) / $low)}]
    } else {
        set fraction [expr {double($value - $low) / ($high - $low)}]
    }
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    set result {}
    if {$fraction < 1.0} {
        lappend result $low [expr {1.0 - $fraction}]
    }
    if {$fraction > 0.0} {
        lappend result $high $fraction
    }
    return $result
}

# The curves between two VDS grid points, each with its weight and its VDS
# in mV. Under the first VDS above 0 the curve at VDS 0 carries no current,
# so no target can be found on it. There the two curves are blended row by
# row first, which scales ID and gm with VDS and keeps gm/ID.
proc ::sizer::curves {entry finger length bulk drains} {
    if {[llength $drains] != 4 || [lindex $drains 0] != 0} {
        set found {}
        foreach {drain weight} $drains {
            lappend found [curve $entry $finger $length $bulk $drain] $weight $drain
        }
        return $found
    }
    lassign $drains - low drain high
    set rows {}
    foreach zero [curve $entry $finger $length $bulk 0] upper [curve $entry $finger $length $bulk $drain] {
        set row [lindex $upper 0]
        foreach a [lrange $zero 1 end] b [lrange $upper 1 end] {
            lappend row [expr {$low * $a + $high * $b}]
        }
        lappend rows $row
    }
    return [list $rows 1.0 [format %.4g [expr {$high * $drain}]]]
}

# The operating point at any finger width, VDS and VSB inside the table:
# linear in VDS and VSB, logarithmic in finger width.
proc ::sizer::lookup {name entry finger_um length_um vds vsb mode target} {
    variable columns
    set path    [dict get $entry path]
    set lengths [grid $entry length_nm]
    set length  [expr {round($length_um * 1000)}]
    if {$length ni $lengths || abs($length_um * 1000 - $length) > 1e-6} {
        set list [lmap value $lengths {format %g [expr {$value / 1000.0}]}]
        refuse "sizer: $name asks for L [format %g $length_um] um, which is not tabulated ([join $list {, }] um, $path)"
    }
    set fingers [weights [grid $entry finger_nm] [expr {$finger_um * 1000}] log "finger width" nm $name $path]
    set drains  [weights [grid $entry vds_mv] [expr {$vds * 1000}] linear VDS mV $name $path]
    set bulks   [weights [grid $entry vsb_mv] [expr {$vsb * 1000}] linear VSB mV $name $path]
    if {$drains eq {0 1.0}} {
        refuse "sizer: $name asks for a drain current at VDS 0, where the device carries none ($path)"
    }

    set sum {}
    foreach {finger a} $fingers {
        foreach {bulk c} $bulks {
            foreach {rows b drain} [curves $entry $finger $length $bulk $drains] {
                set found [on_curve $rows $mode $target [expr {$finger / 1000.0}]]
                if {[lindex $found 0] eq "range"} {
                    lassign $found - low high
                    if {$mode eq "density"} {
                        set low  [expr {$low  / ($finger / 1000.0)}]
                        set high [expr {$high / ($finger / 1000.0)}]
                    }
                    refuse "sizer: $name asks for [describe $mode $target], outside the table's [range_text $mode $low $high] at finger $finger nm, L $length nm, VDS $drain mV, VSB $bulk mV ($path)"
                }
                set point  [lindex $found 1]
                set weight [expr {$a * $b * $c}]
                foreach key [concat vgs $columns] {
                    set before [expr {[dict exists $sum $key] ? [dict get $sum $key] : 0.0}]
                    dict set sum $key [expr {$before + $weight * [dict get $point $key]}]
                }
            }
        }
    }
    return $sum
}

# ----------------------------------------------------------------------------
# Requests
# ----------------------------------------------------------------------------

# The tabulated temperature of a request's corner and temperature.
proc ::sizer::operating {name corner temp {who {}}} {
    if {$who eq {}} {
        set who "request $name"
    }
    if {$corner ni $::tables::corners} {
        refuse "sizer: $who asks for corner $corner, which has no table ([join $::tables::corners {, }])"
    }
    set value [number $temp]
    set tabulated {}
    if {$value ne {}} {
        set tabulated [lsearch -inline -exact -real $::tables::temperatures $value]
    }
    if {$tabulated eq {}} {
        refuse "sizer: $who asks for $temp C, which has no table ([join $::tables::temperatures {, }] C)"
    }
    return $tabulated
}

proc ::sizer::check {name request {kind request}} {
    variable fields
    dict with fields $kind {}
    set who [expr {$kind eq "request" ? "request $name" : $name}]
    if {[catch {dict size $request}]} {
        refuse "sizer: $who is not a dict of field and value"
    }
    set seen {}
    foreach {key value} $request {
        if {$key in $seen} {
            refuse "sizer: $who gives $key twice"
        }
        lappend seen $key
    }
    foreach key [dict keys $request] {
        if {$key ni [concat $required $targets $optional]} {
            refuse "sizer: $who has an unknown field $key"
        }
    }
    foreach key $required {
        if {![dict exists $request $key]} {
            refuse "sizer: $who has no $key"
        }
    }
    set given [lmap key $targets {expr {[dict exists $request $key] ? $key : [continue]}}]
    if {[llength $given] != 1} {
        refuse "sizer: $who needs one of [join [lrange $targets 0 end-1] {, }] or [lindex $targets end], not [expr {[llength $given] ? [join $given { and }] : {none}}]"
    }
    if {[dict get $request device] ni {nmos pmos}} {
        refuse "sizer: $who asks for device [dict get $request device], which is neither nmos nor pmos"
    }

    set corner    [dict get $request corner]
    set tabulated [operating $name $corner [dict get $request temp] $who]
    set checked [dict create device [dict get $request device] corner $corner temp $tabulated]
    foreach {key least} {l positive id positive gmid positive gm positive finger positive
            id_w positive vds zero vsb zero vgs zero} {
        if {![dict exists $request $key]} {
            continue
        }
        set value [number [dict get $request $key]]
        if {$value eq {} || $value < 0 || ($least eq "positive" && $value == 0)} {
            refuse "sizer: $who has no valid $key ([dict get $request $key])"
        }
        dict set checked $key $value
    }
    if {[dict exists $request fingers]} {
        set value [dict get $request fingers]
        if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1 || [scan $value %d] > 1000} {
            refuse "sizer: $who has no valid fingers ($value)"
        }
        dict set checked fingers [scan $value %d]
    }
    # A count repeats the sized device and leaves its size alone.
    if {[dict exists $request count]} {
        set value [dict get $request count]
        if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1 || [scan $value %d] > 1000} {
            refuse "sizer: $who has no valid count ($value)"
        }
        dict set checked count [scan $value %d]
    }
    # The target as asked stays beside the gm/ID that a gm request becomes,
    # so that the drawn device is judged against it.
    set mode [lindex $given 0]
    dict set checked asked [list $mode [dict get $checked $mode]]
    if {[dict exists $checked gm]} {
        dict set checked gmid [expr {[dict get $checked gm] / [dict get $checked id]}]
        dict unset checked gm
    }
    return $checked
}

proc ::sizer::target {request} {
    foreach mode {gmid vgs} {
        if {[dict exists $request $mode]} {
            return [list $mode [dict get $request $mode]]
        }
    }
}

proc ::sizer::entry {request} {
    return [table [model [dict get $request device]] [dict get $request corner] [dict get $request temp]]
}

# The results at a drawn width, from the current density that the
# request's ID gives there.
proc ::sizer::result {name request entry fingers finger_um} {
    set w     [expr {$fingers * $finger_um}]
    set id    [dict get $request id]
    set point [lookup $name $entry $finger_um [dict get $request l] \
        [dict get $request vds] [dict get $request vsb] density [expr {$id / $w}]]
    set result [dict create \
        model   [dict get $entry model] \
        w       $w \
        l       [dict get $request l] \
        fingers $fingers \
        finger  $finger_um \
        id      $id \
        count   [expr {[dict exists $request count] ? [dict get $request count] : 1}] \
        vds     [dict get $request vds] \
        vsb     [dict get $request vsb] \
        vgs     [dict get $point vgs] \
        vth     [dict get $point vth] \
        corner  [dict get $request corner] \
        temp    [dict get $request temp]]
    foreach key {gm gds gmb cgg cgs cgd cdd sid sfl} {
        dict set result $key [expr {[dict get $point $key] * $w}]
    }
    dict set result gmid   [expr {[dict get $result gm] / $id}]
    dict set result gm_gds [expr {[dict get $result gm] / [dict get $result gds]}]
    dict set result ft     [expr {[dict get $result gm] / (2 * acos(-1) * [dict get $result cgg])}]
    return $result
}

proc ::sizer::snap {finger_um} {
    variable finger_grid
    return [expr {round($finger_um / $finger_grid) * $finger_grid}]
}

# The width that the request's target gives at one finger width.
proc ::sizer::width_at {name request entry finger_um} {
    lassign [target $request] mode value
    set point [lookup $name $entry $finger_um [dict get $request l] \
        [dict get $request vds] [dict get $request vsb] $mode $value]
    return [expr {[dict get $request id] / [dict get $point ids]}]
}

# ID/W depends on the finger width, so the width and the fingers are found
# together. For a fixed count the finger width settles in a few passes.
# Without a count, the count starts from the widest finger and only ever
# rises, since a count that moved both ways could flip between two values
# for a width just over a multiple of the widest finger.
# A finger under the least width is returned at the least width, with the
# width it wanted as a third element.
proc ::sizer::fingers_for {name request entry} {
    set least [expr {[lindex [grid $entry finger_nm] 0] / 1000.0}]
    set most  [expr {[lindex [grid $entry finger_nm] end] / 1000.0}]
    if {[dict exists $request finger]} {
        set finger [dict get $request finger]
        set w [width_at $name $request $entry $finger]
        set fingers [expr {[dict exists $request fingers] ? [dict get $request fingers]
            : max(1, round($w / $finger))}]
        return [list [bounded $name $fingers] $finger]
    }
    set w [width_at $name $request $entry $most]
    if {[dict exists $request fingers]} {
        set fingers [dict get $request fingers]
        set fixed 1
    } else {
        set fingers [bounded $name [expr {max(1, int(ceil($w / $most - 1e-9)))}]]
        set fixed 0
    }
    set finger [expr {min($most, max($least, $w / $fingers))}]
    for {set pass 0} {$pass < 100} {incr pass} {
        set w [width_at $name $request $entry $finger]
        set next [expr {$w / $fingers}]
        if {$next > $most + 1e-9} {
            if {$fixed} {
                refuse "sizer: $name sizes W [format %.4g $w] um in $fingers finger(s) of [format %.4g $next] um, over the table's widest finger $most um; it needs more fingers"
            }
            set fingers [bounded $name [expr {$fingers + 1}]]
            set finger [expr {max($least, $w / $fingers)}]
            continue
        }
        if {$next < $least - 1e-9} {
            return [list $fingers $least $next]
        }
        if {abs($next - $finger) < 1e-7 * $finger} {
            return [list $fingers $next]
        }
        set finger $next
    }
    refuse "sizer: $name found no finger width in 100 passes"
}

# How far the drawn device lies from the target that its request asked
# for, as a text, or nothing where it lies inside the bounds.
proc ::sizer::miss {request result} {
    variable gmid_bound
    variable vgs_bound
    lassign [dict get $request asked] mode asked
    switch -- $mode {
        gmid - gm {
            set have [dict get $result $mode]
            set off  [expr {$have / $asked - 1}]
            if {abs($off) <= $gmid_bound} {
                return {}
            }
            set unit [expr {$mode eq "gm" ? "S" : "/V"}]
            set what [expr {$mode eq "gm" ? "gm" : "gm/ID"}]
            return [format "%s %.4g %s against the %.4g %s asked, %+.1f %%" $what $have $unit $asked $unit [expr {100 * $off}]]
        }
        vgs {
            set have [dict get $result vgs]
            set off  [expr {$have - $asked}]
            if {abs($off) <= $vgs_bound} {
                return {}
            }
            return [format "VGS %.4f V against the %.4g V asked, %+.1f mV" $have $asked [expr {1000 * $off}]]
        }
    }
}

# A drawn device that misses its target is refused, except where the
# request fixes both its finger width and its fingers. Such a device is
# drawn as asked and carries the miss in its result. A device drawn at the
# least finger width, under the width it wanted, is refused with that
# width.
proc ::sizer::judge {name request result {under {}}} {
    set miss [miss $request $result]
    if {$miss eq {}} {
        return $result
    }
    if {$under ne {}} {
        set fingers [dict get $result fingers]
        refuse [format "sizer: %s sizes W %.4g um in %d finger(s) of %.4g um, under the table's least finger width %g um, and at that width gives %s; fewer fingers, a longer L or a higher gm/ID widen it" \
            $name [expr {$under * $fingers}] $fingers $under [dict get $result finger] $miss]
    }
    if {[dict exists $request finger] && [dict exists $request fingers]} {
        dict set result miss $miss
        return $result
    }
    refuse [format "sizer: %s drawn %.4g um wide in %d finger(s) of %.4g um gives %s" $name \
        [dict get $result w] [dict get $result fingers] [dict get $result finger] $miss]
}

proc ::sizer::bounded {name fingers} {
    variable most_fingers
    if {$fingers > $most_fingers} {
        refuse "sizer: $name needs [format %.4g $fingers] fingers, more than the $most_fingers a device may have"
    }
    return $fingers
}

# A device that would need a finger under the least tabulated width is
# drawn at that width where it still meets its target.
proc ::sizer::size {name request} {
    set request [check $name $request]
    set entry   [entry $request]
    lassign [fingers_for $name $request $entry] fingers finger under
    if {![dict exists $request finger]} {
        set finger [snap $finger]
    }
    return [judge $name $request [result $name $request $entry $fingers $finger] $under]
}

# Devices of one mirror share the narrowest finger width that any of them
# takes alone, and each takes the whole number of those fingers nearest to
# its own width.
proc ::sizer::size_group {requests} {
    set names [dict keys $requests]
    if {[llength $names] < 2} {
        refuse "sizer: a group needs two devices or more, not [join $names {, }]"
    }
    set checked {}
    set narrowest {}
    dict for {name request} $requests {
        on_behalf $name {
            set request [check $name $request]
            foreach key {fingers finger} {
                if {[dict exists $request $key]} {
                    refuse "sizer: request $name is in the group [join $names {, }] and may not set its own $key"
                }
            }
            dict set checked $name $request
            lassign [fingers_for $name $request [entry $request]] fingers finger
        }
        if {$narrowest eq {} || $finger < $narrowest} {
            set narrowest $finger
        }
    }
    set first [dict get $checked [lindex $names 0]]
    dict for {name request} $checked {
        foreach key {device l corner temp} {
            if {[dict get $request $key] ne [dict get $first $key]} {
                on_behalf $name {
                    refuse "sizer: group [join $names {, }] mixes $key [dict get $first $key] and [dict get $request $key]"
                }
            }
        }
    }
    set finger [snap $narrowest]
    set results {}
    dict for {name request} $checked {
        on_behalf $name {
            set entry [entry $request]
            set w [width_at $name $request $entry $finger]
            set fingers [bounded $name [expr {max(1, round($w / $finger))}]]
            dict set results $name [judge $name $request [result $name $request $entry $fingers $finger]]
        }
    }
    return $results
}

# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

# Any stored or derived column of one tabulated device against gm/ID, VGS
# or ID/W, through the same checks and interpolation as a request. The
# width-bound columns are per um of width at the finger width asked.
proc ::sizer::query {name fields} {
    variable lookup_columns
    set request [check $name $fields lookup]
    set entry   [entry $request]
    lassign [dict get $request asked] mode target
    if {$mode eq "id_w"} {
        set mode density
    }
    set point [lookup $name $entry [dict get $request finger] [dict get $request l] \
        [dict get $request vds] [dict get $request vsb] $mode $target]
    set found [dict create \
        vgs    [dict get $point vgs] \
        vth    [dict get $point vth] \
        id_w   [dict get $point ids] \
        gmid   [expr {[dict get $point gm] / [dict get $point ids]}] \
        gm_gds [expr {[dict get $point gm] / [dict get $point gds]}] \
        ft     [expr {[dict get $point gm] / (2 * acos(-1) * [dict get $point cgg])}]]
    foreach key {gm gds gmb cgg cgs cgd cdd sid sfl} {
        dict set found ${key}_w [dict get $point $key]
    }
    set ordered {}
    foreach {column unit} $lookup_columns {
        dict set ordered $column [dict get $found $column]
    }
    return $ordered
}

# ----------------------------------------------------------------------------
# Design files
# ----------------------------------------------------------------------------

# Where a request stands in its design file, as the head of a message.
# The loader records the file, the line of each request and of the corner
# line, and a request sized from no file gets no head.
proc ::sizer::place {name} {
    if {![info exists ::sizes::design] || $::sizes::design eq {}} {
        return {}
    }
    if {$name eq {}} {
        if {[info exists ::sizes::corner_line] && $::sizes::corner_line ne {}} {
            return "$::sizes::design line $::sizes::corner_line: "
        }
    } elseif {[info exists ::sizes::lines] && [dict exists $::sizes::lines $name]} {
        return "$::sizes::design line [dict get $::sizes::lines $name]: "
    }
    return "$::sizes::design: "
}

# Runs a script that sizes one request, so that a refusal inside it names
# that request in its error code.
proc ::sizer::on_behalf {name script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[refusal $options] && [llength [dict get $options -errorcode]] == 2} {
            dict set options -errorcode [list SIZER REFUSED $name]
        }
        return -options $options $result
    }
    return $result
}

# Sizes every request of the loaded design file at its corner line, or at
# the corner and temperature given. Each request or group is sized on its
# own, and one that the sizer refuses gets {refused MESSAGE}, with its file
# and line at the head of the message.
proc ::sizer::size_all {{corner {}} {temp {}}} {
    set from_file [expr {$corner eq {}}]
    if {$from_file} {
        lassign $::sizes::operating corner temp
    }
    set requests {}
    set results  {}
    dict for {name request} [::sizes::requests] {
        set own {}
        foreach key {corner temp} {
            if {[catch {dict exists $request $key} found] == 0 && $found} {
                set own $key
            }
        }
        if {$own ne {}} {
            dict set results $name [list refused "[place $name]sizer: request $name sets its own $own, and a design file sizes every request at its corner line"]
            continue
        }
        dict set request corner $corner
        dict set request temp   $temp
        dict set requests $name $request
    }

    # A corner line without a table refuses every request at that line.
    set head [expr {$from_file ? [place {}] : {}}]
    set unsized {}
    dict for {name request} $requests {
        if {[catch {operating $name $corner $temp} found options]} {
            if {![refusal $options]} {
                return -options $options $found
            }
            dict set results $name [list refused "$head$found"]
            lappend unsized $name
        }
    }
    foreach name $unsized {
        dict unset requests $name
    }

    set grouped {}
    foreach members $::sizes::groups {
        set group {}
        foreach name $members {
            if {[dict exists $requests $name]} {
                dict set group $name [dict get $requests $name]
            }
            lappend grouped $name
        }
        if {[dict size $group] != [llength $members]} {
            foreach name [dict keys $group] {
                dict set results $name [list refused "[place $name]sizer: request $name is not sized, since its group [join $members {, }] holds a refused request"]
            }
            continue
        }
        if {[catch {size_group $group} found options]} {
            if {![refusal $options]} {
                return -options $options $found
            }
            set culprit [lindex [dict get $options -errorcode] 2]
            foreach name $members {
                if {$culprit eq {} || $culprit eq $name} {
                    dict set results $name [list refused "[place $name]$found"]
                } else {
                    dict set results $name [list refused "[place $name]sizer: request $name is not sized, since the sizer refused $culprit of its group"]
                }
            }
        } else {
            set results [dict merge $results $found]
        }
    }
    dict for {name request} $requests {
        if {$name ni $grouped} {
            if {[catch {size $name $request} found options]} {
                if {![refusal $options]} {
                    return -options $options $found
                }
                set found [list refused "[place $name]$found"]
            }
            dict set results $name $found
        }
    }
    set ordered {}
    foreach name [dict keys [::sizes::requests]] {
        dict set ordered $name [dict get $results $name]
    }
    return $ordered
}

# Puts each result in its place in the size table. Every refusal of the
# file is gathered into one error, so that a user mends them all in one
# pass, and no size is placed. Returns the operating points.
proc ::sizer::resolve {{corner {}} {temp {}}} {
    set results [size_all $corner $temp]
    set refused {}
    dict for {name result} $results {
        if {[lindex $result 0] eq "refused"} {
            lappend refused [lindex $result 1]
        }
    }
    if {[llength $refused] > 0} {
        error [join $refused \n]
    }
    dict for {name result} $results {
        dict set ::sizes::table $name [::sizes::row $name [dict get $result model] \
            [::sizes::format_number [dict get $result w]] [dict get $result l] \
            [dict get $result fingers] [dict get $result count]]
    }
    return $results
}

# The operating point of every request, as the datasheets quote it.
proc ::sizer::write_points {points path} {
    set columns {instance model corner temp_c gmid_per_v id_a w_um l_um fingers finger_w_um
        vgs_v vds_v vsb_v gm_s gds_s cgg_f ft_hz}
    set lines [list [join $columns ,]]
    dict for {name point} $points {
        set fields [list $name [dict get $point model] [dict get $point corner] [dict get $point temp]]
        lappend fields [format %.3f [dict get $point gmid]] [format %.4e [dict get $point id]]
        lappend fields [::sizes::format_number [dict get $point w]] [::sizes::format_number [dict get $point l]]
        lappend fields [dict get $point fingers] [::sizes::format_number [dict get $point finger]]
        foreach key {vgs vds vsb} {
            lappend fields [format %.4f [dict get $point $key]]
        }
        foreach key {gm gds cgg ft} {
            lappend fields [format %.4e [dict get $point $key]]
        }
        lappend lines [join $fields ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
