# ----------------------------------------------------------------------------
# study.test    Design-aid figures against hand values and AC runs
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches spice.tcl]
source [file join $root sizer sizes.tcl]
source [file join $root tests hand.tcl]

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1.0) < $tolerance}
}

# ----------------------------------------------------------------------------
# Behavioural deck
# ----------------------------------------------------------------------------

set folder [file join $root build tests behavioural_tt_27]
exec tclsh [file join $root benches behavioural run.tcl] tt 27 $folder
set channel [open [file join $folder report.txt] r]
set report [measure::values [read $channel]]
close $channel

# The deck's own parameters: CF 2.17 fF with 2.0 fF of overlap, 50 fF of
# detector, 17 fF of input device and 3.3 fF of MF, A0 100, 10 fF load,
# 59 uS, IF 4 nA.
set behavioural [dict create feedback [expr {2.168e-15 + 2.0e-15}] input 70.3e-15 \
    open_gain 100.0 load 10e-15 gm 59e-6 ifeed 4e-9]

test behavioural-gain {behavioural gain lies within 25 % of the hand value} -body {
    lassign [measure::require $report gain_mv_per_ke_bw0] gain
    within $gain [hand::gain $behavioural] 0.25
} -result 1

# The crossing of 800 e- by 1200 e- on a one-pole rise comes tr ln 3 after
# the hit, and that of 15000 e- about tr 800/15000.
test behavioural-walk {the CSA walk lies within 25 % of the one-pole value} -body {
    lassign [measure::require $report csa_walk_ns_bw0] walk
    set rise [hand::rise $behavioural]
    within [expr {$walk * 1e-9}] [expr {$rise * (log(3.0) - 800.0 / 15000.0)}] 0.25
} -result 1

# MF drains the 14200 e- above threshold with IF, less what the rise loses.
test behavioural-tot {ToT at 15000 e- lies within 25 % of the charge over IF} -body {
    lassign [measure::require $report tot_15000_ns_bw0] width
    within [expr {$width * 1e-9}] [expr {14200 * 1.602e-19 / 4e-9}] 0.25
} -result 1

test behavioural-small-peak {1200 e- reads near 1200 e- of the 2000 e- gain} -body {
    lassign [measure::require $report peak_1200_e_bw1] peak
    within $peak 1200.0 0.10
} -result 1

test behavioural-unknown-corner {the runner refuses a corner it does not know} -body {
    catch {exec tclsh [file join $root benches behavioural run.tcl] nocorner 27 $folder} message
    string match {*unknown corner nocorner*} $message
} -result 1

# ----------------------------------------------------------------------------
# Gain stage study
# ----------------------------------------------------------------------------

# The study reads A0 as the DC slope where OUT equals IN. An AC run of the
# same stage biased at that input level must give the same gain.
test stage-gain-against-ac {A0 from the DC slope agrees with an AC run within 5 %} -body {
    set sizes [file join $root build sizes csa.csv]
    set line [exec tclsh [file join $root benches study csa_stage.tcl] $sizes tt 27]
    if {![regexp {A0\s+(\S+)\s+baseline\s+(\S+) V} $line -> gain baseline]} {
        error "stage study printed no A0: $line"
    }
    set table [::sizes::read $sizes]
    foreach name {MP M1 M2} {
        set row [dict get $table $name]
        set card($name) "[dict get $row model] [::sizes::parameters $row]"
    }
    set deck [join [list "* stage ac" {*}[spice::header tt 27] \
        "vdda vdda 0 1.2" "ibp vbp 0 2.5u" \
        "xmpb vbp vbp vdda vdda $card(MP)" "xmp out vbp vdda vdda $card(MP)" \
        "xm1 mid in 0 0 $card(M1)" "xm2 out in mid 0 $card(M2)" \
        "vin in 0 dc $baseline ac 1" \
        ".control" "ac lin 1 10 10" "let magnitude = abs(v(out))" \
        "echo \"ac_gain = \$&magnitude\"" ".endc" ".end"] \n]
    set log [spice::run [file join $root build tests stage_ac] deck $deck]
    lassign [measure::require [measure::values $log] ac_gain] alternating
    within $alternating $gain 0.05
} -result 1

