# ----------------------------------------------------------------------------
# sizes.tcl    Per-cell size tables and netlist template filling
# ----------------------------------------------------------------------------

package provide elkpixsize::sizes 0.1

namespace eval ::sizes {
    variable columns      {instance model w_um l_um fingers finger_w_um count}
    variable kits         {
        ihp-sg13g2 {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd}
    }
    variable kinds        {
        mos {sg13_lv_nmos sg13_lv_pmos}
        cap {cap_cmim}
        res {rppd}
    }
    variable resolution   0.0001
    variable finger_clean 0.3
    variable finger_grid  0.01
    variable table        {}
    variable cellname     {}
    variable operating    {}
    variable groups       {}
}

# ----------------------------------------------------------------------------
# Field checks
# ----------------------------------------------------------------------------

# Numbers are converted with scan, never handed to expr as written, because
# Tcl reads a whole number with a leading zero as octal (010 is 8). A value
# too large to count in table steps, such as 1e305 or 1e999, is refused.
proc ::sizes::decimal {value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        return {}
    }
    set number [scan $value %g]
    if {abs($number / $::sizes::resolution) > 1.7976931348623157e308} {
        return {}
    }
    return $number
}

proc ::sizes::whole {value} {
    if {![regexp {^[0-9]+$} $value]} {
        return {}
    }
    return [scan $value %d]
}

proc ::sizes::word {value} {
    return [regexp {^[A-Za-z0-9_]+$} $value]
}

# A size the table can hold is a whole number of its 0.0001 um steps.
proc ::sizes::on_step {number} {
    variable resolution
    set steps [expr {$number / $resolution}]
    return [expr {$number >= $resolution && abs($steps - round($steps)) < 1e-6}]
}

# The kit's PCells draw a finger under 0.3 um only on the 10 nm grid. The
# width is rounded to the table's step first, so that a quotient such as
# 0.87 / 3 counts as the 0.29 um it is written as.
proc ::sizes::drawable {fingerw} {
    variable resolution
    variable finger_clean
    variable finger_grid
    set steps [expr {round($fingerw / $resolution)}]
    return [expr {$steps >= round($finger_clean / $resolution)
        || $steps % round($finger_grid / $resolution) == 0}]
}

proc ::sizes::finger_rule {} {
    variable finger_clean
    variable finger_grid
    return "under $finger_clean um and off the [format %g [expr {$finger_grid * 1000}]] nm grid"
}

# ----------------------------------------------------------------------------
# Design file commands
# ----------------------------------------------------------------------------

proc ::sizes::cell {name} {
    variable table
    variable cellname
    if {$cellname ne {}} {
        error "sizes: cell $name is a second cell line after cell $cellname, and a design file sizes one cell"
    }
    if {![word $name]} {
        error "sizes: cell name '$name' is not a word"
    }
    set cellname $name
    set table {}
}

# A new instance needs a name of one word that no line above has used.
proc ::sizes::claim {instance} {
    variable table
    if {![word $instance]} {
        error "sizes: instance name '$instance' is not a word of letters, digits and underscores"
    }
    if {[dict exists $table $instance]} {
        error "sizes: instance $instance is sized twice"
    }
}

proc ::sizes::add {instance model w l fingers count} {
    variable table
    claim $instance
    dict set table $instance [row $instance $model $w $l $fingers $count]
}

# One checked row of the size table.
proc ::sizes::row {instance model w l fingers count} {
    variable resolution
    if {![word $model]} {
        error "sizes: instance $instance has no valid model ($model)"
    }
    foreach {what value} [list W $w L $l] {
        set number [decimal $value]
        if {$number eq {} || $number <= 0} {
            error "sizes: instance $instance has no valid $what ($value)"
        }
        if {![on_step $number]} {
            error "sizes: instance $instance has $what $value um, finer than the table's $resolution um"
        }
        set size($what) $number
    }
    foreach {what value} [list fingers $fingers count $count] {
        set number [whole $value]
        if {$number eq {} || $number < 1} {
            error "sizes: instance $instance needs a whole number of $what, not $value"
        }
        set size($what) $number
    }
    set fingerw [expr {$size(W) / $size(fingers)}]
    if {$fingerw < $resolution} {
        error "sizes: instance $instance has a finger width of $fingerw um, finer than the table's $resolution um"
    }
    if {![drawable $fingerw]} {
        error "sizes: instance $instance has a finger width of [format_number $fingerw] um, [finger_rule]"
    }
    return [dict create model $model w_um $size(W) l_um $size(L) \
        fingers $size(fingers) finger_w_um $fingerw count $size(count)]
}

