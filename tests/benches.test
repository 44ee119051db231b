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
# the mirror output that copies its own reference, with the number of
# copies that stand for one partner. A copy that drifts from its partner
# moves REP, VF or a loop gate away from what the pixel needs.
#                copy  cell          partner  copies
set csa_copies  {MPB   csa           MP       16
                 MPR   csa           MP       16
                 M1R   csa           M1       16
                 M2R   csa           M2       16
                 MFP   csa           MF       16
                 MFM   column_bias   MFR      1}
set loop_copies {MTB   leakage_loop  MT       1
                 MRD   leakage_loop  MR       1}

# ----------------------------------------------------------------------------
# Copy check
# ----------------------------------------------------------------------------

proc drawn {row {copies 1}} {
    list [dict get $row model] [::sizes::format_number [dict get $row w_um]] \
        [::sizes::format_number [dict get $row l_um]] [dict get $row fingers] \
        [expr {$copies * [dict get $row count]}]
}

# Returns one line for each copy that is missing, whose partner is missing,
# or that differs from its partner in model, W, L, fingers or count times
# its copies. The tables are dicts of cell name and size table, column_bias
# among them.
proc copy_faults {copies tables} {
    set faults {}
    foreach {copy cell partner number} $copies {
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
        set want [drawn [dict get $sizes $partner] $number]
        if {$have eq $want} {
            continue
        }
        set fault "$copy is $have, not $cell $partner's [drawn [dict get $sizes $partner]]"
        if {$number > 1} {
            append fault " repeated $number times"
        }
        lappend faults $fault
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
} -result {{MFP is sg13_lv_nmos 0.59 8 1 16, not csa MF's sg13_lv_nmos 0.58 8 1 1 repeated 16 times}}

test benches-1.3 {a partner 10 nm wider than its copy fails} -body {
    case_faults column_sizes.csv column_csa_wide.csv
} -result {{MFP is sg13_lv_nmos 0.58 8 1 16, not csa MF's sg13_lv_nmos 0.59 8 1 1 repeated 16 times}}

test benches-1.4 {a copy in one finger where its partner has two fails} -body {
    case_faults column_copy_fingers.csv column_csa.csv
} -result {{M2R is sg13_lv_nmos 4.08 1 1 16, not csa M2's sg13_lv_nmos 4.08 1 2 1 repeated 16 times}}

test benches-1.5 {a longer copy fails} -body {
    case_faults column_copy_length.csv column_csa.csv
} -result {{MPB is sg13_lv_pmos 4.06 10 2 16, not csa MP's sg13_lv_pmos 4.06 8 2 1 repeated 16 times}}

test benches-1.6 {a copy repeated twice and not 16 times fails} -body {
    case_faults column_copy_count.csv column_csa.csv
} -result {{M1R is sg13_lv_nmos 0.69 0.5 1 2, not csa M1's sg13_lv_nmos 0.69 0.5 1 1 repeated 16 times}}

test benches-1.7 {a mirror output of the other device type fails} -body {
    case_faults column_copy_model.csv column_csa.csv
} -result {{MFM is sg13_lv_nmos 1.51 10 1 16, not column_bias MFR's sg13_lv_pmos 1.51 10 1 16}}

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

test benches-1.13 {a copy repeated 15 times fails} -body {
    case_faults column_copy_fifteen.csv column_csa.csv
} -result {{MFP is sg13_lv_nmos 0.58 8 1 15, not csa MF's sg13_lv_nmos 0.58 8 1 1 repeated 16 times}}

test benches-1.14 {a copy repeated 17 times fails} -body {
    case_faults column_copy_seventeen.csv column_csa.csv
} -result {{MPR is sg13_lv_pmos 4.06 8 2 17, not csa MP's sg13_lv_pmos 4.06 8 2 1 repeated 16 times}}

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
# Inline column bias
# ----------------------------------------------------------------------------

# While the column bias is undrawn, the sign-off benches hold its devices
# inline, each as many times as its size table repeats it.
set inline_devices {MPB RBP CBP M1R M2R MPR MFP CVF}

# Returns one line for each inline device whose lines in the bench number
# other than its count, or one of whose lines differs from the column
# bias's size table in model, W, L or fingers or cannot be read.
proc inline_faults {bench sizes} {
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    set faults {}
    foreach device $::inline_devices {
        if {![dict exists $sizes $device]} {
            lappend faults "the column bias has no $device"
            continue
        }
        set row [dict get $sizes $device]
        set name x[string tolower $device]
        set lines [regexp -all -inline -line -nocase "^${name}(?:_\\d+)?\\s.*$" $text]
        set count [dict get $row count]
        if {[llength $lines] != $count} {
            lappend faults "[file tail $bench]: $name appears [llength $lines] times, not $count"
            continue
        }
        set want [list [dict get $row model] [::sizes::format_number [dict get $row w_um]] \
            [::sizes::format_number [dict get $row l_um]] [dict get $row fingers]]
        foreach line $lines {
            if {![regexp -nocase {\s(\S+)\s+w=(\S+)u\s+l=(\S+)u(?:\s+ng=(\S+))?\s*$} $line -> model w l fingers]} {
                lappend faults "[file tail $bench]: cannot read the size of: $line"
                continue
            }
            if {$fingers eq {}} {
                set fingers 1
            }
            set have [list $model $w $l $fingers]
            if {$have ne $want} {
                lappend faults "[file tail $bench]: [lindex $line 0] is $have, not $device's $want"
            }
        }
    }
    return $faults
}

# ----------------------------------------------------------------------------
# Inline cases
# ----------------------------------------------------------------------------

proc case_inline {bench {sizes bench_inline.csv}} {
    inline_faults [file join $::cases $bench] [::sizes::read [file join $::cases $sizes]]
}

test benches-3.1 {a bench that holds every device as often as its count passes} -body {
    case_inline bench_inline.sp
} -result {}

test benches-3.2 {one copy 10 nm wider than the size table fails} -body {
    case_inline bench_inline_wide.sp
} -result {{bench_inline_wide.sp: xmfp_2 is sg13_lv_nmos 1.2 8 1, not MFP's sg13_lv_nmos 1.19 8 1}}

test benches-3.3 {one copy short fails} -body {
    case_inline bench_inline_short.sp
} -result {{bench_inline_short.sp: xm1r appears 1 times, not 2}}

test benches-3.4 {one copy over fails} -body {
    case_inline bench_inline_extra.sp
} -result {{bench_inline_extra.sp: xmpr appears 3 times, not 2}}

test benches-3.5 {a bench without the VF decoupling fails} -body {
    case_inline bench_inline_missing.sp
} -result {{bench_inline_missing.sp: xcvf appears 0 times, not 2}}

test benches-3.6 {a size without its unit fails} -body {
    case_inline bench_inline_garbled.sp
} -result {{bench_inline_garbled.sp: cannot read the size of: xm2r_1  rep     rep     mid     vss     sg13_lv_nmos w=3.04 l=1u ng=1}}

test benches-3.7 {a size table without one inline device fails} -body {
    case_inline bench_inline.sp bench_inline_no_rbp.csv
} -result {{the column bias has no RBP}}

# ----------------------------------------------------------------------------
# Committed benches
# ----------------------------------------------------------------------------

set sizes [file join $root build sizes column_bias.csv]
testConstraint sized [file exists $sizes]
set number 0

foreach bench {charge.sp headroom.sp study/bwlim_step.sp} {
    test benches-4.[incr number] "$bench holds the built column bias inline" -constraints sized -body {
        inline_faults [file join $root benches $bench] [::sizes::read $sizes]
    } -result {}
}

cleanupTests