# ----------------------------------------------------------------------------
# Headroom bench
# ----------------------------------------------------------------------------

# The headroom bench on the schematic at tt, 27 C with BWLIM low, run once.
set folder [file join $root build tests headroom_tt_27]
set deck [join [list "* headroom at tt" {*}[spice::header tt 27] ".param vdd=1.2 bwlim=0" \
    ".include [file join $root build netlists csa.spice]" \
    [spice::body [file join $root benches headroom.sp]]] \n]
set headroom [measure::values [spice::run $folder deck $deck]]

test headroom-knee-against-stage {the bench's knee agrees with the stage study within 2 %} -body {
    set line [exec tclsh [file join $root benches study csa_stage.tcl] [file join $root build sizes csa.csv] tt 27]
    if {![regexp {knee\s+(\S+) V} $line -> knee]} {
        error "stage study printed no knee: $line"
    }
    lassign [measure::require $headroom knee_v] bench
    within $bench $knee 0.02
} -result 1

test headroom-swing-against-hand {the 15000 e- swing lies within 25 % of the hand value} -body {
    lassign [measure::require $headroom {baseline_v peak_v}] baseline peak
    within [expr {$peak - $baseline}] [hand::swing $::hand::csa 15000] 0.25
} -result 1

test headroom-sense {the headroom is the knee less the peak, not the reverse} -body {
    lassign [measure::require $headroom {peak_v knee_v headroom_mv}] peak knee room
    expr {abs($room - 1000.0 * ($knee - $peak)) < 0.01}
} -result 1

# ----------------------------------------------------------------------------
# BWLIM step
# ----------------------------------------------------------------------------

set step_folder [file join $root build tests bwlim_step]
set step_script [file join $root benches study bwlim_step.tcl]

test bwlim-step-against-hand {the dip when C_BW connects lies within 25 % of charge sharing} -body {
    exec tclsh $step_script [file join $root build netlists csa.spice] tt 27 $step_folder
    set channel [open [file join $step_folder report.txt] r]
    set report [measure::values [read $channel]]
    close $channel
    lassign [measure::require $headroom baseline_v] baseline
    lassign [measure::require $report on_step_mv] dip
    within [expr {$dip / 1000.0}] [hand::bwlim_dip $::hand::csa $::hand::limit $baseline] 0.25
} -result 1

test bwlim-step-no-netlist {the step runner fails on a missing netlist} -body {
    catch {exec tclsh $step_script [file join $root build netlists absent.spice] tt 27 $step_folder} message
    string match {*cannot read*absent.spice*} $message
} -result 1

# ----------------------------------------------------------------------------
# Alternatives study
# ----------------------------------------------------------------------------

set alternatives_script [file join $root benches study csa_alternatives.tcl]
source $alternatives_script

proc case_log {} {
    global root
    set channel [open [file join $root tests cases study_alternatives.log] r]
    set text [read $channel]
    close $channel
    return $text
}

# The case log with one piece changed, which must stand in it exactly once.
proc damaged {from to} {
    set log [case_log]
    set first [string first $from $log]
    if {$first < 0 || $first != [string last $from $log]} {
        error "damaged: the case log does not hold '$from' once"
    }
    return [string replace $log $first [expr {$first + [string length $from] - 1}] $to]
}

proc summary {figures} {
    dict with figures {}
    format "%.2f %.2f %.1f %.1f %.3f %.3f %.2f %.2f" $gain_0 $gain_1 $headroom_mv \
        $open_gain $baseline_v $knee_v $overlap_ff $feedback_ff
}

test alternatives-figures {the case log gives each figure from its own section} -body {
    summary [::alternatives::figures [case_log]]
} -result {27.06 24.63 99.2 101.2 0.453 0.988 1.81 4.17}

