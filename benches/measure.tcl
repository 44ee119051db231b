# ----------------------------------------------------------------------------
# measure.tcl    Bench figures from ngspice output
# ----------------------------------------------------------------------------

package provide elkpixsize::measure 0.1

namespace eval ::measure {
    variable twice {printed twice}
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::measure::contents {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

# A figure line is "name = value" alone, as echo prints it, or followed only
# by the fields that meas adds (at=, targ= trig=, from= to=). Other lines
# with an equals sign, such as ngspice's closing "Stack = 0 bytes.", are no
# figures. A value that is not a number is kept as text, so that require
# names it instead of the figure passing as absent or zero.
proc ::measure::values {text} {
    variable twice
    set line_form {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(?:\s+(?:at|targ|trig|from|to)\s*=\s*\S+)*\s*$}
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!} $line -> name]} {
            set value failed
        } elseif {![regexp $line_form $line -> name value]} {
            continue
        }
        set name [string tolower $name]

        # A repeated figure keeps a mark with a blank in it, which no
        # printed value can hold, and require refuses it.
        if {[dict exists $found $name]} {
            set value $twice
        }
        dict set found $name $value
    }
    return $found
}

# A finite decimal with no leading zero before another digit. Tcl's own
# test would pass INF and NaN, which ngspice prints for an overflowed let,
# and would read 0x10 as hexadecimal and 007 as octal.
proc ::measure::figure {value} {
    if {![regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs([scan $value %g]) <= 1.7976931348623157e308}]
}

proc ::measure::require {values names} {
    variable twice
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measure: $name is missing"
        }
        set value [dict get $values $name]
        if {$value eq $twice} {
            error "measure: $name is printed twice"
        }
        if {![figure $value]} {
            error "measure: $name is not a number: $value"
        }
        lappend result $value
    }
    return $result
}

# ----------------------------------------------------------------------------
# Straight-line fit and non-linearity
# ----------------------------------------------------------------------------

proc ::measure::fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "measure: fit needs as many x as y values"
    }
    if {$count < 3} {
        error "measure: fit needs at least three points, got $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        foreach value [list $x $y] {
            if {![string is double -strict $value]} {
                error "measure: fit point $value is not a number"
            }
        }
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "measure: fit needs at least two distinct x values"
    }
    set slope     [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# Worst deviation from the least-squares line, in percent of the y range.
proc ::measure::inl_pct {xs ys} {
    lassign [fit $xs $ys] slope intercept
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$high <= $low} {
        error "measure: non-linearity needs a y range above zero"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - ($slope * $x + $intercept))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [expr {100.0 * $worst / ($high - $low)}]
}
