# ----------------------------------------------------------------------------
# lookup.tcl    One gm/ID table lookup from the command line
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] sizer.tcl]

if {$argc < 2 || $argc % 2 != 0} {
    puts stderr "usage: tclsh lookup.tcl KIT TABLES FIELD VALUE ... ?show COLUMN,...?"
    exit 2
}
set fields [lassign $argv kit tables]

# A show field picks the columns to print, all of them by default.
if {[catch {
    set show {}
    if {[dict exists $fields show]} {
        set show [split [dict get $fields show] ,]
        set fields [dict remove $fields show]
    }
    set known [dict keys $::sizer::lookup_columns]
    foreach column $show {
        if {$column ni $known} {
            error "lookup: no column $column ([join $known {, }])"
        }
    }
    if {$show eq {}} {
        set show $known
    }

    ::sizer::setup $kit $tables
    set found [::sizer::query lookup $fields]
    foreach column $show {
        puts [format "%-8s = %-14.6g %s" $column [dict get $found $column] \
            [dict get $::sizer::lookup_columns $column]]
    }
} message]} {
    puts stderr $message
    exit 1
}
