# ----------------------------------------------------------------------------
# sizer.test    gm/ID lookup, requests and sized results
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set tables [file join $root build tables]
source [file join $root sizer sizes.tcl]
source [file join $root sizer sizer.tcl]
source [file join $root benches spice.tcl]
source [file join $root benches measure.tcl]

testConstraint tables [file exists [file join $tables complete]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    elkpixsize-sizer-[pid]]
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

proc use_tables {} {
    ::sizer::setup ihp-sg13g2 $::tables
}

# Builds the tiny table of sizer_table.sql with the patches named, under
# the file name of the tt, 27 C NMOS table in a folder of its own, and
# points the sizer there.
proc use_fixture {folder args} {
    set folder [file join $::scratch $folder]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder sg13_lv_nmos_tt_27.db]
    sqlite3 ::fixture $path
    ::fixture eval [::tables::schema]
    foreach name [list sizer_table.sql {*}$args] {
        ::fixture eval [contents [case $name]]
    }
    ::fixture close
    ::sizer::setup ihp-sg13g2 $folder
    return $path
}

# One figure read straight from a built table, apart from the sizer.
proc table_value {table query} {
    sqlite3 ::reference [file join $::tables $table.db] -readonly 1
    set value [::reference onecolumn $query]
    ::reference close
    return $value
}