proc ::sizes::kind {line instance model} {
    variable kinds
    set models [dict get $kinds $line]
    if {$model ni $models} {
        error "sizes: instance $instance on a $line line takes [join $models { or }], not $model"
    }
}

proc ::sizes::mos {instance args} {
    if {[llength $args] ni {4 5}} {
        error "sizes: instance $instance has no size (mos NAME MODEL W L FINGERS ?COUNT?)"
    }
    lassign $args model w l fingers count
    kind mos $instance $model
    if {$count eq {}} {
        set count 1
    }
    add $instance $model $w $l $fingers $count
}

proc ::sizes::cap {instance args} {
    if {[llength $args] ni {3 4}} {
        error "sizes: instance $instance has no size (cap NAME MODEL W L ?COUNT?)"
    }
    lassign $args model w l count
    kind cap $instance $model
    if {$count eq {}} {
        set count 1
    }
    add $instance $model $w $l 1 $count
}

proc ::sizes::res {instance args} {
    if {[llength $args] ni {3 4}} {
        error "sizes: instance $instance has no size (res NAME MODEL W L ?COUNT?)"
    }
    lassign $args model w l count
    kind res $instance $model
    if {$count eq {}} {
        set count 1
    }
    add $instance $model $w $l 1 $count
}

# A request stands in the table as a placeholder, in its place in the
# file, until the sizer gives it a size.
proc ::sizes::request {instance args} {
    variable table
    if {[llength $args] != 1} {
        error "sizes: instance $instance has no request (request NAME {FIELD VALUE ...})"
    }
    set fields [lindex $args 0]
    claim $instance
    if {[catch {dict size $fields}] || [llength $fields] == 0} {
        error "sizes: request $instance is not a list of field and value"
    }
    dict set table $instance [dict create request $fields]
}

proc ::sizes::corner {corner temp} {
    variable operating
    if {$operating ne {}} {
        error "sizes: a second corner line, after corner [join $operating { }]"
    }
    set operating [list $corner $temp]
}

proc ::sizes::group {args} {
    variable table
    variable groups
    if {[llength $args] < 2} {
        error "sizes: a group needs two requests or more, not '[join $args { }]'"
    }
    foreach instance $args {
        if {![dict exists $table $instance request]} {
            error "sizes: group member $instance is no request above the group line"
        }
        foreach others $groups {
            if {$instance in $others} {
                error "sizes: instance $instance is in two groups"
            }
        }
    }
    lappend groups $args
}

proc ::sizes::requests {} {
    variable table
    set found {}
    dict for {instance row} $table {
        if {[dict exists $row request]} {
            dict set found $instance [dict get $row request]
        }
    }
    return $found
}

