# ----------------------------------------------------------------------------
# column.test    Column bias outputs against the sizer's operating points
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set runner [file join $root benches column run.tcl]
source [file join $root benches measure.tcl]
source [file join $root sizer sizes.tcl]

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

# One column of one device from build/sizes/CELL.op.csv. A missing file,
# device or column is an error.
proc operating {cell instance column} {
    set path [file join $::root build sizes $cell.op.csv]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    set index [lsearch -exact $header $column]
    if {$index < 0} {
        error "$path has no column $column"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $instance} {
            set value [lindex $fields $index]
            if {![measure::figure $value]} {
                error "$path gives $instance a $column of '$value'"
            }
            return $value
        }
    }
    error "$path has no $instance"
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

proc near {value reference limit} {
    expr {abs($value - $reference) < $limit}
}

proc near_ratio {value reference limit} {
    expr {abs($value / $reference - 1.0) < $limit}
}

test near-past-limit {values 10.1 mV apart differ in either order} -body {
    list [near 0.4101 0.400 0.010] [near 0.400 0.4101 0.010]
} -result {0 0}

test near-within-limit {values 9.9 mV apart match in either order} -body {
    list [near 0.4099 0.400 0.010] [near 0.400 0.4099 0.010]
} -result {1 1}

test near-ratio-past-limit {4.41 and 3.59 nA lie outside 10 % of 4 nA} -body {
    list [near_ratio 4.41 4.0 0.10] [near_ratio 3.59 4.0 0.10]
} -result {0 0}

test near-ratio-within-limit {4.39 and 3.61 nA lie inside 10 % of 4 nA} -body {
    list [near_ratio 4.39 4.0 0.10] [near_ratio 3.61 4.0 0.10]
} -result {1 1}

# ----------------------------------------------------------------------------
# Run at tt, 27 C
# ----------------------------------------------------------------------------

set folder [file join $root build tests column_tt_27]
exec tclsh $runner [file join $root build netlists] tt 27 $folder
set channel [open [file join $folder report.txt] r]
set report [measure::values [read $channel]]
close $channel

proc figure {name} {
    lindex [measure::require $::report $name] 0
}

# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

# REP is the gate of M1R, drawn as the csa's M1 and carrying the same
# 2.5 uA, so it lies at the VGS that the sizer gives M1.
test column-rep-against-m1 {REP lies within 10 mV of the sizer's VGS of M1} -body {
    set vgs [operating csa M1 vgs_v]
    set rep [figure rep_v]
    list [near $rep $vgs 0.010] [format %.1f [expr {1000 * ($rep - $vgs)}]]
} -match glob -result {1 *}

# MFP carries IF into REP, and REP sits within a millivolt of the pixel's
# IN, so MF at VDS 0.2 V copies IF to within a few per cent.
test column-mf-against-if {MF carries IF = 4 nA within 10 % at 200 mV} -body {
    set current [figure mf_na]
    list [near_ratio $current 4.0 0.10] [format %.2f $current]
} -match glob -result {1 *}

test column-vf-against-mf {VF less REP lies within 10 mV of the sizer's VGS of MF} -body {
    set vgs [operating csa MF vgs_v]
    set gate [expr {[figure vf_v] - [figure rep_v]}]
    list [near $gate $vgs 0.010] [format %.1f [expr {1000 * ($gate - $vgs)}]]
} -match glob -result {1 *}

test column-vbp-against-mp {VBP_CSA lies within 10 mV of VDDA less the sizer's VGS of MP} -body {
    set vgs [operating csa MP vgs_v]
    set gate [figure vbp_v]
    list [near $gate [expr {1.2 - $vgs}] 0.010] [format %.1f [expr {1000 * (1.2 - $vgs - $gate)}]]
} -match glob -result {1 *}