# ID of one finger at VGS 0.4 V on the L 1 um curve of the base request
proc finger_current {finger_nm} {
    return [table_value sg13_lv_nmos_tt_27 "SELECT ids FROM point WHERE finger_nm = $finger_nm
        AND length_nm = 1000 AND vsb_mv = 0 AND vds_mv = 600 AND vgs_mv = 400"]
}

# Requests and the 2 um curve at L 1 um
set base   {device nmos l 1 gmid 15 id 4e-6 vds 0.6 vsb 0 corner tt temp 27}
set inside {l 0.5 gmid 8 id 12e-6 vds 0.55 vsb 0.1}
set curve  "finger_nm = 2000 AND length_nm = 1000 AND vsb_mv = 0 AND vds_mv = 600"

proc request {args} {
    return [dict merge $::base $args]
}

proc size {args} {
    return [::sizer::size M1 [request {*}$args]]
}

proc without {field args} {
    return [dict remove [request {*}$args] $field]
}

proc check {args} {
    return [::sizer::check M1 [request {*}$args]]
}

proc relative {value target} {
    return [expr {abs($value / $target - 1)}]
}

# Sized figures that a change of request must move.
proc answer {result} {
    return [list [dict get $result w] [dict get $result fingers] [format %.6f [dict get $result vgs]]]
}

# ----------------------------------------------------------------------------
# Request fields
# ----------------------------------------------------------------------------

test sizer-1.1 {an unknown field fails naming it} -body {
    check width 2
} -returnCodes error -result {sizer: request M1 has an unknown field width}

test sizer-1.2 {a missing field fails naming it} -body {
    ::sizer::check M1 [without vds]
} -returnCodes error -result {sizer: request M1 has no vds}

test sizer-1.3 {a request with both gmid and vgs fails naming both} -body {
    check vgs 0.4
} -returnCodes error -result {sizer: request M1 needs one of gmid, gm or vgs, not gmid and vgs}

test sizer-1.4 {a request with no target fails} -body {
    ::sizer::check M1 [without gmid]
} -returnCodes error -result {sizer: request M1 needs one of gmid, gm or vgs, not none}

test sizer-1.5 {an ID of 1e999 fails} -body {
    check id 1e999
} -returnCodes error -result {sizer: request M1 has no valid id (1e999)}

test sizer-1.6 {an L of abc fails} -body {
    check l abc
} -returnCodes error -result {sizer: request M1 has no valid l (abc)}

test sizer-1.7 {a gm/ID of nan fails} -body {
    check gmid nan
} -returnCodes error -result {sizer: request M1 has no valid gmid (nan)}

test sizer-1.8 {a negative ID fails} -body {
    check id -4e-6
} -returnCodes error -result {sizer: request M1 has no valid id (-4e-6)}

test sizer-1.9 {an ID of 1e300 passes the field check} -body {
    dict get [check id 1e300] id
} -result 1e+300

test sizer-1.10 {an ID of 1e301 fails} -body {
    check id 1e301
} -returnCodes error -result {sizer: request M1 has no valid id (1e301)}

test sizer-1.11 {a VSB of 0 passes the field check} -body {
    dict get [check vsb 0] vsb
} -result 0.0

test sizer-1.12 {a VSB of -0.001 fails} -body {
    check vsb -0.001
} -returnCodes error -result {sizer: request M1 has no valid vsb (-0.001)}

test sizer-1.13 {one finger passes the field check} -body {
    dict get [check fingers 1] fingers
} -result 1

test sizer-1.14 {no finger fails} -body {
    check fingers 0
} -returnCodes error -result {sizer: request M1 has no valid fingers (0)}

test sizer-1.15 {1000 fingers pass the field check} -body {
    dict get [check fingers 1000] fingers
} -result 1000

test sizer-1.16 {1001 fingers fail} -body {
    check fingers 1001
} -returnCodes error -result {sizer: request M1 has no valid fingers (1001)}

test sizer-1.18 {a count of 1000 passes the field check} -body {
    dict get [check count 1000] count
} -result 1000

test sizer-1.19 {a count of 1001 fails} -body {
    check count 1001
} -returnCodes error -result {sizer: request M1 has no valid count (1001)}

test sizer-1.20 {no count fails} -body {
    check count 0
} -returnCodes error -result {sizer: request M1 has no valid count (0)}

test sizer-1.21 {a count written as a fraction fails} -body {
    check count 2.5
} -returnCodes error -result {sizer: request M1 has no valid count (2.5)}

test sizer-1.17 {a device other than nmos or pmos fails naming it} -body {
    check device nfet
} -returnCodes error -result {sizer: request M1 asks for device nfet, which is neither nmos nor pmos}

test sizer-1.18 {a request with a field and no value fails} -body {
    ::sizer::check M1 {device nmos l}
} -returnCodes error -result {sizer: request M1 is not a dict of field and value}

test sizer-1.19 {a gm request becomes gm/ID} -body {
    set checked [::sizer::check M1 [without gmid gm 6e-5]]
    list [format %.6g [dict get $checked gmid]] [dict exists $checked gm]
} -result {15 0}

test sizer-1.20 {a corner without tables fails naming it} -body {
    check corner sf
} -returnCodes error -result {sizer: request M1 asks for corner sf, which has no table (tt, ss, ff)}

test sizer-1.21 {a temperature without tables fails naming it} -body {
    check temp 85
} -returnCodes error -result {sizer: request M1 asks for 85 C, which has no table (-20, 27 C)}

test sizer-1.22 {a temperature of abc fails naming the request and the value} -body {
    check temp abc
} -returnCodes error -match glob -result {sizer: request M1 *abc*}

# ----------------------------------------------------------------------------
# Kit and tables
# ----------------------------------------------------------------------------

test sizer-2.1 {an unknown kit fails naming it} -body {
    ::sizer::setup nokit $tables
} -returnCodes error -result {sizer: unknown kit nokit (known: ihp-sg13g2)}

test sizer-2.2 {a missing table fails naming its path} -setup {
    file mkdir [file join $scratch empty]
    ::sizer::setup ihp-sg13g2 [file join $scratch empty]
} -body {
    size
} -returnCodes error -match glob \
    -result {sizer: the sg13_lv_nmos table at tt, 27 C is missing (*empty/sg13_lv_nmos_tt_27.db)*}

test sizer-2.3 {the tiny table sizes a request inside its grid} -setup {
    use_fixture good
} -body {
    set result [size {*}$inside]
    list [dict get $result model] [dict get $result fingers]
} -result {sg13_lv_nmos 1}

test sizer-2.4 {a NULL in a curve fails as a short row} -setup {
    use_fixture null sizer_null.sql
} -body {
    size {*}$inside
} -returnCodes error -match glob \
    -result {sizer: table *null/sg13_lv_nmos_tt_27.db has a short row at VGS 500 mV, finger 1000 nm, L 500 nm, VSB 0 mV, VDS 500 mV (no gm)}

test sizer-2.5 {text in a REAL column fails naming it} -setup {
    use_fixture text sizer_text.sql
} -body {
    size {*}$inside
} -returnCodes error -match glob \
    -result {sizer: table *text/sg13_lv_nmos_tt_27.db holds 'abc' as gm at VGS 500 mV, finger 1000 nm, L 500 nm, VSB 0 mV, VDS 500 mV, which is no number}

test sizer-2.6 {a header without a device fails} -setup {
    use_fixture no_device sizer_no_device.sql
} -body {
    size {*}$inside
} -returnCodes error -match glob \
    -result {sizer: table *no_device/sg13_lv_nmos_tt_27.db names no device in its meta table}

test sizer-2.7 {a curve with a row missing fails as short} -setup {
    use_fixture short_curve sizer_short_curve.sql
} -body {
    size {*}$inside
} -returnCodes error -match glob \
    -result {sizer: table *short_curve/sg13_lv_nmos_tt_27.db has a short curve at finger 1000 nm, L 500 nm, VSB 0 mV, VDS 500 mV (2 of 3 points)}

test sizer-2.8 {a file that is no SQLite database fails as garbled} -setup {
    set folder [file join $scratch text_file]
    file mkdir $folder
    file copy -force [case sizer_table.sql] [file join $folder sg13_lv_nmos_tt_27.db]
    ::sizer::setup ihp-sg13g2 $folder
} -body {
    size {*}$inside
} -returnCodes error -match glob \
    -result {sizer: table *text_file/sg13_lv_nmos_tt_27.db is garbled: *}

test sizer-2.9 {a PMOS table under the NMOS name is refused} -setup {
    use_fixture pmos sizer_pmos.sql
} -body {
    size {*}$inside
} -returnCodes error -match glob \
    -result {sizer: table *pmos/sg13_lv_nmos_tt_27.db holds device sg13_lv_pmos, not the sg13_lv_nmos asked for}

test sizer-2.10 {a table of another temperature under the 27 C name is refused} -setup {
    use_fixture cold sizer_cold.sql
} -body {
    size {*}$inside
} -returnCodes error -match glob \
    -result {sizer: table *cold/sg13_lv_nmos_tt_27.db holds temperature -20, not the 27 asked for}

# A garbled table is raised with the table's own error code, so that the
# size run and the invariant stop on it and never count a refused request.
proc table_fault {script} {
    set status [catch {uplevel 1 $script} message options]
    return [list $status [lrange [dict get $options -errorcode] 0 1] $message]
}

test sizer-2.11 {an NMOS table whose meta gives type pmos is garbled} -setup {
    use_fixture type_pmos sizer_type_pmos.sql
} -body {
    table_fault {size {*}$inside}
} -match glob -result {1 {SIZER TABLE} {sizer: table *type_pmos/sg13_lv_nmos_tt_27.db is garbled: its meta gives type pmos where sg13_lv_nmos needs nmos}}

test sizer-2.12 {a table whose meta names kit nokit is garbled} -setup {
    use_fixture kit_nokit sizer_kit_nokit.sql
} -body {
    table_fault {size {*}$inside}
} -match glob -result {1 {SIZER TABLE} {sizer: table *kit_nokit/sg13_lv_nmos_tt_27.db is garbled: its meta gives kit nokit where sg13_lv_nmos needs ihp-sg13g2}}

test sizer-2.13 {a curve with its drain current negated is garbled and no refusal} -setup {
    use_fixture negated sizer_negated.sql
} -body {
    table_fault {size {*}$inside}
} -match glob -result {1 {SIZER TABLE} {sizer: table *negated/sg13_lv_nmos_tt_27.db holds ids -* A at VGS 400 mV, finger 1000 nm, L 500 nm, VSB 0 mV, VDS 500 mV, which is garbled}}

test sizer-2.14 {the same request on the whole fixture is sized} -setup {
    use_fixture whole
} -body {
    dict get [size {*}$inside] model
} -result sg13_lv_nmos

# ----------------------------------------------------------------------------
# Table range
# ----------------------------------------------------------------------------

test sizer-3.1 {a gm/ID above the peak fails giving the curve's range} -constraints tables -setup {
    use_tables
} -body {
    size gmid 40
} -returnCodes error -match glob \
    -result {sizer: M1 asks for gm/ID 40 /V, outside the table's * to 31.* /V at finger * nm, L 1000 nm, VDS 600 mV, VSB 0 mV (*sg13_lv_nmos_tt_27.db)}

test sizer-3.2 {a VDS of 1.3 V fails giving the range} -constraints tables -setup {
    use_tables
} -body {
    size vds 1.3
} -returnCodes error -match glob \
    -result {sizer: M1 asks for VDS 1300 mV, outside the table's 0 to 1200 mV (*)}

test sizer-3.3 {a VSB of 0.7 V fails giving the range} -constraints tables -setup {
    use_tables
} -body {
    size vsb 0.7
} -returnCodes error -match glob \
    -result {sizer: M1 asks for VSB 700 mV, outside the table's 0 to 600 mV (*)}

test sizer-3.4 {an untabulated L of 0.6 um fails listing the lengths} -constraints tables -setup {
    use_tables
} -body {
    size l 0.6
} -returnCodes error -match glob \
    -result {sizer: M1 asks for L 0.6 um, which is not tabulated (0.13, 0.25, 0.35, 0.5, 0.75, 1, 2, 5, 8, 10 um, *)}

test sizer-3.5 {a finger width of 0.1 um fails giving the range} -constraints tables -setup {
    use_tables
} -body {
    size finger 0.1
} -returnCodes error -match glob \
    -result {sizer: M1 asks for finger width 100 nm, outside the table's 150 to 5000 nm (*)}

test sizer-3.6 {a finger width of 6 um fails giving the range} -constraints tables -setup {
    use_tables
} -body {
    size finger 6
} -returnCodes error -match glob \
    -result {sizer: M1 asks for finger width 6000 nm, outside the table's 150 to 5000 nm (*)}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test sizer-4.1 {a VDS of 1.2 V passes} -constraints tables -setup {
    use_tables
} -body {
    dict get [size vds 1.2] vds
} -result 1.2

test sizer-4.2 {a VDS of 1.201 V fails} -constraints tables -setup {
    use_tables
} -body {
    size vds 1.201
} -returnCodes error -match glob -result {sizer: M1 asks for VDS 1201 mV, outside *}

test sizer-4.3 {a VSB of 0.6 V passes} -constraints tables -setup {
    use_tables
} -body {
    dict get [size vsb 0.6] vsb
} -result 0.6

test sizer-4.4 {a VSB of 0.61 V fails} -constraints tables -setup {
    use_tables
} -body {
    size vsb 0.61
} -returnCodes error -match glob -result {sizer: M1 asks for VSB 610 mV, outside *}

test sizer-4.5 {a finger width of 0.5 um passes} -constraints tables -setup {
    use_tables
} -body {
    dict get [size finger 0.5] finger
} -result 0.5

test sizer-4.6 {a finger width of 0.149 um fails} -constraints tables -setup {
    use_tables
} -body {
    size finger 0.149
} -returnCodes error -match glob -result {sizer: M1 asks for finger width 149 nm, outside *}

test sizer-4.20 {a width that needs over 1000 fingers is refused} -constraints tables -setup {
    use_tables
} -body {
    ::sizer::size M1 [dict merge [without gmid] {vgs 0.1 id 1e-3}]
} -returnCodes error -match glob -result {sizer: M1 needs * fingers, more than the 1000 a device may have}

# One 5 um finger carries about 9 uA at gm/ID 15, so the request asks
# for that much and is drawn at its target.
test sizer-4.7 {a finger width of 5 um passes} -constraints tables -setup {
    use_tables
} -body {
    dict get [size finger 5 id 9e-6] finger
} -result 5.0

test sizer-4.8 {a finger width of 5.01 um fails} -constraints tables -setup {
    use_tables
} -body {
    size finger 5.01
} -returnCodes error -match glob -result {sizer: M1 asks for finger width 5010 nm, outside *}

# A fixed finger of 2 um reads one curve, so its own peak and last point
# are the limits.
test sizer-4.9 {a gm/ID 0.1 % under the curve's peak passes} -constraints tables -setup {
    use_tables
    set peak [table_value sg13_lv_nmos_tt_27 "SELECT max(gmid) FROM derived WHERE $curve"]
} -body {
    dict get [size gmid [expr {0.999 * $peak}] id 1e-8 finger 2 fingers 1] fingers
} -result 1

test sizer-4.10 {a gm/ID 0.1 % over the curve's peak fails} -constraints tables -setup {
    use_tables
    set peak [table_value sg13_lv_nmos_tt_27 "SELECT max(gmid) FROM derived WHERE $curve"]
} -body {
    size gmid [expr {1.001 * $peak}] id 1e-8 finger 2 fingers 1
} -returnCodes error -match glob -result {sizer: M1 asks for gm/ID * /V, outside the table's *}

test sizer-4.11 {a gm/ID 0.5 % over the curve's last point passes} -constraints tables -setup {
    use_tables
    set last [table_value sg13_lv_nmos_tt_27 "SELECT gmid FROM derived WHERE $curve AND vgs_mv = 1200"]
} -body {
    dict get [size gmid [expr {1.005 * $last}] id 1e-6 finger 2 fingers 1] fingers
} -result 1

test sizer-4.12 {a gm/ID 0.5 % under the curve's last point fails} -constraints tables -setup {
    use_tables
    set last [table_value sg13_lv_nmos_tt_27 "SELECT gmid FROM derived WHERE $curve AND vgs_mv = 1200"]
} -body {
    size gmid [expr {0.995 * $last}] id 1e-6 finger 2 fingers 1
} -returnCodes error -match glob -result {sizer: M1 asks for gm/ID * /V, outside the table's *}

# At VGS 0.4 V the ID of one 0.5 um finger is the least a single finger
# carries, and the ID of one 5 um finger the most.
test sizer-4.13 {one finger 2 % over the least width passes} -constraints tables -setup {
    use_tables
    set edge [finger_current 150]
} -body {
    set result [::sizer::size M1 [without gmid vgs 0.4 id [expr {1.02 * $edge}]]]
    set finger [dict get $result finger]
    list [dict get $result fingers] [expr {$finger >= 0.15 && $finger <= 0.16}]
} -result {1 1}

# A finger under the kit's least width is drawn at that width where the
# device still meets its target, here 0.5 mV off the VGS asked.
test sizer-4.14 {one finger 2 % under the least width is drawn at the least width} -constraints tables -setup {
    use_tables
    set edge [finger_current 150]
} -body {
    set result [::sizer::size M1 [without gmid vgs 0.4 id [expr {0.98 * $edge}]]]
    list [dict get $result fingers] [dict get $result finger] [expr {abs([dict get $result vgs] - 0.4) < 0.002}]
} -result {1 0.15 1}

test sizer-4.21 {one finger a third of the least width fails giving the miss at that width} -constraints tables -setup {
    use_tables
    set edge [finger_current 150]
} -body {
    ::sizer::size M1 [without gmid vgs 0.4 id [expr {$edge / 3.0}]]
} -returnCodes error -match glob -result {sizer: M1 sizes W 0.05* um in 1 finger(s) of 0.05* um, under the table's least finger width 0.15 um, and at that width gives VGS 0.3* V against the 0.4 V asked, -* mV; *}

test sizer-4.15 {one asked finger 2 % under the widest passes} -constraints tables -setup {
    use_tables
    set edge [finger_current 5000]
} -body {
    set result [::sizer::size M1 [without gmid vgs 0.4 id [expr {0.98 * $edge}] fingers 1]]
    set finger [dict get $result finger]
    list [dict get $result fingers] [expr {$finger >= 4.88 && $finger <= 5.0}]
} -result {1 1}

test sizer-4.16 {one asked finger 2 % over the widest fails} -constraints tables -setup {
    use_tables
    set edge [finger_current 5000]
} -body {
    ::sizer::size M1 [without gmid vgs 0.4 id [expr {1.02 * $edge}] fingers 1]
} -returnCodes error -match glob -result {sizer: M1 sizes W * in 1 finger(s) of * um, over the table's widest finger 5.0 um*}

# ----------------------------------------------------------------------------
# Requests that must differ or agree
# ----------------------------------------------------------------------------

test sizer-5.1 {VDS and VSB exchanged give another answer} -constraints tables -setup {
    use_tables
} -body {
    expr {[answer [size vds 0.4 vsb 0.2]] ne [answer [size vds 0.2 vsb 0.4]]}
} -result 1

# ss at 27 C and tt at -20 C, then the same two requests with their
# temperatures exchanged, give four answers.
test sizer-5.2 {corner and temperature exchanged between two requests give four answers} -constraints tables -setup {
    use_tables
} -body {
    set answers {}
    foreach {corner temp} {ss 27 tt -20 ss -20 tt 27} {
        lappend answers [answer [size corner $corner temp $temp]]
    }
    llength [lsort -unique $answers]
} -result 4

test sizer-5.3 {the same fields in another order give the same answer exactly} -constraints tables -setup {
    use_tables
} -body {
    set forward [::sizer::size M1 $base]
    set reverse {}
    foreach field [lreverse [dict keys $base]] {
        dict set reverse $field [dict get $base $field]
    }
    expr {[::sizer::size M1 $reverse] eq $forward}
} -result 1

test sizer-5.4 {an NMOS and a PMOS with equal numbers differ} -constraints tables -setup {
    use_tables
} -body {
    set nmos [size device nmos]
    set pmos [size device pmos]
    list [dict get $nmos model] [dict get $pmos model] [expr {[answer $nmos] ne [answer $pmos]}]
} -result {sg13_lv_nmos sg13_lv_pmos 1}

test sizer-5.5 {a higher VSB raises VTH at the same gm/ID} -constraints tables -setup {
    use_tables
} -body {
    expr {[dict get [size vsb 0.4] vth] > [dict get [size vsb 0] vth] + 0.02}
} -result 1

test sizer-5.6 {the slow corner takes a higher VGS than the fast one} -constraints tables -setup {
    use_tables
} -body {
    expr {[dict get [size corner ss] vgs] > [dict get [size corner ff] vgs] + 0.02}
} -result 1

test sizer-5.7 {a gm request equals the gm/ID request of the same ratio} -constraints tables -setup {
    use_tables
} -body {
    set by_gmid [size]
    set by_gm   [::sizer::size M1 [without gmid gm 6e-5]]
    list [expr {[dict get $by_gm w] == [dict get $by_gmid w]}] \
        [expr {[dict get $by_gm fingers] == [dict get $by_gmid fingers]}] \
        [expr {[relative [dict get $by_gm vgs] [dict get $by_gmid vgs]] < 1e-9}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Sized results
# ----------------------------------------------------------------------------

test sizer-6.1 {gm/ID lies within 1 % of each request at the design corner} -constraints tables -setup {
    use_tables
    ::sizes::load_design [case design_request_pair.tcl]
} -body {
    set requests [::sizes::requests]
    set found {}
    dict for {name point} [::sizer::resolve] {
        set target [dict get $requests $name gmid]
        lappend found $name [dict get $point corner] [dict get $point temp] \
            [expr {[relative [dict get $point gmid] $target] < 0.01}]
    }
    set found
} -result {M1 ss -20 1 MP ss -20 1}

test sizer-6.2 {W is the fingers times the finger width} -constraints tables -setup {
    use_tables
} -body {
    set found {}
    foreach id {4e-6 40e-6} {
        set result [size id $id]
        set drawn  [expr {[dict get $result fingers] * [dict get $result finger]}]
        lappend found [expr {[dict get $result fingers] > 1}] [expr {[relative [dict get $result w] $drawn] < 1e-12}]
    }
    set found
} -result {0 1 1 1}

test sizer-6.3 {a sized finger width lies on the 0.01 um grid} -constraints tables -setup {
    use_tables
} -body {
    set off {}
    foreach gmid {8 12 15 20 25} {
        set steps [expr {[dict get [size gmid $gmid id 40e-6] finger] / 0.01}]
        if {abs($steps - round($steps)) > 1e-6} {
            lappend off $gmid
        }
    }
    set off
} -result {}

test sizer-6.4 {a 1:3 mirror shares one finger width} -constraints tables -setup {
    use_tables
} -body {
    set results [::sizer::size_group [list MA [request id 2e-6] MB [request id 6e-6]]]
    list [dict get $results MA fingers] [dict get $results MB fingers] \
        [expr {[dict get $results MA finger] == [dict get $results MB finger]}] \
        [expr {[relative [dict get $results MA gmid] 15] < 0.01}] \
        [expr {[relative [dict get $results MB gmid] 15] < 0.01}]
} -result {1 3 1 1 1}

test sizer-6.5 {a 3:1 mirror, wider first, shares the narrower finger width} -constraints tables -setup {
    use_tables
} -body {
    set results [::sizer::size_group [list MB [request id 6e-6] MA [request id 2e-6]]]
    list [dict get $results MA fingers] [dict get $results MB fingers] \
        [expr {[dict get $results MA finger] == [dict get $results MB finger]}] \
        [expr {[relative [dict get $results MA gmid] 15] < 0.01}] \
        [expr {[relative [dict get $results MB gmid] 15] < 0.01}]
} -result {1 3 1 1 1}

test sizer-6.6 {a grouped request that sets its own fingers fails} -constraints tables -setup {
    use_tables
} -body {
    ::sizer::size_group [list MA [request id 2e-6] MB [request id 6e-6 fingers 3]]
} -returnCodes error -result {sizer: request MB is in the group MA, MB and may not set its own fingers}

test sizer-6.7 {a grouped request that sets its own finger width fails} -constraints tables -setup {
    use_tables
} -body {
    ::sizer::size_group [list MA [request id 2e-6 finger 1] MB [request id 6e-6]]
} -returnCodes error -result {sizer: request MA is in the group MA, MB and may not set its own finger}

test sizer-6.8 {a group that mixes lengths fails naming both} -constraints tables -setup {
    use_tables
} -body {
    ::sizer::size_group [list MA [request id 2e-6] MB [request id 6e-6 l 2]]
} -returnCodes error -result {sizer: group MA, MB mixes l 1.0 and 2.0}

test sizer-6.9 {a group of one fails} -body {
    ::sizer::size_group [list MA [request id 2e-6]]
} -returnCodes error -result {sizer: a group needs two devices or more, not MA}

# ----------------------------------------------------------------------------
# Design files with requests
# ----------------------------------------------------------------------------

test sizer-7.1 {a design file with requests and a corner line loads} -body {
    ::sizes::load_design [case design_request_pair.tcl]
    list [dict keys [::sizes::requests]] [dict get [::sizes::requests] MP device] $::sizes::operating
} -result {{M1 MP} pmos {ss -20}}

test sizer-7.2 {requests without a corner line fail} -body {
    ::sizes::load_design [case design_request_no_corner.tcl]
} -returnCodes error -match glob -result {sizes: *design_request_no_corner.tcl holds requests but no corner line}

test sizer-7.3 {a second corner line fails naming its line} -body {
    ::sizes::load_design [case design_request_two_corners.tcl]
} -returnCodes error -match glob -result {*design_request_two_corners.tcl line 10: sizes: a second corner line, after corner tt 27}

test sizer-7.4 {a group of one request fails naming its line} -body {
    ::sizes::load_design [case design_request_lone_group.tcl]
} -returnCodes error -match glob -result {*design_request_lone_group.tcl line 9: sizes: a group needs two requests or more, not 'MA'}

test sizer-7.5 {a group member sized by hand fails naming it} -body {
    ::sizes::load_design [case design_request_group_mos.tcl]
} -returnCodes error -match glob -result {*line 10: sizes: group member MB is no request above the group line}

test sizer-7.6 {a request in two groups fails naming it} -body {
    ::sizes::load_design [case design_request_two_groups.tcl]
} -returnCodes error -match glob -result {*line 12: sizes: instance MB is in two groups}

test sizer-7.7 {a request with a field and no value fails naming its line} -body {
    ::sizes::load_design [case design_request_odd.tcl]
} -returnCodes error -match glob -result {*line 8: sizes: request M1 is not a list of field and value}

test sizer-7.8 {a request and a hand size for one instance fail} -body {
    ::sizes::load_design [case design_request_twice.tcl]
} -returnCodes error -match glob -result {*line 9: sizes: instance M1 is sized twice}

test sizer-7.9 {resolved requests take their rows in the size table} -constraints tables -setup {
    use_tables
    ::sizes::load_design [case design_request_pair.tcl]
} -body {
    set points [::sizer::resolve]
    ::sizes::write [file join $scratch pair.csv]
    set back [::sizes::read [file join $scratch pair.csv]]
    list [dict keys $back] [dict get $back MP model] \
        [expr {[dict get $back M1 w_um] == [::sizes::format_number [dict get $points M1 w]]}]
} -result {{M1 MP MS} sg13_lv_pmos 1}

test sizer-7.10 {a corner given to resolve overrides the corner line} -constraints tables -setup {
    use_tables
    ::sizes::load_design [case design_request_pair.tcl]
} -body {
    set point [dict get [::sizer::resolve tt 27] M1]
    list [dict get $point corner] [dict get $point temp]
} -result {tt 27}

test sizer-7.14 {a request with a corner of its own fails instead of being moved} -constraints tables -setup {
    use_tables
    ::sizes::load_design [case design_request_own_corner.tcl]
} -body {
    ::sizer::resolve
} -returnCodes error -match glob -result {*design_request_own_corner.tcl line 8: sizer: request M1 sets its own corner, and a design file sizes every request at its corner line}

test sizer-7.11 {a group in a design file shares one finger width} -constraints tables -setup {
    use_tables
    ::sizes::load_design [case design_request_group.tcl]
} -body {
    set points [::sizer::resolve]
    list [dict get $points MA fingers] [dict get $points MB fingers] \
        [expr {[dict get $points MA finger] == [dict get $points MB finger]}]
} -result {1 3 1}

test sizer-7.12 {the operating points file has a header and a line a request} -constraints tables -setup {
    use_tables
    ::sizes::load_design [case design_request_pair.tcl]
} -body {
    ::sizer::write_points [::sizer::resolve] [file join $scratch pair.op.csv]
    set lines [split [string trim [contents [file join $scratch pair.op.csv]]] \n]
    list [llength $lines] [lindex [split [lindex $lines 0] ,] 4] [lrange [split [lindex $lines 2] ,] 0 3]
} -result {3 gmid_per_v {MP sg13_lv_pmos ss -20}}

test sizer-7.13 {write_sizes.tcl for kit nokit fails and writes nothing} -body {
    set output [file join $scratch nokit.csv]
    set status [catch {exec [info nameofexecutable] [file join $root sizer write_sizes.tcl] \
        nokit [case design_request_pair.tcl] $tables $output 2>@1} message]
    list $status [string match {*unknown kit nokit*} $message] [file exists $output]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Figures against an AC run and a hand value
# ----------------------------------------------------------------------------

# fT from the table, gm / (2 pi cgg), against the frequency where the drain
# current of the same device equals an AC current into its gate. The drain
# current also carries the cgd feedthrough, which put AC 8 % above the
# table when this was written. 20 % still catches a factor of 2 or 2 pi.
test sizer-8.1 {fT from the table lies within 20 % of an AC run} -constraints tables -body {
    set ft [table_value sg13_lv_nmos_tt_27 {SELECT ft FROM derived WHERE finger_nm = 1000
        AND length_nm = 500 AND vsb_mv = 0 AND vds_mv = 600 AND vgs_mv = 500}]
    set deck [join [list "* unity current gain" {*}[::spice::header tt 27] \
        "vbias bias 0 0.5" \
        "rbias bias g  1g" \
        "iin   0    g  dc 0 ac 1" \
        "vd    d    0  0.6" \
        "xm    d g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1" \
        ".control" \
        "ac dec 50 1e8 1e11" \
        "let gain = mag(i(vd))" \
        "meas ac fu when gain=1" \
        ".endc" ".end"] \n]
    set log [::spice::run [file join $scratch unity] unity $deck]
    lassign [::measure::require [::measure::values $log] fu] fu
    expr {[relative $ft $fu] < 0.2 ? "within" : "table [format %.3g $ft] Hz, AC [format %.3g $fu] Hz"}
} -result within

# n comes from the table's own subthreshold slope, two currents 40 mV apart
# deep in weak inversion.
test sizer-8.2 {gm/ID in weak inversion lies within 5 % of 1/(n UT)} -constraints tables -body {
    set where "finger_nm = 1000 AND length_nm = 1000 AND vsb_mv = 0 AND vds_mv = 600"
    set low     [table_value sg13_lv_nmos_tt_27 "SELECT ids FROM point WHERE $where AND vgs_mv = 40"]
    set high    [table_value sg13_lv_nmos_tt_27 "SELECT ids FROM point WHERE $where AND vgs_mv = 80"]
    set gmid    [table_value sg13_lv_nmos_tt_27 "SELECT gmid FROM derived WHERE $where AND vgs_mv = 60"]
    set celsius [table_value sg13_lv_nmos_tt_27 "SELECT value FROM meta WHERE key = 'temperature'"]
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set factor  [expr {0.04 / ($thermal * log($high / $low))}]
    set hand    [expr {1.0 / ($factor * $thermal)}]
    list [expr {$factor > 1 && $factor < 2}] \
        [expr {[relative $gmid $hand] < 0.05 ? "within" : "table [format %.4g $gmid], hand [format %.4g $hand]"}]
} -result {1 within}

::sizer::close_tables
file delete -force $scratch
cleanupTests