# The design file runs inside this namespace, so its commands are the ones
# above. An error names the file and the line that raised it.
proc ::sizes::load_design {path} {
    variable table
    variable cellname
    variable operating
    variable groups
    set table     {}
    set cellname  {}
    set operating {}
    set groups    {}
    if {![file isfile $path] || ![file readable $path]} {
        error "sizes: cannot read design file $path"
    }
    if {[catch {namespace eval ::sizes [list source $path]} message options]} {
        set trace [dict get $options -errorinfo]
        if {[regexp {\(file "[^"]*" line ([0-9]+)\)} $trace -> line]} {
            error "$path line $line: $message"
        }
        error "$path: $message"
    }
    if {[dict size $table] == 0} {
        error "sizes: $path sizes no instance"
    }
    if {[dict size [requests]] > 0 && $operating eq {}} {
        error "sizes: $path holds requests but no corner line"
    }
    return $table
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
    if {[dict size $table] == 0} {
        error "sizes: no instance is sized, so $path is not written"
    }
    set lines [list [join $columns ,]]
    dict for {instance row} $table {
        if {[dict exists $row request]} {
            error "sizes: request $instance has no size yet, so $path is not written"
        }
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
    variable resolution
    if {![file isfile $path] || ![file readable $path]} {
        error "sizes: cannot read size table $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne [join $columns ,]} {
        error "sizes: $path has no header [join $columns ,]"
    }
    if {[llength $lines] < 2} {
        error "sizes: $path holds no instance"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns]} {
            error "sizes: $path line $number has [llength $fields] fields, not [llength $columns]"
        }
        lassign $fields instance model
        if {![word $instance]} {
            error "sizes: $path line $number has a bad instance name: '$instance'"
        }
        if {[dict exists $result $instance]} {
            error "sizes: $path line $number sizes $instance again"
        }
        if {![word $model]} {
            error "sizes: $path line $number ($instance) has a bad model: '$model'"
        }
        foreach what {w_um l_um finger_w_um} index {2 3 5} {
            set value [lindex $fields $index]
            set size($what) [decimal $value]
            if {$size($what) eq {} || $size($what) <= 0} {
                error "sizes: $path line $number ($instance) has a bad $what: $value"
            }
            if {![on_step $size($what)]} {
                error "sizes: $path line $number ($instance) has $what $value um, finer than the table's $resolution um"
            }
        }
        foreach what {fingers count} index {4 6} {
            set value [lindex $fields $index]
            set size($what) [whole $value]
            if {$size($what) eq {} || $size($what) < 1} {
                error "sizes: $path line $number ($instance) has a bad $what: $value"
            }
        }
        if {abs($size(w_um) / $size(fingers) - $size(finger_w_um)) > 1e-3} {
            error "sizes: $path line $number ($instance) finger width $size(finger_w_um) is not W over fingers"
        }
        if {![drawable $size(finger_w_um)]} {
            error "sizes: $path line $number ($instance) has finger_w_um [lindex $fields 5] um, [finger_rule]"
        }
        dict set result $instance [dict create model $model w_um $size(w_um) \
            l_um $size(l_um) fingers $size(fingers) finger_w_um $size(finger_w_um) \
            count $size(count)]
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

# Copies of a counted device join in series where a net is written A@B,
# the copy's end towards A on the chain from A to B. Copy k of N has
# A_B_(k-1) on its A side and A_B_k on its B side, and the chain's ends
# are the nets A and B themselves.
proc ::sizes::chain {nets copy count} {
    set words {}
    foreach word [regexp -all -inline {\S+|\s+} $nets] {
        if {[regexp {^(\w+)@(\w+)$} $word -> near far] && $near ne $far} {
            if {[info exists ends($far,$near)]} {
                set first $far
                set last  $near
                set step  $copy
            } else {
                set ends($near,$far) 1
                set first $near
                set last  $far
                set step  [expr {$copy - 1}]
            }
            if {$step == 0} {
                set word $first
            } elseif {$step == $count} {
                set word $last
            } else {
                set word ${first}_${last}_$step
            }
        } elseif {[string match *@* $word]} {
            error "sizes: chain net '$word' is not of the form A@B with two nets"
        }
        append words $word
    }
    return $words
}

# A template line ends in {{NAME}}, where the model and sizes of instance
# NAME go. An instance with a count above one is written that many times,
# with _1, _2 ... after its name, because ngspice can drop m= on a
# subcircuit. For the same reason a template line may not add m= itself.
proc ::sizes::fill {template table kit} {
    set models [kit_models $kit]
    set used {}
    set output {}
    set number 0
    foreach line [split $template \n] {
        incr number
        if {[regexp {^\s*\*} $line]} {
            lappend output $line
            continue
        }
        if {![regexp {^([A-Za-z]\S*)(.*)\{\{(\w+)\}\}(.*)$} $line -> name before instance after]} {
            if {[string match *\{\{* $line]} {
                error "sizes: template line $number has a placeholder that does not parse: $line"
            }
            lappend output $line
            continue
        }
        if {[string match *\{\{* $before] || [string match *\{\{* $after]} {
            error "sizes: template line $number holds more than one placeholder: $line"
        }
        if {[regexp -nocase {(^|\s)m\s*=} $after]} {
            error "sizes: template line $number gives instance $instance an m= multiplier: $line"
        }
        if {[string trim $after] ne {}} {
            error "sizes: template line $number has words after its placeholder: $line"
        }
        if {![dict exists $table $instance]} {
            error "sizes: instance $instance has no size (template line $number)"
        }
        if {$instance in $used} {
            error "sizes: instance $instance is placed twice in the template (line $number)"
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
            lappend output "$name[chain $before 1 1]$card$after"
        } else {
            for {set copy 1} {$copy <= $count} {incr copy} {
                lappend output "${name}_$copy[chain $before $copy $count]$card$after"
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