# MRD's source is REP, so VR_LEAK stands its VGS above REP and not above
# VSS.
test column-vr-against-mrd {VR_LEAK less REP lies within 10 mV of the sizer's VGS of MRD} -body {
    set vgs [operating column_bias MRD vgs_v]
    set gate [expr {[figure vr_leak_v] - [figure rep_v]}]
    list [near $gate $vgs 0.010] [format %.1f [expr {1000 * ($gate - $vgs)}]]
} -match glob -result {1 *}

test column-vb-against-mtb {VB_LEAK lies within 10 mV of VDDA less the sizer's VGS of MTB} -body {
    set vgs [operating column_bias MTB vgs_v]
    set gate [figure vb_leak_v]
    list [near $gate [expr {1.2 - $vgs}] 0.010] [format %.1f [expr {1000 * (1.2 - $vgs - $gate)}]]
} -match glob -result {1 *}

# Each line's pole is its low-frequency impedance against its own
# capacitors at the kit's 1.5 fF/um2 and the gates on it, taken from the
# sizer's cgg. VBP_CSA carries the 16 MPR and the pixel's MP, VF the 16
# MFP and the pixel's MF.
proc own_capacitance {device} {
    set row [dict get [::sizes::read [file join $::root build sizes column_bias.csv]] $device]
    expr {1.5e-15 * [dict get $row w_um] * [dict get $row l_um] * [dict get $row count]}
}

proc hand_pole {mohm capacitance} {
    expr {1.0 / (2 * acos(-1) * $mohm * 1e6 * $capacitance)}
}

test column-vf-against-mfp {VF's impedance lies within 10 % of one over 16 MFP's gm} -body {
    set gm [expr {16 * [operating csa MF gm_s]}]
    set mohm [figure vf_mohm]
    list [near_ratio $mohm [expr {1e-6 / $gm}] 0.10] [format %.3f $mohm]
} -match glob -result {1 *}

test column-vbp-pole-against-hand {VBP_CSA's pole lies within 10 % of its RC} -body {
    set capacitance [expr {[own_capacitance CBP] + 17 * [operating csa MP cgg_f]}]
    set hand [hand_pole [figure vbp_mohm] $capacitance]
    list [near_ratio [figure vbp_pole_hz] $hand 0.10] [format %.0f $hand]
} -match glob -result {1 *}

test column-vf-pole-against-hand {VF's pole lies within 10 % of its RC} -body {
    set capacitance [expr {[own_capacitance CVF] + 17 * [operating csa MF cgg_f]}]
    set hand [hand_pole [figure vf_mohm] $capacitance]
    list [near_ratio [figure vf_pole_hz] $hand 0.10] [format %.0f $hand]
} -match glob -result {1 *}

test column-rep-offset-sense {the offset is REP less the baseline, not the reverse} -body {
    expr {abs([figure rep_offset_mv] - 1000 * ([figure rep_v] - [figure baseline_v])) < 0.001}
} -result 1

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

test column-no-netlists {the runner fails on a folder without the netlists} -body {
    catch {exec tclsh $runner [file join $root build netlists_absent] tt 27 \
        [file join $root build tests column_absent]} message
    string match {*cannot read*netlists_absent/csa.spice*} $message
} -result 1

test column-unknown-corner {the runner refuses a corner it does not know} -body {
    catch {exec tclsh $runner [file join $root build netlists] nocorner 27 \
        [file join $root build tests column_nocorner]} message
    string match {*unknown corner nocorner*} $message
} -result 1

test column-garbled-netlist {the runner fails on a column bias netlist that ngspice cannot read} -body {
    set scratch [file join $root build tests column_garbled]
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $root build netlists csa.spice] [file join $scratch csa.spice]
    file copy [file join $cases column_garbled.spice] [file join $scratch column_bias.spice]
    list [catch {exec tclsh $runner $scratch tt 27 [file join $scratch run]} message] \
        [string match {*run.tcl: spice: ngspice failed*} $message]
} -result {1 1}

test column-operating-missing {a device missing from the operating points fails} -body {
    operating csa MNONE vgs_v
} -returnCodes error -match glob -result {*csa.op.csv has no MNONE}

cleanupTests
