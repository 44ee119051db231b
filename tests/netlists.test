# ----------------------------------------------------------------------------
# netlists.test    Built cell netlists hold kit devices only
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sizer sizes.tcl]

# ----------------------------------------------------------------------------
# Netlist check
# ----------------------------------------------------------------------------

# Returns one line for each fault. Continuation lines are joined to their
# instance first, so an m= after a + is found too.
proc netlist_faults {path} {
    if {![file readable $path]} {
        return [list "cannot read $path"]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $logical] > 0} {
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
        } else {
            lappend logical [list $number $line]
        }
    }

    set faults  {}
    set inside  {}
    set circuits 0
    foreach entry $logical {
        lassign $entry number line
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        regexp {^(\S+)} $line -> name
        if {[string match -nocase .subckt $name]} {
            if {$inside ne {}} {
                lappend faults "line $number: .subckt inside $inside"
            }
            set inside [lindex [regexp -inline {^\S+\s+(\S+)} $line] 1]
            incr circuits
            continue
        }
        if {[string match -nocase .ends $name]} {
            if {$inside eq {}} {
                lappend faults "line $number: .ends with no .subckt"
            }
            set inside {}
            continue
        }
        if {[string index $name 0] eq "."} {
            continue
        }
        if {[regexp -nocase {(^|\s)m\s*=} $line]} {
            lappend faults "line $number: $name has m="
        }
        if {$inside ne {} && [string match -nocase {[RCLVIEGFHB]*} $name]} {
            lappend faults "line $number: ideal element $name in $inside"
        }
    }
    if {$circuits == 0} {
        lappend faults "no .subckt"
    }
    if {$inside ne {}} {
        lappend faults ".subckt $inside is not closed"
    }
    return $faults
}

proc case {name} {
    return [netlist_faults [file join $::cases $name]]
}

# ----------------------------------------------------------------------------
# The check on its own cases
# ----------------------------------------------------------------------------

test netlists-1.1 {kit devices, look-alike names and a comment pass} -body {
    case netlist_clean.spice
} -result {}

test netlists-1.2 {an ideal resistor inside the subcircuit fails} -body {
    case netlist_resistor.spice
} -result {{line 7: ideal element R1 in resistor}}

test netlists-1.3 {a lower-case ideal source inside the subcircuit fails} -body {
    case netlist_source.spice
} -result {{line 7: ideal element vbias in source}}

test netlists-1.4 {an ideal resistor outside the subcircuit is not counted} -body {
    case netlist_outside.spice
} -result {}

test netlists-1.5 {m= on an instance line fails} -body {
    case netlist_multiplier.spice
} -result {{line 6: XM1 has m=}}

test netlists-1.6 {m= on a continuation line fails} -body {
    case netlist_continued.spice
} -result {{line 6: XM1 has m=}}

test netlists-1.7 {a netlist with no subcircuit fails} -body {
    case netlist_no_subckt.spice
} -result {{no .subckt}}

test netlists-1.8 {a subcircuit that is never closed fails} -body {
    case netlist_open.spice
} -result {{.subckt open is not closed}}

test netlists-1.9 {a missing netlist fails} -body {
    case netlist_absent.spice
} -match glob -result {{cannot read *netlist_absent.spice}}

# ----------------------------------------------------------------------------
# Built netlists
# ----------------------------------------------------------------------------

set templates [lsort [glob -nocomplain -directory [file join $root netlists] *.spice]]

test netlists-2.0 {there is a netlist template} -body {
    expr {[llength $templates] > 0}
} -result 1

foreach template $templates {
    set cell  [file rootname [file tail $template]]
    set built [file join $root build netlists $cell.spice]

    test netlists-2.$cell "built $cell netlist has no m= and no ideal element" -body {
        netlist_faults $built
    } -result {}

    test netlists-3.$cell "built $cell netlist has no placeholder left" -body {
        set channel [open $built r]
        set text [read $channel]
        close $channel
        string match *\{\{* $text
    } -result 0
}

# ----------------------------------------------------------------------------
# Committed templates
# ----------------------------------------------------------------------------

# Each template is filled from a made-up table that gives every placeholder
# the same count, so that its chains are checked without the gm/ID tables.
proc fill_every {template count} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set table {}
    foreach {match instance} [regexp -all -inline {\{\{(\w+)\}\}} $text] {
        dict set table $instance [dict create model sg13_lv_nmos w_um 1.0 l_um 1.0 \
            fingers 1 finger_w_um 1.0 count $count]
    }
    set netlist [::sizes::fill $text $table ihp-sg13g2 $template]
    set cards 0
    foreach line [split $netlist \n] {
        incr cards [regexp {sg13_lv_nmos w=1u l=1u ng=1$} $line]
    }
    list [expr {$cards == [dict size $table] * $count}] [string match *@* $netlist] \
        [string match *\{\{* $netlist]
}

foreach template $templates {
    set cell [file rootname [file tail $template]]
    foreach count {1 3} {
        test netlists-4.$cell-$count "committed $cell template fills with every count at $count" -body {
            fill_every $template $count
        } -result {1 0 0}
    }
}

cleanupTests
