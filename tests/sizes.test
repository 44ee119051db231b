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
    return [::sizes::fill [contents [case $template]] [::sizes::read [case $sizes]] $kit [case $template]]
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

test sizes-1.21 {a request that gives a field twice fails naming the field and its line} -body {
    ::sizes::load_design [case design_request_field_twice.tcl]
} -returnCodes error -match glob -result {*design_request_field_twice.tcl line 8: sizes: request M1 gives field l twice}

test sizes-1.22 {a capacitor repeated 100000 times fails} -body {
    ::sizes::load_design [case design_cap_count_huge.tcl]
} -returnCodes error -match glob -result {*design_cap_count_huge.tcl line 8: sizes: instance CF has count 100000, more than 1000}

test sizes-1.23 {a capacitor count of 1001 fails} -body {
    ::sizes::load_design [case design_cap_count_1001.tcl]
} -returnCodes error -match glob -result {*line 8: sizes: instance CF has count 1001, more than 1000}

test sizes-1.24 {a resistor count of 1001 fails} -body {
    ::sizes::load_design [case design_res_count_1001.tcl]
} -returnCodes error -match glob -result {*line 8: sizes: instance RB has count 1001, more than 1000}

test sizes-1.25 {1001 fingers on a mos line fail} -body {
    ::sizes::load_design [case design_fingers_1001.tcl]
} -returnCodes error -match glob -result {*line 9: sizes: instance M1 has fingers 1001, more than 1000}

# scan %d would read these as 2^63-1, so each must fail as written.
test sizes-1.26 {fingers past a 64-bit number fail as written} -body {
    ::sizes::load_design [case design_fingers_huge.tcl]
} -returnCodes error -match glob -result {*line 9: sizes: instance M1 has fingers 99999999999999999999, more than 1000}

test sizes-1.27 {a count past a 64-bit number fails as written} -body {
    ::sizes::load_design [case design_count_huge.tcl]
} -returnCodes error -match glob -result {*line 9: sizes: instance M1 has count 99999999999999999999, more than 1000}

test sizes-1.28 {fingers and counts of 1000 pass on every fixed line} -body {
    set table [::sizes::load_design [case design_bounds_1000.tcl]]
    list [dict get $table M1 fingers] [dict get $table M1 count] [dict get $table CF count] \
        [dict get $table RB count]
} -result {1000 1000 1000 1000}

test sizes-1.29 {a design file without a cell line fails} -body {
    ::sizes::load_design [case design_no_cell.tcl]
} -returnCodes error -match glob -result {sizes: *design_no_cell.tcl has no cell line}

test sizes-1.30 {the loader keeps the file and the line of each instance and of the corner} -body {
    ::sizes::load_design [case design_lines.tcl]
    list [expr {$::sizes::design eq [case design_lines.tcl]}] $::sizes::lines $::sizes::corner_line
} -result {1 {MS 8 M1 12 MP 13 MA 18 MB 18} 10}

test sizes-1.31 {a second load forgets the lines of the first} -body {
    ::sizes::load_design [case design_lines.tcl]
    ::sizes::load_design [case design_sizes.tcl]
    list [file tail $::sizes::design] [dict keys $::sizes::lines] $::sizes::corner_line
} -result {design_sizes.tcl {M1 M2 MP CF RB} {}}

test sizes-1.32 {a design file that cannot be read leaves no file behind} -body {
    ::sizes::load_design [case design_lines.tcl]
    catch {::sizes::load_design [case design_absent.tcl]}
    list $::sizes::design $::sizes::lines $::sizes::corner_line
} -result {{} {} {}}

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

# Tcl trims Unicode blanks that Python keeps, so a byte outside printable
# ASCII is refused before any trim, whatever it decodes to.
test sizes-2.34 {a header after a byte-order mark fails} -body {
    ::sizes::read [case table_bom_header.csv]
} -returnCodes error -match glob -result {sizes: *table_bom_header.csv line 1 holds byte 0xEF, which is not printable ASCII}

test sizes-2.35 {a count that ends in a narrow no-break space fails} -body {
    ::sizes::read [case table_count_nnbsp.csv]
} -returnCodes error -match glob -result {sizes: *table_count_nnbsp.csv line 3 holds byte 0xE2, which is not printable ASCII}

test sizes-2.36 {an overlong NUL after a count fails} -body {
    ::sizes::read [case table_count_nul_overlong.csv]
} -returnCodes error -match glob -result {sizes: *table_count_nul_overlong.csv line 3 holds byte 0xC0, which is not printable ASCII}

