# ----------------------------------------------------------------------------
# invariant.tcl    Sizer predictions against lone-device ngspice points
# ----------------------------------------------------------------------------

package provide elkpixsize::invariant 0.1

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
source [file join $here sizer.tcl]
source [file join [file dirname $here] benches spice.tcl]

namespace eval ::invariant {
    variable corners {tt 27 tt -20 ss 27 ss -20 ff 27 ff -20}
    variable limit   0.10
    variable figures {gm gds vgs}
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

# The relative error of each figure, the table's against ngspice's.
proc ::invariant::errors {predicted simulated} {
    variable figures
    set result {}
    foreach figure $figures {
        foreach {what source} [list table $predicted ngspice $simulated] {
            if {![dict exists $source $figure]} {
                error "invariant: the $what point has no $figure"
            }
            set value [dict get $source $figure]
            if {![::tables::finite $value]} {
                error "invariant: the $what point gives $figure as '$value'"
            }
        }
        set reference [dict get $simulated $figure]
        if {$reference == 0} {
            error "invariant: ngspice gives $figure as 0, so no error can be taken"
        }
        dict set result $figure [expr {([dict get $predicted $figure] - $reference) / abs($reference)}]
    }
    return $result
}

# A miss is an error beyond the limit either way.
proc ::invariant::misses {errors} {
    variable limit
    set found {}
    dict for {figure error} $errors {
        if {abs($error) > $limit} {
            lappend found $figure
        }
    }
    return $found
}

# The largest error of a list of {label figure error} records.
proc ::invariant::worst {records} {
    if {[llength $records] == 0} {
        error "invariant: no error to judge"
    }
    set best [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {abs([lindex $record 2]) > abs([lindex $best 2])} {
            set best $record
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Lone-device point
# ----------------------------------------------------------------------------

# The drain current is forced by a current-controlled source: IG puts ID
# into a control node and FG takes out the current that VD measures, so the
# only solution has the device carrying ID at the request's VDS and VSB. EG
# copies the control node onto the gate, so that gate leakage, which is
# large on this oxide at a high VGS, does not enter the balance. The device
# reports the current of its last Newton step, which at ngspice's default
# reltol lay 0.4 % from the forced one in weak inversion, so reltol is
# tightened.
proc ::invariant::deck {model sign result} {
    set lines [list "* [dict get $result model] alone, written by sizer/invariant.tcl"]
    lappend lines {*}[::spice::header [dict get $result corner] [dict get $result temp]]
    lappend lines \
        [format "XM d g s b %s w=%su l=%su ng=%d" $model \
            [::sizes::format_number [dict get $result w]] \
            [::sizes::format_number [dict get $result l]] [dict get $result fingers]] \
        [format "VD d 0 %.6g" [expr {$sign * [dict get $result vds]}]] \
        "VS s 0 0" \
        [format "VB b 0 %.6g" [expr {-$sign * [dict get $result vsb]}]] \
        [format "IG 0 x DC %.6g" [expr {$sign * [dict get $result id]}]] \
        "FG 0 x VD 1" \
        "EG g 0 x 0 1" \
        ".options reltol=1e-6" \
        [format ".nodeset v(x)=%.6g" [expr {$sign * [dict get $result vgs]}]] \
        ".control" \
        "op" \
        "print v(g) @n.xm.n$model\[gm\] @n.xm.n$model\[gds\] @n.xm.n$model\[ids\]" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# Reads the printed point. Every value must be there once and be a number.
proc ::invariant::parse {log model sign} {
    set point {}
    foreach {figure vector} [list vgs v(g) gm @n.xm.n$model\[gm\] gds @n.xm.n$model\[gds\] ids @n.xm.n$model\[ids\]] {
        set pattern "^[regsub -all {[][().@]} $vector {\\&}] = (\\S+)\\s*$"
        set found [regexp -all -inline -line $pattern $log]
        if {[llength $found] != 2} {
            error "invariant: ngspice printed $vector [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![::tables::finite $value]} {
            error "invariant: ngspice printed $vector as '$value'"
        }
        dict set point $figure $value
    }
    dict set point vgs [expr {$sign * [dict get $point vgs]}]
    return $point
}

# A drawn device whose drain junction leaks more than 0.1 % of its ID at
# the request's VDS and VSB cannot be brought to its point, which is a miss
# of that device and not a failed run.
proc ::invariant::simulate {folder name result} {
    set device [::tables::device $::sizer::kit [dict get $result model]]
    set sign   [dict get $device sign]
    set model  [dict get $result model]
    set log    [::spice::run $folder $name [deck $model $sign $result]]
    set point  [parse $log $model $sign]
    set id     [dict get $result id]
    if {abs([dict get $point ids] - $id) > 1e-3 * $id} {
        return [dict create unforced \
            "its channel carries [dict get $point ids] A, not the [format %g $id] A forced at its drain ($folder)"]
    }
    return $point
}

# ----------------------------------------------------------------------------
# Design files
# ----------------------------------------------------------------------------

# Sizes each request once at the design's corner line, then predicts the
# drawn device at every corner from that corner's table and compares. A
# request that the sizer refuses is a miss at the design's corner.
proc ::invariant::check_design {path folder} {
    variable corners
    ::sizes::load_design $path
    set cell $::sizes::cellname
    set requests [::sizes::requests]
    if {[dict size $requests] == 0} {
        return {}
    }
    set sized [::sizer::size_all]
    set records {}
    dict for {name drawn} $sized {
        if {[lindex $drawn 0] eq "refused"} {
            lassign $::sizes::operating corner temp
            lappend records [dict create label $cell.$name@${corner}_$temp refused [lindex $drawn 1]]
        }
    }
    foreach {corner temp} $corners {
        dict for {name request} $requests {
            set drawn [dict get $sized $name]
            if {[lindex $drawn 0] eq "refused"} {
                continue
            }
            dict set request corner $corner
            dict set request temp   $temp
            set request   [::sizer::check $name $request]
            set label     $cell.$name@${corner}_$temp
            if {[catch {::sizer::result $name $request [::sizer::entry $request] \
                    [dict get $drawn fingers] [dict get $drawn finger]} predicted options]} {
                if {![::sizer::refusal $options]} {
                    return -options $options $predicted
                }
                lappend records [dict create label $label refused $predicted]
                continue
            }
            set simulated [simulate [file join $folder $cell ${name}_${corner}_$temp] $name $predicted]
            if {[dict exists $simulated unforced]} {
                lappend records [dict create label $label unforced [dict get $simulated unforced]]
                continue
            }
            lappend records [dict create label $label predicted $predicted simulated $simulated \
                errors [errors $predicted $simulated]]
        }
    }
    return $records
}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

proc ::invariant::row {record} {
    if {[dict exists $record refused]} {
        return [format "%-40s The sizer gives no point: %s" \
            sizer:invariant:[dict get $record label] [dict get $record refused]]
    }
    if {[dict exists $record unforced]} {
        return [format "%-40s The lone device misses its forced current: %s" \
            sizer:invariant:[dict get $record label] [dict get $record unforced]]
    }
    set errors [dict get $record errors]
    set parts {}
    foreach figure [misses $errors] {
        set unit [dict get {gm S gds S vgs V} $figure]
        lappend parts [format "%s off by %+.1f %% (table %.4g %s, ngspice %.4g %s)" $figure \
            [expr {100 * [dict get $errors $figure]}] \
            [dict get $record predicted $figure] $unit [dict get $record simulated $figure] $unit]
    }
    return [format "%-40s %s." sizer:invariant:[dict get $record label] [join $parts ", and "]]
}

# Replaces the sizer:invariant rows of the pending list with the misses of
# this run, under its own section title. Returns the keys added and the
# keys dropped against the list as it was.
proc ::invariant::update_pending {path rows} {
    set title "# Sizer invariant misses"
    if {![file readable $path]} {
        error "invariant: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {$title ni $lines} {
        error "invariant: $path has no section line '$title'"
    }
    set before {}
    set kept {}
    foreach line $lines {
        if {[regexp {^(sizer:invariant:\S+)} $line -> key]} {
            lappend before $key
        } else {
            lappend kept $line
        }
    }
    set after {}
    foreach row $rows {
        lappend after [lindex $row 0]
    }
    set at [lsearch -exact $kept $title]
    if {[string match {# ---*} [lindex $kept [expr {$at + 1}]]]} {
        incr at
    }
    set output [concat [lrange $kept 0 $at] [list {}] $rows [lrange $kept [expr {$at + 1}] end]]
    set text [join $output \n]
    regsub -all {\n\n\n+} $text "\n\n" text
    set channel [open $path w]
    puts $channel $text
    close $channel
    set added   [lmap key $after {expr {$key in $before ? [continue] : $key}}]
    set dropped [lmap key $before {expr {$key in $after ? [continue] : $key}}]
    return [list $added $dropped]
}
