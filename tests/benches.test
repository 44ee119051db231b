# ----------------------------------------------------------------------------
# benches.test    Column bias copies of pixel devices
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sizer sizes.tcl]

# Each device of the column bias that copies a device of a pixel cell, and
# the mirror output that copies its own reference. A copy that drifts from
# its partner moves REP, VF or a loop gate away from what the pixel needs.
#                copy  cell          partner
set csa_copies  {MPB   csa           MP
                 MPR   csa           MP
                 M1R   csa           M1
                 M2R   csa           M2
                 MFP   csa           MF
                 MFM   column_bias   MFR}
set loop_copies {MTB   leakage_loop  MT
                 MRD   leakage_loop  MR}

# ----------------------------------------------------------------------------
# Copy check
# ----------------------------------------------------------------------------

proc drawn {row} {
    list [dict get $row model] [::sizes::format_number [dict get $row w_um]] \
        [::sizes::format_number [dict get $row l_um]] [dict get $row fingers] [dict get $row count]
}

# Returns one line for each copy that is missing, whose partner is missing,
# or that differs from its partner in model, W, L, fingers or count. The
# tables are dicts of cell name and size table, column_bias among them.
proc copy_faults {copies tables} {
    set faults {}
    foreach {copy cell partner} $copies {
        set column [dict get $tables column_bias]
        if {![dict exists $tables $cell]} {
            lappend faults "no size table of $cell for $copy"
            continue
        }
        set sizes [dict get $tables $cell]
        if {![dict exists $column $copy]} {
            lappend faults "column_bias has no $copy"
            continue
        }
        if {![dict exists $sizes $partner]} {
            lappend faults "$cell has no $partner, which $copy copies"
            continue
        }
        set have [drawn [dict get $column $copy]]
        set want [drawn [dict get $sizes $partner]]
        if {$have ne $want} {
            lappend faults "$copy is $have, not $cell $partner's $want"
        }
    }
    return $faults
}

proc case_tables {column csa {loop column_loop.csv}} {
    set tables {}
    foreach {cell name} [list column_bias $column csa $csa leakage_loop $loop] {
        dict set tables $cell [::sizes::read [file join $::cases $name]]
    }
    return $tables
}

proc case_faults {column csa {loop column_loop.csv}} {
    copy_faults [concat $::csa_copies $::loop_copies] [case_tables $column $csa $loop]
}

# ----------------------------------------------------------------------------
# Copy check on its own cases
# ----------------------------------------------------------------------------

test benches-1.1 {copies drawn as their partners pass} -body {
    case_faults column_sizes.csv column_csa.csv
} -result {}