test sizes-2.37 {a Latin-1 letter in a model fails} -body {
    ::sizes::read [case table_model_latin1.csv]
} -returnCodes error -match glob -result {sizes: *table_model_latin1.csv line 3 holds byte 0xE9, which is not printable ASCII}

test sizes-2.38 {a count of 1000 passes} -body {
    dict get [::sizes::read [case table_count_1000.csv]] M2 count
} -result 1000

test sizes-2.39 {a count of 1001 fails} -body {
    ::sizes::read [case table_count_1001.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has count 1001, more than 1000}

test sizes-2.40 {a count past a 64-bit number fails as written} -body {
    ::sizes::read [case table_count_huge.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has count 99999999999999999999, more than 1000}

test sizes-2.41 {1000 fingers pass} -body {
    dict get [::sizes::read [case table_fingers_1000.csv]] M2 fingers
} -result 1000

test sizes-2.42 {1001 fingers fail} -body {
    ::sizes::read [case table_fingers_1001.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has fingers 1001, more than 1000}

test sizes-2.43 {fingers past a 64-bit number fail as written} -body {
    ::sizes::read [case table_fingers_huge.csv]
} -returnCodes error -match glob -result {*line 3 (M2) has fingers 99999999999999999999, more than 1000}

test sizes-2.44 {a table with CR LF line ends reads as with LF} -body {
    expr {[::sizes::read [case table_crlf.csv]] eq [::sizes::read [case table_good.csv]]}
} -result 1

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
} -returnCodes error -match glob -result {sizes: template *template_pair.spice line 7 places instance M2, which has no size}

test sizes-3.3 {a sized instance missing from the template fails naming it} -body {
    fill_case template_single.spice table_good.csv
} -returnCodes error -match glob -result {sizes: instance M2 is sized but not in template *template_single.spice}

test sizes-3.4 {a template that places every sized instance passes} -body {
    llength [instance_lines [fill_case template_single.spice table_m1.csv] XM]
} -result 1

test sizes-3.5 {an unknown kit fails naming it} -body {
    fill_case template_pair.spice table_good.csv nokit
} -returnCodes error -match glob -result {sizes: template *template_pair.spice is filled for unknown kit nokit*}

test sizes-3.6 {a model the kit does not have fails naming it} -body {
    fill_case template_pair.spice table_hv_model.csv
} -returnCodes error -match glob -result {*template_pair.spice line 7 places instance M2 of model sg13_hv_nmos, which kit ihp-sg13g2 does not have}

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

test sizes-3.15 {a counted device with A@B nets is joined in series from A to B} -body {
    instance_lines [fill_case template_chain.spice table_count_three.csv] XM1
} -result [list \
    "XM1_1   IN  IN   IN_OUT_1 VSS    sg13_lv_nmos w=2u l=1u ng=1" \
    "XM1_2   IN_OUT_1  IN_OUT_1   IN_OUT_2 VSS    sg13_lv_nmos w=2u l=1u ng=1" \
    "XM1_3   IN_OUT_2  IN_OUT_2   OUT VSS    sg13_lv_nmos w=2u l=1u ng=1"]

test sizes-3.16 {a device of count 1 with A@B nets lies between A and B} -body {
    instance_lines [fill_case template_chain.spice table_good.csv] XM1
} -result [list "XM1   IN  IN   OUT VSS    sg13_lv_nmos w=2u l=1u ng=1"]

test sizes-3.17 {a chain net with the same net at both ends fails} -body {
    fill_case template_chain_bad.spice table_count_three.csv
} -returnCodes error -result "sizes: template [case template_chain_bad.spice] line 6 has chain net 'IN@IN', which is not of the form A@B with two nets"

test sizes-3.9 {an instance placed twice in the template fails} -body {
    fill_case template_repeated.spice table_good.csv
} -returnCodes error -match glob -result {*template_repeated.spice line 8 places instance M1 again, after line 6}

test sizes-3.10 {two placeholders on one line fail} -body {
    fill_case template_crowded.spice table_good.csv
} -returnCodes error -match glob -result {sizes: template *template_crowded.spice line 6 holds more than one placeholder*}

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
} -returnCodes error -match glob -result {sizes: template *template_multiplier.spice line 6 gives instance M1 an m= multiplier*}

test sizes-3.13 {M = with spaces after a placeholder fails too} -body {
    fill_case template_multiplier_spaced.spice table_good.csv
} -returnCodes error -match glob -result {sizes: template *template_multiplier_spaced.spice line 7 gives instance M2 an m= multiplier*}

test sizes-3.14 {a placeholder with nodes after it fails naming the line} -body {
    fill_case template_inner.spice table_good.csv
} -returnCodes error -match glob -result {sizes: template *template_inner.spice line 6 has words after its placeholder*}

test sizes-3.18 {a chain written at one end only fails naming the net} -body {
    fill_case template_chain_one_side.spice table_count_three.csv
} -returnCodes error -match glob -result {sizes: template *template_chain_one_side.spice line 6 has chain net IN@OUT without its other end OUT@IN}

test sizes-3.19 {a chain with a misspelt far end fails naming the net} -body {
    fill_case template_chain_misspelt.spice table_count_three.csv
} -returnCodes error -match glob -result {sizes: template *template_chain_misspelt.spice line 6 has chain net IN@OUT without its other end OUT@IN}

test sizes-3.20 {an inner net of a chain written on another line fails} -body {
    fill_case template_chain_merged.spice table_count_three.csv
} -returnCodes error -match glob -result {sizes: template *template_chain_merged.spice line 6 chains instance M1 through net IN_OUT_1, which line 7 also uses}

test sizes-3.21 {an inner net of a chain from its far end written on another line fails} -body {
    fill_case template_chain_merged_reversed.spice table_count_three.csv
} -returnCodes error -match glob -result {sizes: template *template_chain_merged_reversed.spice line 6 chains instance M1 through net OUT_IN_2, which line 7 also uses}

test sizes-3.22 {a device of count 1 has no inner net to merge} -body {
    instance_lines [fill_case template_chain_merged.spice table_good.csv] XM
} -result [list \
    "XM1   IN  IN   OUT VSS    sg13_lv_nmos w=2u l=1u ng=1" \
    "XM2   OUT     IN       IN_OUT_1 VSS  sg13_lv_nmos w=4u l=0.35u ng=2"]

test sizes-3.23 {two chains between the same nets fail naming the shared net} -body {
    fill_case template_chain_two_lines.spice table_chain_pair.csv
} -returnCodes error -match glob -result {sizes: template *template_chain_two_lines.spice line 7 chains instance M2 through net IN_OUT_1, which the chain of line 6 also uses}

test sizes-3.24 {a chain net on a line without a placeholder fails} -body {
    fill_case template_chain_literal.spice table_count_three.csv
} -returnCodes error -match glob -result {sizes: template *template_chain_literal.spice line 8 has chain net 'A@B' on a line without a placeholder}

test sizes-3.25 {a chain that starts at its far end is joined from that end} -body {
    instance_lines [fill_case template_chain_reversed.spice table_count_three.csv] XM1
} -result [list \
    "XM1_1   OUT  OUT_IN_1   OUT_IN_1 VSS    sg13_lv_nmos w=2u l=1u ng=1" \
    "XM1_2   OUT_IN_1  OUT_IN_2   OUT_IN_2 VSS    sg13_lv_nmos w=2u l=1u ng=1" \
    "XM1_3   OUT_IN_2  IN   IN VSS    sg13_lv_nmos w=2u l=1u ng=1"]

test sizes-3.26 {a fill without the template's name still names the line} -body {
    ::sizes::fill [contents [case template_pair.spice]] [::sizes::read [case table_m1.csv]] ihp-sg13g2
} -returnCodes error -result {sizes: template line 7 places instance M2, which has no size}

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

test sizes-5.9 {fill_netlist.tcl names the template and line of a fault and writes nothing} -body {
    set output [file join $scratch one_side.spice]
    set template [case template_chain_one_side.spice]
    lassign [script fill_netlist.tcl ihp-sg13g2 $template [case table_count_three.csv] $output] status message
    list $status [lindex [split $message \n] 0] [file exists $output]
} -result [list 1 "sizes: template [case template_chain_one_side.spice] line 6 has chain net IN@OUT without its other end OUT@IN" 0]

test sizes-5.10 {fill_netlist.tcl fails on a missing template naming it} -body {
    set output [file join $scratch absent.spice]
    lassign [script fill_netlist.tcl ihp-sg13g2 [case template_absent.spice] \
        [case table_good.csv] $output] status message
    list $status [lindex [split $message \n] 0] [file exists $output]
} -result [list 1 "sizes: cannot read template [case template_absent.spice]" 0]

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
