# ----------------------------------------------------------------------------
# sizes.tcl    Per-cell size tables and netlist template filling
# ----------------------------------------------------------------------------

package provide elkpixsize::sizes 0.1

namespace eval ::sizes {
    variable columns {instance model w_um l_um fingers finger_w_um count}
    variable kits    {
        ihp-sg13g2 {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd}
    }
    variable table   {}
    variable cellname {}
}

# ----------------------------------------------------------------------------
# Design file commands
# ----------------------------------------------------------------------------

proc ::sizes::cell {name} {
    variable table
    variable cellname
    set cellname $name
    set table {}
}

proc ::sizes::add {instance model w l fingers count} {
    variable table
    if {[dict exists $table $instance]} {
        error "sizes: instance $instance is sized twice"
    }
    foreach {what value} [list W $w L $l fingers $fingers count $count] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes: instance $instance has no valid $what ($value)"
        }
    }
    if {![string is integer -strict $fingers] || ![string is integer -strict $count]} {
        error "sizes: instance $instance needs whole fingers and count"
    }
    dict set table $instance [dict create model $model w_um $w l_um $l \
        fingers $fingers finger_w_um [expr {double($w) / $fingers}] count $count]
}

proc ::sizes::mos {instance model w l fingers {count 1}} {
    add $instance $model $w $l $fingers $count
}

proc ::sizes::cap {instance model w l {count 1}} {
    add $instance $model $w $l 1 $count
}

proc ::sizes::res {instance model w l {count 1}} {
    add $instance $model $w $l 1 $count
}

# ----------------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------------

proc ::sizes::format_number {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc ::sizes::write {path} {
    variable table
    variable columns
    set lines [list [join $columns ,]]
    dict for {instance row} $table {
        set fields [list $instance [dict get $row model]]
        foreach key {w_um l_um} {
            lappend fields [format_number [dict get $row $key]]
        }
        lappend fields [dict get $row fingers]
        lappend fields [format_number [dict get $row finger_w_um]]
        lappend fields [dict get $row count]
        lappend lines [join $fields ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::sizes::read {path} {
    variable columns
    if {![file readable $path]} {
        error "sizes: cannot read size table $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne [join $columns ,]} {
        error "sizes: $path has no header [join $columns ,]"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns]} {
            error "sizes: $path line $number has [llength $fields] fields, not [llength $columns]"
        }
        lassign $fields instance model w l fingers fingerw count
        foreach {what value} [list w_um $w l_um $l finger_w_um $fingerw] {
            if {![string is double -strict $value] || $value <= 0} {
                error "sizes: $path line $number ($instance) has a bad $what: $value"
            }
        }
        foreach {what value} [list fingers $fingers count $count] {
            if {![string is integer -strict $value] || $value < 1} {
                error "sizes: $path line $number ($instance) has a bad $what: $value"
            }
        }
        if {abs($w / $fingers - $fingerw) > 1e-3} {
            error "sizes: $path line $number ($instance) finger width $fingerw is not W over fingers"
        }
        dict set result $instance [dict create model $model w_um $w l_um $l \
            fingers $fingers finger_w_um $fingerw count $count]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Template filling
# ----------------------------------------------------------------------------

proc ::sizes::kit_models {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "sizes: unknown kit $kit (known: [join [dict keys $kits] {, }])"
    }
    return [dict get $kits $kit]
}

proc ::sizes::parameters {row} {
    set w [format_number [dict get $row w_um]]
    set l [format_number [dict get $row l_um]]
    switch -glob -- [dict get $row model] {
        sg13_*  { return "w=${w}u l=${l}u ng=[dict get $row fingers]" }
        default { return "w=${w}u l=${l}u" }
    }
}

# A template line holds {{NAME}} where the model and sizes of instance NAME
# go. An instance with a count above one is written that many times, with
# _1, _2 ... after its name, because ngspice can drop m= on a subcircuit.
proc ::sizes::fill {template table kit} {
    set models [kit_models $kit]
    set used {}
    set output {}
    set number 0
    foreach line [split $template \n] {
        incr number
        if {![regexp {^(\S+)(.*)\{\{(\w+)\}\}(.*)$} $line -> name before instance after]} {
            if {[string match *\{\{* $line]} {
                error "sizes: template line $number has a placeholder that does not parse: $line"
            }
            lappend output $line
            continue
        }
        if {![dict exists $table $instance]} {
            error "sizes: instance $instance has no size (template line $number)"
        }
        set row [dict get $table $instance]
        set model [dict get $row model]
        if {$model ni $models} {
            error "sizes: instance $instance uses $model, which kit $kit does not have"
        }
        lappend used $instance
        set card "$model [parameters $row]"
        set count [dict get $row count]
        if {$count == 1} {
            lappend output "$name$before$card$after"
        } else {
            for {set copy 1} {$copy <= $count} {incr copy} {
                lappend output "${name}_$copy$before$card$after"
            }
        }
    }
    foreach instance [dict keys $table] {
        if {$instance ni $used} {
            error "sizes: instance $instance is sized but not in the template"
        }
    }
    return [join $output \n]
}
