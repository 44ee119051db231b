# ----------------------------------------------------------------------------
# measure.tcl    Bench figures from ngspice output
# ----------------------------------------------------------------------------

package provide elkpixsize::measure 0.1

namespace eval ::measure {}

# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

# Lines "name = value" as ngspice's echo and meas print them. A value that
# is not a number is kept as text, so that require names it instead of the
# figure passing as absent or zero.
proc ::measure::values {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!} $line -> name]} {
            dict set found [string tolower $name] failed
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        dict set found [string tolower $name] $value
    }
    return $found
}

proc ::measure::require {values names} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measure: $name is missing"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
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
