# ----------------------------------------------------------------------------
# charge.test    Charge bench against a hand calculation
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizes.tcl]
source [file join $root benches measure.tcl]
source [file join $root benches spice.tcl]
source [file join $root tests hand.tcl]

# ----------------------------------------------------------------------------
# Bench runner
# ----------------------------------------------------------------------------

# Runs benches/charge.sp on the schematic netlist at one corner, with the
# header that signoff would write, and returns the printed figures. Each
# setting is simulated once and kept for the tests that read it.
proc run_charge {corner temp bwlim {ifeed 4n}} {
    global root done
    set key $corner/$temp/$bwlim/$ifeed
    if {![info exists done($key)]} {
        set body [spice::body [file join $root benches charge.sp]]
        if {$ifeed ne "4n"} {
            set body [bench_if $body $ifeed]
        }
        set deck [join [list "* charge at $corner" {*}[spice::header $corner $temp] \
            ".param vdd=1.2 bwlim=$bwlim" ".include [file join $root build netlists csa.spice]" \
            $body] \n]
        set folder [file join $root build tests charge_${corner}_${temp}_${bwlim}_$ifeed]
        set done($key) [measure::values [spice::run $folder deck $deck]]
    }
    return $done($key)
}

# A lower IF leaves the charge gain to the feedback capacitance and the
# loop factor, so the bench's IF source is set anew and the window that
# finds the peak is stretched to 400 ns. The bench's MFP is 16 copies, so
# its source carries 16 times the pixel's IF.
proc bench_if {body ifeed} {
    set count 0
    set source [format %gn [expr {16 * [string trimright $ifeed n]}]]
    incr count [regsub -line {^(iif\s+vdda\s+vf\s+)64n\s*$} $body "\\1$source" body]
    incr count [regsub -line {^\.tran 0\.1n 200n\s*$} $body {.tran 0.1n 400n} body]
    incr count [regsub -line {to=200n} $body {to=400n} body]
    if {$count != 3} {
        error "charge.sp has no 64 nA IF source, 200 ns run and peak window to change"
    }
    return $body
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

set csa $::hand::csa

test hand-value {the hand calculation gives about 21 mV/ke-} -body {
    format %.1f [hand::gain $csa]
} -result 20.9

# With IF at 0.4 nA the discharge, the crudest step of the hand model,
# takes little of the peak, so this comparison is held to 10 %.
test gain-small-if-against-hand {at 0.4 nA of IF the bench gain lies within 10 % of the hand value} -body {
    set values [run_charge tt 27 0 0.4n]
    lassign [measure::require $values {gain_mv_per_ke}] gain
    set ratio [expr {$gain / [hand::gain [dict replace $csa ifeed 0.4e-9]]}]
    list [expr {$ratio > 0.9 && $ratio < 1.1}] [format %.2f $ratio]
} -match glob -result {1 *}

test bench-if-garbled {a charge bench without its IF source fails the change of IF} -body {
    bench_if "iif vdda vf 8n\n.tran 0.1n 200n\nmeas to=200n" 0.4n
} -returnCodes error -result {charge.sp has no 64 nA IF source, 200 ns run and peak window to change}

test gain-against-hand {bench gain lies within 25 % of the hand value} -body {
    set values [run_charge tt 27 0]
    lassign [measure::require $values {gain_mv_per_ke baseline_v}] gain baseline
    set ratio [expr {$gain / [hand::gain $csa]}]
    list [expr {$ratio > 0.75 && $ratio < 1.25}] [format %.2f $ratio]
} -match glob -result {1 *}

test gain-sense {the bench reads a positive swing, not an inverted one} -body {
    set values [run_charge tt 27 0]
    lassign [measure::require $values {gain_mv_per_ke}] gain
    expr {$gain > 0}
} -result 1

# ----------------------------------------------------------------------------
# Bench bias devices
# ----------------------------------------------------------------------------

# MFP must match MF and the load mirror must match MP in finger width and
# length, or IF and the load current drift from the bench sources.
proc bench_device {name {bench charge.sp}} {
    global root
    set channel [open [file join $root benches $bench] r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^$name\(?:_\\d+\)?\\s.*\\sw=(\\S+)u\\s+l=(\\S+)u\\s+ng=(\\d+)" $text -> w l fingers]} {
        error "$bench has no sized device $name"
    }
    return [list [expr {$w / $fingers}] $l]
}

proc same_size {first second} {
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6} {
            return 0
        }
    }
    return 1
}

# same_size tolerates 1e-6 um, so 1.1e-6 um apart is a different size.
test same-size-wider-second {a second size 1.1e-6 um wider differs} -body {
    same_size {0.5 8.0} {0.5000011 8.0}
} -result 0

test same-size-wider-first {a first size 1.1e-6 um wider differs} -body {
    same_size {0.5000011 8.0} {0.5 8.0}
} -result 0

test same-size-longer {a length 1.1e-6 um longer differs in either order} -body {
    list [same_size {0.5 8.0} {0.5 8.0000011}] [same_size {0.5 8.0000011} {0.5 8.0}]
} -result {0 0}

test same-size-within {sizes 0.9e-6 um apart match in either order} -body {
    list [same_size {0.5 8.0} {0.5000009 8.0000009}] [same_size {0.5000009 8.0000009} {0.5 8.0}]
} -result {1 1}

proc cell_device {name} {
    global root
    set row [dict get [::sizes::read [file join $root build sizes csa.csv]] $name]
    return [list [dict get $row finger_w_um] [dict get $row l_um]]
}

test bench-mfp-matches-mf {MFP has MF's finger width and length} -body {
    same_size [bench_device xmfp] [cell_device MF]
} -result 1

test bench-load-matches-mp {the load mirror has MP's finger width and length} -body {
    same_size [bench_device xmpb] [cell_device MP]
} -result 1

test headroom-mfp-matches-mf {the headroom bench's MFP has MF's finger width and length} -body {
    same_size [bench_device xmfp headroom.sp] [cell_device MF]
} -result 1

test headroom-load-matches-mp {the headroom bench's load mirror has MP's finger width and length} -body {
    same_size [bench_device xmpb headroom.sp] [cell_device MP]
} -result 1

test bench-device-missing {a device missing from the bench fails} -body {
    bench_device xnone
} -returnCodes error -result {charge.sp has no sized device xnone}

cleanupTests
