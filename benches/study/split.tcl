# ----------------------------------------------------------------------------
# split.tcl    Netlist copies with one part's mismatch left on
# ----------------------------------------------------------------------------

namespace eval ::split {
    variable models {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd}

    # Devices by cell and name, without the X of the instance. A device
    # written as NAME_1 to NAME_n belongs with NAME.
    variable named {
        input     {csa {M1 M2}}
        discharge {csa {MF} column_bias {MFP}}
        ota       {leakage_loop {MA MB MD MM MG}}
    }
    variable parts {all input discharge ota column rest}
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Logical lines, each the list of its physical lines, a continuation with
# the line it continues.
proc ::split::logical {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $result] > 0} {
            set last [lindex $result end]
            lset result end [linsert $last end $line]
        } else {
            lappend result [list $line]
        }
    }
    return $result
}

# The subcircuit a netlist defines, which must be exactly one.
proc ::split::cell {path text} {
    set names [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text]
    if {[llength $names] != 2} {
        error "$path must define one subcircuit, found [expr {[llength $names] / 2}]"
    }
    return [lindex $names 1]
}

# Instance name and model of a kit device line, or nothing.
proc ::split::device {line} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    set first [lindex $words 0]
    if {![string match -nocase x* $first]} {
        return {}
    }
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        if {[string tolower $word] in $models} {
            return [list $first [string tolower $word]]
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

# Whether an instance is the named device or one of its repeated copies.
proc ::split::matches {name instance} {
    return [regexp -nocase "^x${name}(_\[0-9\]+)?\$" $instance]
}

# The part a device belongs to. Named devices go to their part, the rest of
# the column bias to column, and everything else to rest.
proc ::split::owner {cell instance} {
    variable named
    dict for {part cells} $named {
        if {![dict exists $cells $cell]} {
            continue
        }
        foreach name [dict get $cells $cell] {
            if {[matches $name $instance]} {
                return $part
            }
        }
    }
    if {$cell eq "column_bias"} {
        return column
    }
    return rest
}

# Every named device of a given cell must be found, so that a renamed
# device cannot drop out of its part unseen, and a named part needs each
# of its cells.
proc ::split::check {part found} {
    variable named
    if {$part eq "column" && ![dict exists $found column_bias]} {
        error "part column needs the netlist of column_bias"
    }
    dict for {name cells} $named {
        dict for {cell devices} $cells {
            if {![dict exists $found $cell]} {
                if {$name eq $part} {
                    error "part $part needs the netlist of $cell"
                }
                continue
            }
            foreach device $devices {
                set hits 0
                foreach instance [dict get $found $cell] {
                    if {[matches $device $instance]} {
                        incr hits
                    }
                }
                if {$hits == 0} {
                    error "$cell holds no device $device of part $name"
                }
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

# A device of another part gets mm_ok=0, in place of any mm_ok it has, so
# that no line carries two.
proc ::split::switch_off {lines} {
    set changed {}
    set found 0
    foreach line $lines {
        if {[regsub -all -nocase {(^|\s)mm_ok\s*=\s*\S+} $line {\1mm_ok=0} line]} {
            set found 1
        }
        lappend changed $line
    }
    if {!$found} {
        lset changed end "[lindex $changed end] mm_ok=0"
    }
    return $changed
}

# Writes FOLDER/CELL.spice for each netlist and returns one line a device,
# cell, instance and whether it keeps its mismatch.
proc ::split::netlists {part folder paths} {
    variable parts
    if {$part ni $parts} {
        error "unknown part $part (one of [join $parts {, }])"
    }

    set texts {}
    set found {}
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set cell [cell $path $text]
        if {[dict exists $texts $cell]} {
            error "two netlists define $cell"
        }
        dict set texts $cell $text
        dict set found $cell {}
        foreach group [logical $text] {
            set device [device [lindex $group 0]]
            if {$device ne {}} {
                dict lappend found $cell [lindex $device 0]
            }
        }
    }
    check $part $found

    file mkdir $folder
    set result {}
    dict for {cell text} $texts {
        set output {}
        foreach group [logical $text] {
            set device [device [lindex $group 0]]
            if {$device ne {}} {
                set instance [lindex $device 0]
                set keeps [expr {$part eq "all" || [owner $cell $instance] eq $part}]
                if {!$keeps} {
                    set group [switch_off $group]
                }
                lappend result [list $cell $instance $keeps]
            }
            lappend output {*}$group
        }
        set channel [open [file join $folder $cell.spice] w]
        puts -nonewline $channel [join $output \n]
        close $channel
    }
    return $result
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# The tests and the runner source this file for its procedures, so the
# copy starts only when the file is the script itself.
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

if {$argc < 3} {
    puts stderr "usage: tclsh split.tcl PART FOLDER NETLIST ?NETLIST ...?"
    exit 2
}
lassign $argv part folder
if {[catch {split::netlists $part $folder [lrange $argv 2 end]} devices]} {
    puts stderr "split.tcl: $devices"
    exit 1
}

set kept {}
set off 0
foreach device $devices {
    lassign $device cell instance keeps
    if {$keeps} {
        lappend kept $cell.$instance
    } else {
        incr off
    }
}
puts "split.tcl: $part keeps the mismatch of [llength $kept] devices, $off switched off"
puts "split.tcl: kept [join $kept { }]"
