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
    variable most_whole   1000
    variable table        {}
    variable cellname     {}
    variable operating    {}
    variable groups       {}

    # Where the loaded design file stands, so that a later message can name
    # the file and line of a request. design is the path as given, lines
    # maps each instance, requested or fixed, to the line of the file that
    # sized it, and corner_line is the line of the corner line. All three
    # are empty until load_design runs, and a line that cannot be found is
    # left out of lines.
    variable design       {}
    variable lines        {}
    variable corner_line  {}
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

# A whole number is read in full, never clamped as scan %d clamps a long
# one to 2^63-1, so that a bound check sees the number as written.
proc ::sizes::whole {value} {
    if {![regexp {^[0-9]+$} $value]} {
        return {}
    }
    set digits [string trimleft $value 0]
    if {$digits eq {}} {
        return 0
    }
    return [expr {$digits + 0}]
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

# The line of the design file that runs the current command. source keeps
# the line of each command in its frame, and the walk goes outwards so that
# a command inside a loop or a procedure of the file gets its own line.
proc ::sizes::design_line {} {
    variable design
    if {$design eq {}} {
        return {}
    }
    set path [file normalize $design]
    for {set level [info frame]} {$level > 0} {incr level -1} {
        set frame [info frame $level]
        if {[dict get $frame type] eq "source" && [dict exists $frame file]
                && [dict get $frame file] eq $path} {
            return [dict get $frame line]
        }
    }
    return {}
}

# A new instance needs a name of one word that no line above has used.
proc ::sizes::claim {instance} {
    variable table
    variable lines
    if {![word $instance]} {
        error "sizes: instance name '$instance' is not a word of letters, digits and underscores"
    }
    if {[dict exists $table $instance]} {
        error "sizes: instance $instance is sized twice"
    }
    set line [design_line]
    if {$line ne {}} {
        dict set lines $instance $line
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
    variable most_whole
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
        if {$number > $most_whole} {
            error "sizes: instance $instance has $what $value, more than $most_whole"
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

    # A dict keeps the last of two values for one field, so a field given
    # twice is refused here before the second value can hide the first.
    set seen {}
    foreach {field value} $fields {
        if {$field in $seen} {
            error "sizes: request $instance gives field $field twice"
        }
        lappend seen $field
    }
    dict set table $instance [dict create request $fields]
}

proc ::sizes::corner {corner temp} {
    variable operating
    variable corner_line
    if {$operating ne {}} {
        error "sizes: a second corner line, after corner [join $operating { }]"
    }
    set operating   [list $corner $temp]
    set corner_line [design_line]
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
    variable design
    variable lines
    variable corner_line
    set table       {}
    set cellname    {}
    set operating   {}
    set groups      {}
    set design      {}
    set lines       {}
    set corner_line {}
    if {![file isfile $path] || ![file readable $path]} {
        error "sizes: cannot read design file $path"
    }
    set design $path
    if {[catch {namespace eval ::sizes [list source $path]} message options]} {
        set trace [dict get $options -errorinfo]
        if {[regexp {\(file "[^"]*" line ([0-9]+)\)} $trace -> line]} {
            error "$path line $line: $message"
        }
        error "$path: $message"
    }

    # The cell names the netlist, the layout and every invariant label.
    if {$cellname eq {}} {
        error "sizes: $path has no cell line"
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

# The table is read as bytes, and a byte outside printable ASCII, apart
# from the blanks that a line is trimmed of, is refused. Tcl trims a
# Unicode blank such as U+202F or a byte-order mark, which Python does not,
# so the layout's reader takes the same bytes only under this one rule.
proc ::sizes::read {path} {
    variable columns
    variable resolution
    variable most_whole
    if {![file isfile $path] || ![file readable $path]} {
        error "sizes: cannot read size table $path"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [::read $channel]
    close $channel
    set text [string map [list \r\n \n \r \n] $text]

    # bytes
    if {[regexp -indices {[^\x20-\x7e\t\n\v\f\x00]} $text found]} {
        set index [lindex $found 0]
        set line  [expr {[regexp -all {\n} [string range $text 0 $index]] + 1}]
        scan [string index $text $index] %c byte
        error "sizes: $path line $line holds byte [format 0x%02X $byte], which is not printable ASCII"
    }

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
            if {$size($what) > $most_whole} {
                error "sizes: $path line $number ($instance) has $what $value, more than $most_whole"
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
# are the nets A and B themselves. The end met first on a line names the
# inner nets, so a line that starts with B@A gives B_A_k.
proc ::sizes::chain {nets copy count} {
    set words {}
    foreach word [regexp -all -inline {\S+|\s+} $nets] {
        if {[regexp {^(\w+)@(\w+)$} $word -> near far]} {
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
        }
        append words $word
    }
    return $words
}

# The chains of one template line, each as the pair of ends that names its
# inner nets. A chain written at one end only would leave its copies
# dangling, so each A@B needs a B@A on the same line.
proc ::sizes::links {nets where} {
    set pairs {}
    set written {}
    foreach word [regexp -all -inline {\S+} $nets] {
        if {![string match *@* $word]} {
            continue
        }
        if {![regexp {^(\w+)@(\w+)$} $word -> near far] || $near eq $far} {
            error "sizes: $where has chain net '$word', which is not of the form A@B with two nets"
        }
        dict set written $near@$far 1
        if {[list $near $far] ni $pairs && [list $far $near] ni $pairs} {
            lappend pairs [list $near $far]
        }
    }
    foreach word [dict keys $written] {
        lassign [split $word @] near far
        if {![dict exists $written $far@$near]} {
            error "sizes: $where has chain net $word without its other end $far@$near"
        }
    }
    return $pairs
}

# A template line ends in {{NAME}}, where the model and sizes of instance
# NAME go. An instance with a count above one is written that many times,
# with _1, _2 ... after its name, because ngspice can drop m= on a
# subcircuit. For the same reason a template line may not add m= itself.
# The template's name, when given, heads every message.
proc ::sizes::fill {template table kit {source {}}} {
    variable kits
    set title [expr {$source eq {} ? "template" : "template $source"}]
    if {![dict exists $kits $kit]} {
        error "sizes: $title is filled for unknown kit $kit (known: [join [dict keys $kits] {, }])"
    }
    set models [dict get $kits $kit]

    # lines, placeholders and written nets
    set parsed {}
    set nets   {}
    set placed {}
    set number 0
    foreach line [split $template \n] {
        incr number
        set where "$title line $number"
        if {[regexp {^\s*\*} $line]} {
            lappend parsed [list $line]
            continue
        }
        if {![regexp {^([A-Za-z]\S*)(.*)\{\{(\w+)\}\}(.*)$} $line -> name before instance after]} {
            if {[string match *\{\{* $line]} {
                error "sizes: $where has a placeholder that does not parse: $line"
            }
            foreach word [regexp -all -inline {\S+} $line] {
                if {[regexp {\w@\w} $word]} {
                    error "sizes: $where has chain net '$word' on a line without a placeholder"
                }
                if {![dict exists $nets $word]} {
                    dict set nets $word $number
                }
            }
            lappend parsed [list $line]
            continue
        }
        if {[string match *\{\{* $before] || [string match *\{\{* $after]} {
            error "sizes: $where holds more than one placeholder: $line"
        }
        if {[regexp -nocase {(^|\s)m\s*=} $after]} {
            error "sizes: $where gives instance $instance an m= multiplier: $line"
        }
        if {[string trim $after] ne {}} {
            error "sizes: $where has words after its placeholder: $line"
        }
        if {![dict exists $table $instance]} {
            error "sizes: $where places instance $instance, which has no size"
        }
        if {[dict exists $placed $instance]} {
            error "sizes: $where places instance $instance again, after line [dict get $placed $instance]"
        }
        set model [dict get $table $instance model]
        if {$model ni $models} {
            error "sizes: $where places instance $instance of model $model, which kit $kit does not have"
        }
        set pairs [links $before $where]
        foreach word [regexp -all -inline {\S+} $before] {
            foreach net [split $word @] {
                if {![dict exists $nets $net]} {
                    dict set nets $net $number
                }
            }
        }
        dict set placed $instance $number
        lappend parsed [list $line $number $name $before $instance $after $pairs]
    }
    foreach instance [dict keys $table] {
        if {![dict exists $placed $instance]} {
            error "sizes: instance $instance is sized but not in $title"
        }
    }

    # An inner net is named after its chain's ends, so a net of that name
    # written elsewhere, or a second chain between the same ends, would be
    # joined to it without a word.
    set inner {}
    foreach entry $parsed {
        if {[llength $entry] == 1} {
            continue
        }
        lassign $entry line number name before instance after pairs
        set count [dict get $table $instance count]
        foreach pair $pairs {
            lassign $pair first last
            for {set step 1} {$step < $count} {incr step} {
                set net ${first}_${last}_$step
                if {[dict exists $nets $net]} {
                    error "sizes: $title line $number chains instance $instance through net $net, which line [dict get $nets $net] also uses"
                }
                if {[dict exists $inner $net]} {
                    error "sizes: $title line $number chains instance $instance through net $net, which the chain of line [dict get $inner $net] also uses"
                }
                dict set inner $net $number
            }
        }
    }

    # netlist
    set output {}
    foreach entry $parsed {
        if {[llength $entry] == 1} {
            lappend output [lindex $entry 0]
            continue
        }
        lassign $entry line number name before instance after pairs
        set row   [dict get $table $instance]
        set card  "[dict get $row model] [parameters $row]"
        set count [dict get $row count]
        if {$count == 1} {
            lappend output "$name[chain $before 1 1]$card$after"
        } else {
            for {set copy 1} {$copy <= $count} {incr copy} {
                lappend output "${name}_$copy[chain $before $copy $count]$card$after"
            }
        }
    }
    return [join $output \n]
}
