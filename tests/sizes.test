# ----------------------------------------------------------------------------
# sizes.test    Design files, size tables and template filling
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sizer sizes.tcl]

testConstraint tables [file exists [file join $root build tables complete]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    elkpixsize-sizes-[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc fill_case {template sizes {kit ihp-sg13g2}} {
    return [::sizes::fill [contents [case $template]] [::sizes::read [case $sizes]] $kit]
}

proc instance_lines {netlist prefix} {
    set found {}
    foreach line [split $netlist \n] {
        if {[string match "${prefix}*" $line]} {
            lappend found $line
        }
    }
    return $found
}

# Runs a sizer script and returns its exit status and what it printed.
proc script {name args} {
    set command [list [info nameofexecutable] [file join $::root sizer $name] {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list crashed $output]
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# ----------------------------------------------------------------------------
# Design files
# ----------------------------------------------------------------------------

test sizes-1.1 {a design file that sizes each instance once loads} -body {
    dict keys [::sizes::load_design [case design_sizes.tcl]]
} -result {M1 M2 MP CF RB}

test sizes-1.2 {an instance sized twice fails naming it and its line} -body {
    ::sizes::load_design [case design_twice.tcl]
} -returnCodes error -match glob -result {*design_twice.tcl line 9: sizes: instance M1 is sized twice}

test sizes-1.3 {a device with a model and no size fails naming it} -body {
    ::sizes::load_design [case design_no_size.tcl]
} -returnCodes error -match glob -result {*instance MX has no size*}

test sizes-1.4 {a device with a width and no length fails naming it} -body {
    ::sizes::load_design [case design_no_length.tcl]
} -returnCodes error -match glob -result {*instance MX has no size*}

test sizes-1.5 {a width of zero fails naming the instance} -body {
    ::sizes::load_design [case design_zero_width.tcl]
} -returnCodes error -match glob -result {*instance M1 has no valid W (0)}

test sizes-1.6 {a width on the table's finest step passes} -body {
    dict get [::sizes::load_design [case design_least_width.tcl]] M1 w_um
} -result 0.3001

test sizes-1.7 {a width under the table's least step fails} -body {
    ::sizes::load_design [case design_fine_width.tcl]
} -returnCodes error -match glob -result {*instance M1 has W 0.00009 um, finer than*}

test sizes-1.8 {a design file that sizes nothing fails} -body {
    ::sizes::load_design [case design_empty.tcl]
} -returnCodes error -match glob -result {*design_empty.tcl sizes no instance}

test sizes-1.9 {a missing design file fails naming it} -body {
    ::sizes::load_design [case design_absent.tcl]
} -returnCodes error -match glob -result {*cannot read design file *design_absent.tcl}

test sizes-1.10 {a count and fingers are carried into the table} -body {
    set row [dict get [::sizes::load_design [case design_sizes.tcl]] MP]
    list [dict get $row fingers] [dict get $row count]
} -result {3 3}

test sizes-1.11 {a width between two table steps fails} -body {
    ::sizes::load_design [case design_fine_step.tcl]
} -returnCodes error -match glob -result {*instance M1 has W 0.30005 um, finer than the table's 0.0001 um}

# The kit's PCells draw a finger under 0.3 um only on the 10 nm grid. The
# 0.29 um finger is 0.87 um over three, which a plain remainder would judge
# a hair off the grid.
test sizes-1.12 {a 0.29 um finger passes} -body {
    ::sizes::format_number [dict get [::sizes::load_design [case design_finger_290nm.tcl]] M1 finger_w_um]
} -result 0.29

test sizes-1.13 {a 0.295 um finger fails} -body {
    ::sizes::load_design [case design_finger_295nm.tcl]
} -returnCodes error -match glob -result {*instance M1 has a finger width of 0.295 um, under 0.3 um and off the 10 nm grid}

test sizes-1.14 {a 0.3 um finger passes} -body {
    dict get [::sizes::load_design [case design_finger_300nm.tcl]] M1 finger_w_um
} -result 0.3

test sizes-1.15 {a 0.255 um finger fails} -body {
    ::sizes::load_design [case design_finger_255nm.tcl]
} -returnCodes error -match glob -result {*instance M1 has a finger width of 0.255 um, under 0.3 um and off the 10 nm grid}

test sizes-1.16 {a resistor 0.255 um wide fails as one finger} -body {
    ::sizes::load_design [case design_resistor_255nm.tcl]
} -returnCodes error -match glob -result {*instance RB has a finger width of 0.255 um, under 0.3 um and off the 10 nm grid}

test sizes-1.17 {a MIM model on a mos line fails naming it} -body {
    ::sizes::load_design [case design_mim_on_mos.tcl]
} -returnCodes error -match glob -result {*line 8: sizes: instance CX on a mos line takes sg13_lv_nmos or sg13_lv_pmos, not cap_cmim}

test sizes-1.18 {a transistor model on a cap line fails naming it} -body {
    ::sizes::load_design [case design_mos_on_cap.tcl]
} -returnCodes error -match glob -result {*line 8: sizes: instance MX on a cap line takes cap_cmim, not sg13_lv_nmos}

test sizes-1.19 {a second cell line fails naming it} -body {
    ::sizes::load_design [case design_two_cells.tcl]
} -returnCodes error -match glob -result {*design_two_cells.tcl line 9: sizes: cell second is a second cell line after cell first, *}

test sizes-1.20 {a folder in place of a design file fails naming it} -body {
    ::sizes::load_design $cases
} -returnCodes error -match glob -result {sizes: cannot read design file *cases}

# ----------------------------------------------------------------------------
# Size table reader
# ----------------------------------------------------------------------------

test sizes-2.1 {a well-formed table reads} -body {
    set table [::sizes::read [case table_good.csv]]
    list [dict keys $table] [dict get $table M2 fingers] [dict get $table M2 finger_w_um]
} -result {{M1 M2} 2 2.0}

test sizes-2.2 {a table with no header fails} -body {
    ::sizes::read [case table_no_header.csv]
} -returnCodes error -match glob -result {*table_no_header.csv has no header*}

test sizes-2.3 {a header with one column misnamed fails} -body {
    ::sizes::read [case table_bad_header.csv]
} -returnCodes error -match glob -result {*table_bad_header.csv has no header*}

test sizes-2.4 {a header with no row fails} -body {
    ::sizes::read [case table_empty.csv]
} -returnCodes error -match glob -result {*table_empty.csv holds no instance}

test sizes-2.5 {a short row fails naming its line} -body {
    ::sizes::read [case table_short_row.csv]
} -returnCodes error -match glob -result {*table_short_row.csv line 3 has 6 fields, not 7}

test sizes-2.6 {a long row fails naming its line} -body {
    ::sizes::read [case table_long_row.csv]
} -returnCodes error -match glob -result {*table_long_row.csv line 3 has 8 fields, not 7}

test sizes-2.7 {a width that is not a number fails naming the field} -body {
    ::sizes::read [case table_not_number.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has a bad w_um: 4u}

test sizes-2.8 {a width of zero fails} -body {
    ::sizes::read [case table_zero_width.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has a bad w_um: 0}

test sizes-2.9 {a width on the table's finest step passes} -body {
    dict get [::sizes::read [case table_least_width.csv]] M2 w_um
} -result 0.3001

test sizes-2.10 {a negative width fails} -body {
    ::sizes::read [case table_negative_width.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has a bad w_um: -4}

test sizes-2.11 {a length of zero fails} -body {
    ::sizes::read [case table_zero_length.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has a bad l_um: 0}

test sizes-2.12 {a part finger fails} -body {
    ::sizes::read [case table_part_finger.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has a bad fingers: 2.5}

test sizes-2.13 {zero fingers fail} -body {
    ::sizes::read [case table_zero_fingers.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has a bad fingers: 0}

test sizes-2.14 {a finger width 1.1 nm off W over fingers fails} -body {
    ::sizes::read [case table_finger_off.csv]
} -returnCodes error -match glob -result {*line 3 (M2) finger width 2.0011 is not W over fingers}

test sizes-2.15 {a finger width 0.9 nm off W over fingers passes} -body {
    dict get [::sizes::read [case table_finger_near.csv]] M2 finger_w_um
} -result 2.0009

test sizes-2.16 {a count of zero fails} -body {
    ::sizes::read [case table_zero_count.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has a bad count: 0}

test sizes-2.17 {an instance on two rows fails naming it} -body {
    ::sizes::read [case table_repeated.csv]
} -returnCodes error -match glob -result {*line 4 sizes M1 again}

test sizes-2.18 {numbers with a leading zero read as decimal} -body {
    set row [dict get [::sizes::read [case table_leading_zero.csv]] M1]
    list [dict get $row w_um] [dict get $row fingers] [dict get $row count]
} -result {10.0 2 3}

test sizes-2.19 {a missing table fails naming it} -body {
    ::sizes::read [case table_absent.csv]
} -returnCodes error -match glob -result {*cannot read size table *table_absent.csv}

test sizes-2.20 {a finger width 1.1 nm under W over fingers fails} -body {
    ::sizes::read [case table_finger_off_low.csv]
} -returnCodes error -match glob -result {*line 3 (M2) finger width 1.9989 is not W over fingers}

test sizes-2.21 {a finger width 0.9 nm under W over fingers passes} -body {
    dict get [::sizes::read [case table_finger_near_low.csv]] M2 finger_w_um
} -result 1.9991

test sizes-2.22 {a width under the table's least step fails} -body {
    ::sizes::read [case table_fine_width.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has w_um 0.00009 um, finer than the table's 0.0001 um}

test sizes-2.23 {a width between two table steps fails} -body {
    ::sizes::read [case table_fine_step.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has w_um 0.30005 um, finer than the table's 0.0001 um}

test sizes-2.24 {a length between two table steps fails} -body {
    ::sizes::read [case table_fine_length.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has l_um 0.13005 um, finer than the table's 0.0001 um}

test sizes-2.25 {a finger width between two table steps fails} -body {
    ::sizes::read [case table_fine_finger.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has finger_w_um 2.00005 um, finer than the table's 0.0001 um}

test sizes-2.26 {a 0.29 um finger passes} -body {
    dict get [::sizes::read [case table_finger_290nm.csv]] M2 finger_w_um
} -result 0.29

test sizes-2.27 {a 0.295 um finger fails} -body {
    ::sizes::read [case table_finger_295nm.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has finger_w_um 0.295 um, under 0.3 um and off the 10 nm grid}

test sizes-2.28 {a 0.3 um finger passes} -body {
    dict get [::sizes::read [case table_finger_300nm.csv]] M2 finger_w_um
} -result 0.3

test sizes-2.29 {a 0.255 um finger fails} -body {
    ::sizes::read [case table_finger_255nm.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has finger_w_um 0.255 um, under 0.3 um and off the 10 nm grid}

test sizes-2.30 {a capacitor 0.255 um wide fails as one finger} -body {
    ::sizes::read [case table_capacitor_255nm.csv]
} -returnCodes error -match glob -result {*line 3 (CF) has finger_w_um 0.255 um, under 0.3 um and off the 10 nm grid}

test sizes-2.31 {a width past the largest double fails} -body {
    ::sizes::read [case table_infinite_width.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has a bad w_um: 1e999}

test sizes-2.32 {a width too large to count in table steps fails as bad} -body {
    ::sizes::read [case table_huge_width.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has a bad w_um: 1e305}

test sizes-2.33 {a folder in place of a table fails naming it} -body {
    ::sizes::read $cases
} -returnCodes error -match glob -result {sizes: cannot read size table *cases}

# ----------------------------------------------------------------------------
# Kit and template
# ----------------------------------------------------------------------------

test sizes-3.1 {a sized template takes each kit card} -body {
    instance_lines [fill_case template_pair.spice table_good.csv] XM
} -result [list \
    "XM1   MID     IN       VSS    VSS    sg13_lv_nmos w=2u l=1u ng=1" \
    "XM2   OUT     IN       MID    VSS    sg13_lv_nmos w=4u l=0.35u ng=2"]

test sizes-3.2 {a template device with no size fails naming it} -body {
    fill_case template_pair.spice table_m1.csv
} -returnCodes error -match glob -result {*instance M2 has no size (template line 7)}

test sizes-3.3 {a sized instance missing from the template fails naming it} -body {
    fill_case template_single.spice table_good.csv
} -returnCodes error -match glob -result {*instance M2 is sized but not in the template}

test sizes-3.4 {a template that places every sized instance passes} -body {
    llength [instance_lines [fill_case template_single.spice table_m1.csv] XM]
} -result 1

test sizes-3.5 {an unknown kit fails naming it} -body {
    fill_case template_pair.spice table_good.csv nokit
} -returnCodes error -match glob -result {*unknown kit nokit*}

test sizes-3.6 {a model the kit does not have fails naming it} -body {
    fill_case template_pair.spice table_hv_model.csv
} -returnCodes error -match glob -result {*instance M2 uses sg13_hv_nmos, which kit ihp-sg13g2 does not have}

test sizes-3.7 {count 3 writes three instance lines and no m=} -body {
    set netlist [fill_case template_pair.spice table_count_three.csv]
    set names {}
    foreach line [instance_lines $netlist XM1] {
        lappend names [lindex $line 0]
    }
    list $names [regexp -nocase {(^|\s)m\s*=} $netlist]
} -result {{XM1_1 XM1_2 XM1_3} 0}

test sizes-3.8 {count 1 writes one instance line under its own name} -body {
    set names {}
    foreach line [instance_lines [fill_case template_pair.spice table_good.csv] XM1] {
        lappend names [lindex $line 0]
    }
    set names
} -result XM1

test sizes-3.12 {a counted device with A@B nets is joined in series from A to B} -body {
    instance_lines [fill_case template_chain.spice table_count_three.csv] XM1
} -result [list \
    "XM1_1   IN  IN   IN_OUT_1 VSS    sg13_lv_nmos w=2u l=1u ng=1" \
    "XM1_2   IN_OUT_1  IN_OUT_1   IN_OUT_2 VSS    sg13_lv_nmos w=2u l=1u ng=1" \
    "XM1_3   IN_OUT_2  IN_OUT_2   OUT VSS    sg13_lv_nmos w=2u l=1u ng=1"]

test sizes-3.13 {a device of count 1 with A@B nets lies between A and B} -body {
    instance_lines [fill_case template_chain.spice table_good.csv] XM1
} -result [list "XM1   IN  IN   OUT VSS    sg13_lv_nmos w=2u l=1u ng=1"]

test sizes-3.14 {a chain net with the same net at both ends fails} -body {
    fill_case template_chain_bad.spice table_count_three.csv
} -returnCodes error -result {sizes: chain net 'IN@IN' is not of the form A@B with two nets}

test sizes-3.9 {an instance placed twice in the template fails} -body {
    fill_case template_repeated.spice table_good.csv
} -returnCodes error -match glob -result {*instance M1 is placed twice in the template (line 8)}

test sizes-3.10 {two placeholders on one line fail} -body {
    fill_case template_crowded.spice table_good.csv
} -returnCodes error -match glob -result {*template line 6 holds more than one placeholder*}

test sizes-3.11 {lines without a placeholder are kept as written} -body {
    set template [split [contents [case template_pair.spice]] \n]
    set netlist  [split [fill_case template_pair.spice table_good.csv] \n]
    set changed {}
    foreach before $template after $netlist {
        if {![string match *\{\{* $before] && $before ne $after} {
            lappend changed $before
        }
    }
    list [expr {[llength $netlist] - [llength $template]}] $changed
} -result {0 {}}

test sizes-3.12 {m= after a placeholder fails naming the instance and line} -body {
    fill_case template_multiplier.spice table_good.csv
} -returnCodes error -match glob -result {*template line 6 gives instance M1 an m= multiplier*}

test sizes-3.13 {M = with spaces after a placeholder fails too} -body {
    fill_case template_multiplier_spaced.spice table_good.csv
} -returnCodes error -match glob -result {*template line 7 gives instance M2 an m= multiplier*}

test sizes-3.14 {a placeholder with nodes after it fails naming the line} -body {
    fill_case template_inner.spice table_good.csv
} -returnCodes error -match glob -result {*template line 6 has words after its placeholder*}

# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

# The table keeps four decimals, so a value comes back within half of the
# last digit and a value with four decimals comes back as written.
test sizes-4.1 {write then read keeps every number} -body {
    set sized [::sizes::load_design [case design_sizes.tcl]]
    ::sizes::write [file join $scratch sample.csv]
    set back [::sizes::read [file join $scratch sample.csv]]
    set drift {}
    dict for {instance row} $sized {
        foreach key {w_um l_um finger_w_um} {
            set error [expr {abs([dict get $back $instance $key] - [dict get $row $key])}]
            if {$error > 5e-5} {
                lappend drift "$instance $key $error"
            }
        }
        foreach key {model fingers count} {
            if {[dict get $back $instance $key] ne [dict get $row $key]} {
                lappend drift "$instance $key"
            }
        }
    }
    list [dict keys $back] $drift
} -result {{M1 M2 MP CF RB} {}}

test sizes-4.2 {a value with four decimals comes back exactly} -body {
    ::sizes::load_design [case design_sizes.tcl]
    ::sizes::write [file join $scratch sample.csv]
    set back [::sizes::read [file join $scratch sample.csv]]
    list [dict get $back MP l_um] [dict get $back MP finger_w_um]
} -result {0.1234 0.3333}

test sizes-4.3 {an empty table is not written} -body {
    namespace eval ::sizes {set table {}}
    ::sizes::write [file join $scratch empty.csv]
} -returnCodes error -match glob -result {*no instance is sized*}

# ----------------------------------------------------------------------------
# Scripts
# ----------------------------------------------------------------------------

test sizes-5.1 {write_sizes.tcl fails on an instance sized twice and writes nothing} -body {
    set output [file join $scratch twice.csv]
    lassign [script write_sizes.tcl ihp-sg13g2 [case design_twice.tcl] $scratch $output] status message
    list $status [string match {*instance M1 is sized twice*} $message] [file exists $output]
} -result {1 1 0}

test sizes-5.2 {write_sizes.tcl writes a table that reads} -body {
    set output [file join $scratch written.csv]
    lassign [script write_sizes.tcl ihp-sg13g2 [case design_sizes.tcl] $scratch $output] status message
    list $status $message [dict keys [::sizes::read $output]]
} -result {0 {} {M1 M2 MP CF RB}}

test sizes-5.3 {fill_netlist.tcl fails on kit nokit and writes nothing} -body {
    set output [file join $scratch nokit.spice]
    lassign [script fill_netlist.tcl nokit [case template_pair.spice] \
        [case table_good.csv] $output] status message
    list $status [string match {*unknown kit nokit*} $message] [file exists $output]
} -result {1 1 0}

test sizes-5.4 {fill_netlist.tcl fills a template for kit ihp-sg13g2} -body {
    set output [file join $scratch pair.spice]
    lassign [script fill_netlist.tcl ihp-sg13g2 [case template_pair.spice] \
        [case table_good.csv] $output] status message
    list $status $message [llength [instance_lines [contents $output] XM]]
} -result {0 {} 2}

test sizes-5.5 {a script called with too few arguments fails} -body {
    lindex [script fill_netlist.tcl ihp-sg13g2] 0
} -result 2

test sizes-5.6 {write_sizes.tcl with the old two arguments fails} -body {
    lindex [script write_sizes.tcl [case design_sizes.tcl] [file join $scratch old.csv]] 0
} -result 2

test sizes-5.7 {write_sizes.tcl sizes the requests and writes their operating points} -constraints tables -body {
    set output [file join $scratch csa.csv]
    lassign [script write_sizes.tcl ihp-sg13g2 [file join $root design csa.tcl] \
        [file join $root build tables] $output] status message
    set points [split [string trim [contents [file rootname $output].op.csv]] \n]
    list $status $message [dict get [::sizes::read $output] M2 fingers] [llength $points] \
        [lindex [split [lindex $points 0] ,] 4]
} -result {0 {} 1 10 gmid_per_v}

test sizes-5.8 {a request's count repeats the device at the size of the same request without one} -constraints tables -body {
    set output [file join $scratch chain.csv]
    lassign [script write_sizes.tcl ihp-sg13g2 [case design_request_count.tcl] \
        [file join $root build tables] $output] status message
    set table [::sizes::read $output]
    list $status $message [dict get $table MR count] [dict get $table MS count] \
        [expr {[dict get $table MR w_um] == [dict get $table MS w_um]}]
} -result {0 {} 3 1 1}

file delete -force $scratch
cleanupTests