# Each gain stands once in the case log, so the swap moves just these two.
test alternatives-gains-in-order {the two charge sections are read apart, in either order} -body {
    set first  "gain_mv_per_ke      =  2.70589e+01"
    set second "gain_mv_per_ke      =  2.46339e+01"
    damaged $first $first
    damaged $second $second
    set swapped [::alternatives::figures [string map [list $first $second $second $first] [case_log]]]
    list [dict get $swapped gain_0] [dict get $swapped gain_1]
} -result {2.46339e+01 2.70589e+01}

test alternatives-missing-figure {a missing figure fails} -body {
    ::alternatives::figures [damaged "headroom_mv = 99.2057\n" ""]
} -returnCodes error -result {alternatives: section headroom: measure: headroom_mv is missing}

test alternatives-figure-elsewhere {a figure printed only in another section fails} -body {
    ::alternatives::figures [damaged "gain_mv_per_ke      =  2.46339e+01\n" ""]
} -returnCodes error -result {alternatives: section charge_1: measure: gain_mv_per_ke is missing}

test alternatives-garbled-figure {a figure that is no number fails} -body {
    ::alternatives::figures [damaged "overlap_f = 1.80841E-15" "overlap_f = nan"]
} -returnCodes error -result {alternatives: section feedback: measure: overlap_f is not a number: nan}

test alternatives-missing-section {a log without the stage section fails} -body {
    ::alternatives::figures [damaged "section stage\n" ""]
} -returnCodes error -result {alternatives: the log has no section stage}

test alternatives-section-twice {a section printed twice fails} -body {
    ::alternatives::figures [damaged "section charge_1\n" "section charge_1\nsection charge_1\n"]
} -returnCodes error -result {alternatives: section charge_1 is printed twice}

test alternatives-unknown-section {a section the runner does not write fails} -body {
    ::alternatives::figures [damaged "section stage\n" "section stages\n"]
} -returnCodes error -result {alternatives: the log has an unknown section stages}

test alternatives-empty-log {an empty log fails} -body {
    ::alternatives::figures {}
} -returnCodes error -result {alternatives: the log has no section headroom}

test alternatives-variant-m2-only {the wide alternative changes M2 alone} -body {
    set table [::sizes::read [file join $root build sizes csa.csv]]
    set wide [::alternatives::variant $table wide]
    set changed {}
    dict for {name row} $table {
        if {[dict get $wide $name] ne $row} {
            lappend changed $name
        }
    }
    list $changed [::alternatives::size $wide M2]
} -result {M2 5/1}

test alternatives-variant-unknown {an unknown alternative fails} -body {
    ::alternatives::variant [::sizes::read [file join $root build sizes csa.csv]] wider
} -returnCodes error -result {alternatives: unknown alternative wider (known: third, chosen, square, larger, wide, narrow)}

test alternatives-variant-no-m2 {a size table without M2 fails} -body {
    ::alternatives::variant [dict remove [::sizes::read [file join $root build sizes csa.csv]] M2] narrow
} -returnCodes error -result {alternatives: the size table has no M2}

# A bench's inline column bias with two copies of M1, one of M2 and of MF,
# a copy of MP that the runner leaves alone and a look-alike name.
set inline_bench [join {
    "xm1r_1  mid  rep  vss  vss  sg13_lv_nmos w=1u l=0.75u ng=1"
    "xm1r_2  mid  rep  vss  vss  sg13_lv_nmos w=1u l=0.75u ng=1"
    "xm2r_1  rep  rep  mid  vss  sg13_lv_nmos w=3.04u l=1u ng=1"
    "xmpr_1  rep  vbp  vdda vdda sg13_lv_pmos w=6.96u l=5u ng=2"
    "xm1rb   mid  rep  vss  vss  sg13_lv_nmos w=1u l=0.75u ng=1"
    "XMFP_1  vf   vf   rep  vss  sg13_lv_nmos w=1.19u l=8u ng=1"
} \n]