test benches-1.2 {a copy 10 nm wider than its partner fails} -body {
    case_faults column_copy_wide.csv column_csa.csv
} -result {{MFP is sg13_lv_nmos 0.59 8 1 1, not csa MF's sg13_lv_nmos 0.58 8 1 1}}

test benches-1.3 {a partner 10 nm wider than its copy fails} -body {
    case_faults column_sizes.csv column_csa_wide.csv
} -result {{MFP is sg13_lv_nmos 0.58 8 1 1, not csa MF's sg13_lv_nmos 0.59 8 1 1}}

test benches-1.4 {a copy in one finger where its partner has two fails} -body {
    case_faults column_copy_fingers.csv column_csa.csv
} -result {{M2R is sg13_lv_nmos 4.08 1 1 1, not csa M2's sg13_lv_nmos 4.08 1 2 1}}

test benches-1.5 {a longer copy fails} -body {
    case_faults column_copy_length.csv column_csa.csv
} -result {{MPB is sg13_lv_pmos 4.06 10 2 1, not csa MP's sg13_lv_pmos 4.06 8 2 1}}

test benches-1.6 {a copy repeated twice fails} -body {
    case_faults column_copy_count.csv column_csa.csv
} -result {{M1R is sg13_lv_nmos 0.69 0.5 1 2, not csa M1's sg13_lv_nmos 0.69 0.5 1 1}}

test benches-1.7 {a mirror output of the other device type fails} -body {
    case_faults column_copy_model.csv column_csa.csv
} -result {{MFM is sg13_lv_nmos 1.51 10 1 1, not column_bias MFR's sg13_lv_pmos 1.51 10 1 1}}

test benches-1.8 {a loop partner 10 nm narrower than its copy fails} -body {
    case_faults column_sizes.csv column_csa.csv column_loop_narrow.csv
} -result {{MRD is sg13_lv_nmos 0.72 10 1 1, not leakage_loop MR's sg13_lv_nmos 0.71 10 1 1}}

test benches-1.9 {a missing copy fails} -body {
    case_faults column_copy_missing.csv column_csa.csv
} -result {{column_bias has no MRD}}

test benches-1.10 {a missing partner fails} -body {
    case_faults column_sizes.csv column_csa_no_mf.csv
} -result {{csa has no MF, which MFP copies}}

test benches-1.11 {a missing size table of a copied cell fails} -body {
    set tables [case_tables column_sizes.csv column_csa.csv]
    copy_faults $::loop_copies [dict remove $tables leakage_loop]
} -result {{no size table of leakage_loop for MTB} {no size table of leakage_loop for MRD}}

test benches-1.12 {a garbled column bias table fails} -body {
    case_faults column_garbled.csv column_csa.csv
} -returnCodes error -match glob -result {sizes: *column_garbled.csv line 5 has 1 fields, not 7}

# ----------------------------------------------------------------------------
# Built column bias
# ----------------------------------------------------------------------------

# The loop's copies need its size table, so a missing one fails here and
# is no skip.
proc built_tables {cells} {
    set tables {}
    foreach cell $cells {
        dict set tables $cell [::sizes::read [file join $::root build sizes $cell.csv]]
    }
    return $tables
}

test benches-2.1 {the column bias copies are drawn as the csa's devices} -body {
    copy_faults $csa_copies [built_tables {column_bias csa}]
} -result {}

test benches-2.2 {the column bias copies are drawn as the leakage loop's devices} -body {
    copy_faults $loop_copies [built_tables {column_bias leakage_loop}]
} -result {}

# ----------------------------------------------------------------------------
# Bench mirrors
# ----------------------------------------------------------------------------

# While the column bias is undrawn, the sign-off benches copy the load and
# discharge currents through mirror devices of their own, so each must be
# drawn as its partner in the csa.
set partners {xmpb MP xmfp MF}

# Returns one line for each bench mirror device that is missing or that
# differs from its partner in model, W, L or fingers.
proc mirror_faults {bench sizes} {
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    set faults {}
    foreach {device partner} $::partners {
        set row [dict get $sizes $partner]
        set pattern "^$device\\s+(?:\\S+\\s+){4}(\\S+)\\s+w=(\\S+)u\\s+l=(\\S+)u\\s+ng=(\\S+)\\s*$"
        set found [regexp -all -inline -line -nocase $pattern $text]
        if {[llength $found] != 5} {
            lappend faults "[file tail $bench]: $device appears [expr {[llength $found] / 5}] times, not once"
            continue
        }
        lassign $found -> model w l fingers
        set want [list [dict get $row model] [::sizes::format_number [dict get $row w_um]] \
            [::sizes::format_number [dict get $row l_um]] [dict get $row fingers]]
        set have [list $model $w $l $fingers]
        if {$have ne $want} {
            lappend faults "[file tail $bench]: $device is $have, not $partner's $want"
        }
    }
    return $faults
}

# ----------------------------------------------------------------------------
# Bench mirror cases
# ----------------------------------------------------------------------------

test benches-3.1 {a bench whose mirrors match passes} -body {
    mirror_faults [file join $cases bench_mirrors.sp] [::sizes::read [file join $cases bench_mirrors.csv]]
} -result {}

test benches-3.2 {a mirror 10 nm wider than its partner fails} -body {
    mirror_faults [file join $cases bench_mirror_wide.sp] [::sizes::read [file join $cases bench_mirrors.csv]]
} -result {{bench_mirror_wide.sp: xmfp is sg13_lv_nmos 0.59 8 1, not MF's sg13_lv_nmos 0.58 8 1}}

test benches-3.3 {a bench without one of the mirrors fails} -body {
    mirror_faults [file join $cases bench_mirror_missing.sp] [::sizes::read [file join $cases bench_mirrors.csv]]
} -result {{bench_mirror_missing.sp: xmpb appears 0 times, not once}}

# ----------------------------------------------------------------------------
# Committed bench mirrors
# ----------------------------------------------------------------------------

set sizes [file join $root build sizes csa.csv]
testConstraint sized [file exists $sizes]
set number 0

foreach bench {charge.sp headroom.sp study/bwlim_step.sp} {
    test benches-4.[incr number] "$bench mirrors match the sized csa" -constraints sized -body {
        mirror_faults [file join $root benches $bench] [::sizes::read $sizes]
    } -result {}
}

cleanupTests