proc inline_table {} {
    global root
    set table [::sizes::read [file join $root build sizes csa.csv]]
    dict set table M1 [::sizes::row M1 sg13_lv_nmos 2 1 1 1]
    dict set table M2 [::sizes::row M2 sg13_lv_nmos 5.5 1 1 1]
    dict set table MF [::sizes::row MF sg13_lv_nmos 2.41 8 1 1]
    return $table
}

test alternatives-replica-sizes {each copy of M1, M2 and MF takes the alternative's size, in any case} -body {
    ::alternatives::replica $inline_bench [inline_table] charge.sp
} -result [join {
    "xm1r_1  mid  rep  vss  vss  sg13_lv_nmos w=2u l=1u ng=1"
    "xm1r_2  mid  rep  vss  vss  sg13_lv_nmos w=2u l=1u ng=1"
    "xm2r_1  rep  rep  mid  vss  sg13_lv_nmos w=5.5u l=1u ng=1"
    "xmpr_1  rep  vbp  vdda vdda sg13_lv_pmos w=6.96u l=5u ng=2"
    "xm1rb   mid  rep  vss  vss  sg13_lv_nmos w=1u l=0.75u ng=1"
    "XMFP_1  vf   vf   rep  vss  sg13_lv_nmos w=2.41u l=8u ng=1"
} \n]

test alternatives-replica-missing {a bench without a copy of M2 fails} -body {
    ::alternatives::replica [string map {xm2r_1 xm2q_1} $inline_bench] [inline_table] headroom.sp
} -returnCodes error -result {alternatives: headroom.sp holds no copy xm2r of M2}

test alternatives-replica-garbled {a copy whose size has no unit fails} -body {
    ::alternatives::replica [string map {"w=1.19u l=8u" "w=1.19 l=8u"} $inline_bench] [inline_table] charge.sp
} -returnCodes error -result {alternatives: charge.sp: cannot read the size of: XMFP_1  vf   vf   rep  vss  sg13_lv_nmos w=1.19 l=8u ng=1}

test alternatives-no-sizes {the runner fails on a missing size table} -body {
    list [catch {exec tclsh $alternatives_script [file join $root build sizes absent.csv] ss -20 \
        [file join $root build tests alternatives]} message] [string match {*cannot read size table*absent.csv*} $message]
} -result {1 1}

# The 5 % of the comparison below, just inside and just past, both ways.
test alternatives-tolerance-edges {within holds at 4.9 % and not at 5.1 %, both ways} -body {
    list [within 1.049 1.0 0.05] [within 0.951 1.0 0.05] [within 1.051 1.0 0.05] [within 0.949 1.0 0.05]
} -result {1 1 0 0}

# The chosen and the wide alternative differ only in M2's width. Their gains
# at 2000 e- with BWLIM low go inversely with the effective feedback on the
# schematic, CF plus M2's overlap. The wider M2 also raises A0 and adds gate
# capacitance at IN, which by the loop factor moves the ratio by about 2 %,
# so the comparison is held to 5 %.
test alternatives-gain-against-feedback {gain ratio of chosen and wide lies within 5 % of their feedback ratio} -body {
    set folder [file join $root build tests alternatives]
    exec tclsh $alternatives_script [file join $root build sizes csa.csv] ss -20 $folder chosen wide
    foreach name {chosen wide} {
        set channel [open [file join $folder ${name}_ss_-20 deck.log] r]
        set found($name) [::alternatives::figures [read $channel]]
        close $channel
    }
    set gains [expr {[dict get $found(chosen) gain_0] / [dict get $found(wide) gain_0]}]
    set feedback [expr {[dict get $found(wide) feedback_ff] / [dict get $found(chosen) feedback_ff]}]
    list [within $gains $feedback 0.05] [format %.3f [expr {$gains / $feedback}]]
} -match glob -result {1 *}

cleanupTests
