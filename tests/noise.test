# ----------------------------------------------------------------------------
# noise.test    CSA noise runner, device split and hand ENC
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set runner  [file join $root benches noise run.tcl]
set scratch [file join $root build tests noise]
source [file join $root benches measure.tcl]
source [file join $root benches spice.tcl]
source [file join $root benches noise noise.tcl]
source [file join $root tests hand.tcl]

proc case {name} {
    file join $::cases $name
}

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1.0) < $tolerance}
}

# ----------------------------------------------------------------------------
# Column deck
# ----------------------------------------------------------------------------

test noise-bias-lines {the supplies and the bias come from the column deck} -body {
    lassign [noise::bias [case noise_column.sp]] text instance
    list $instance [regexp -all -line {^(vdda|vss|ibp|xbias)\s} $text] [regexp -line {^xcsa} $text]
} -result {xbias 4 0}

test noise-bias-no-section {a column deck without its bias section fails} -body {
    noise::bias [case noise_column_no_bias.sp]
} -returnCodes error -match glob -result {noise: *noise_column_no_bias.sp has no section Bias}

test noise-bias-twice {a column deck placing the column bias twice fails} -body {
    noise::bias [case noise_column_twice.sp]
} -returnCodes error -match glob -result {noise: *noise_column_twice.sp places column_bias 2 times, not once}

test noise-bias-swapped {a column bias driving VBP_CSA from its first port fails} -body {
    noise::bias [case noise_column_swapped.sp]
} -returnCodes error -match glob -result {noise: the column bias in *noise_column_swapped.sp drives vbp and vf, not vf and vbp}

test noise-bias-no-current {a column deck without a reference current fails} -body {
    noise::bias [case noise_column_no_current.sp]
} -returnCodes error -match glob -result {noise: *noise_column_no_current.sp feeds the column bias no reference current}

test noise-bias-missing {a missing column deck fails} -body {
    noise::bias [case noise_column_absent.sp]
} -returnCodes error -match glob -result {noise: cannot read *noise_column_absent.sp}

# ----------------------------------------------------------------------------
# Device names
# ----------------------------------------------------------------------------

test noise-names {each extracted part takes its schematic name, the load's two parts MP} -body {
    set names [noise::names [case noise_csa_extracted.spice] [case noise_csa.spice]]
    lmap name {x0 x5 x6 x9 x11 rw0} {dict get $names $name}
} -result {MP MP M1 M2 CF wiring}

test noise-names-edge {a load 0.57 % wider than drawn still matches} -body {
    dict get [noise::names [case noise_csa_extracted_edge.spice] [case noise_csa.spice]] x5
} -result MP

test noise-names-wide {a load 1.15 % wider than drawn fails} -body {
    noise::names [case noise_csa_extracted_wide.spice] [case noise_csa.spice]
} -returnCodes error -match glob -result {noise: the extracted parts of MP add up to 7.04e-06 against 6.96e-06 in *noise_csa.spice}

test noise-names-stray {an extracted device with no schematic partner fails} -body {
    noise::names [case noise_csa_extracted_stray.spice] [case noise_csa.spice]
} -returnCodes error -match glob -result {noise: extracted device x6 of *noise_csa_extracted_stray.spice matches no device of *noise_csa.spice}

test noise-names-short {a schematic device without extracted parts fails} -body {
    noise::names [case noise_csa_extracted_short.spice] [case noise_csa.spice]
} -returnCodes error -match glob -result {noise: device M2 of *noise_csa.spice has no extracted device in *noise_csa_extracted_short.spice}

test noise-names-twin {an extracted device matching two schematic devices fails} -body {
    noise::names [case noise_csa_extracted.spice] [case noise_csa_twin.spice]
} -returnCodes error -match glob -result {noise: extracted device x6 of * matches M1 and M1B of *noise_csa_twin.spice}

test noise-size-units {a size reads with or without its unit} -body {
    lmap size {3.48u 130n 1e-6} {format %.4g [noise::metres $size]}
} -result {3.48e-06 1.3e-07 1e-06}

test noise-size-garbled {a size that is no number fails} -body {
    noise::metres 3.4.8u
} -returnCodes error -result {noise: size 3.4.8u is no number}

# ----------------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------------

test noise-totals {the elements keep their totals and drop their sources} -body {
    lassign [noise::totals [case noise_totals.txt]] total elements
    list $total [lsort [dict keys $elements]]
} -result {5.000000e-04 {n.xbias.xmpb_2.nsg13_lv_pmos n.xcsa.x6.nsg13_lv_nmos r.xcsa.rw1}}

test noise-totals-edge {elements 0.89 % under the total pass} -body {
    lindex [noise::totals [case noise_totals_edge.txt]] 0
} -result 5.044900e-04

test noise-totals-short {elements 1.10 % under the total fail} -body {
    noise::totals [case noise_totals_short.txt]
} -returnCodes error -match glob -result {noise: the elements of *noise_totals_short.txt add up to 0.0005 V against onoise_total 0.0005056 V}

test noise-totals-none {a totals file without onoise_total fails} -body {
    noise::totals [case noise_totals_none.txt]
} -returnCodes error -match glob -result {noise: *noise_totals_none.txt holds no onoise_total, so the noise analysis did not run}

test noise-totals-nan {a total of nan fails} -body {
    noise::totals [case noise_totals_nan.txt]
} -returnCodes error -match glob -result {noise: *noise_totals_nan.txt gives 'nan' for n.xcsa.x6.nsg13_lv_nmos}

test noise-totals-garbled {a totals line without its equals sign fails} -body {
    noise::totals [case noise_totals_garbled.txt]
} -returnCodes error -match glob -result {noise: *noise_totals_garbled.txt has a garbled line: onoise_total_n.xcsa.x6.nsg13_lv_nmos 3.000000e-04}

test noise-totals-twice {an element given twice fails} -body {
    noise::totals [case noise_totals_twice.txt]
} -returnCodes error -match glob -result {noise: *noise_totals_twice.txt gives n.xcsa.x6.nsg13_lv_nmos twice}

test noise-totals-missing {a missing totals file fails} -body {
    noise::totals [case noise_totals_absent.txt]
} -returnCodes error -match glob -result {noise: cannot read *noise_totals_absent.txt}

test noise-induced {the induced gate noise is the igig sources alone} -body {
    noise::induced [case noise_totals.txt]
} -result 0.0001

# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

test noise-group-csa {a csa element takes its schematic name} -body {
    noise::group n.xcsa.x6.nsg13_lv_nmos {x6 M1} xbias
} -result {csa M1}

test noise-group-column {a column copy loses its copy number} -body {
    list [noise::group n.xbias.xmpb_12.nsg13_lv_pmos {} xbias] [noise::group r.xbias.xcvf.r1 {} xbias]
} -result {{column MPB} {column CVF}}

test noise-group-bench {an element outside both cells belongs to the bench} -body {
    noise::group r.rpole {} xbias
} -result {bench rpole}

test noise-group-unknown {a csa element that the extraction does not hold fails} -body {
    noise::group n.xcsa.x12.nsg13_lv_nmos {x6 M1} xbias
} -returnCodes error -result {noise: noise element n.xcsa.x12.nsg13_lv_nmos is no device of the extracted csa}

test noise-column-lines {the column splits into its two lines in quadrature} -body {
    set share [noise::column {{column MPB} 3e-4 {column RBP} 4e-4 {column MFM} 1e-4 {column MTB} 0 {csa MF} 9e-4}]
    lmap part {column vbp_csa vf other} {format %.4g [dict get $share $part]}
} -result {0.0005099 0.0005 0.0001 0}

test noise-column-none {a split without column devices fails} -body {
    noise::column {{csa MF} 9e-4}
} -returnCodes error -result {noise: no noise comes from the column bias}

# ----------------------------------------------------------------------------
# Spectra and poles
# ----------------------------------------------------------------------------

# The white density falls from 1 at 10 Hz to 0.5 at 100 Hz, so it crosses
# 0.707 half way on log axes, at 31.62 Hz. With the flicker left in, the
# whole density would cross near 16 Hz.
test noise-pole {the pole is interpolated on log axes from the white density} -body {
    format %.4g [noise::pole [noise::spectrum [case noise_spectrum.txt]]]
} -result 31.62

test noise-spectrum-white {the white density is the whole less the flicker in quadrature} -body {
    lmap row [noise::spectrum [case noise_spectrum.txt]] {format %.3g [lindex $row 2]}
} -result {1 0.5 0.1}

test noise-pole-flat {a density that never falls 3 dB fails} -body {
    noise::pole [noise::spectrum [case noise_spectrum_flat.txt]]
} -returnCodes error -result {noise: the white density never falls 3 dB below its low-frequency value}

test noise-spectrum-garbled {a spectrum holding nan fails} -body {
    noise::spectrum [case noise_spectrum_garbled.txt]
} -returnCodes error -match glob -result {noise: *noise_spectrum_garbled.txt holds 'nan', which is no number}

test noise-spectrum-cut {a spectrum cut short fails} -body {
    noise::spectrum [case noise_spectrum_cut.txt]
} -returnCodes error -match glob -result {noise: *noise_spectrum_cut.txt has a short or garbled value block}

test noise-spectrum-no-output {a raw file without the output spectrum fails} -body {
    noise::spectrum [case noise_spectrum_no_output.txt]
} -returnCodes error -match glob -result {noise: *noise_spectrum_no_output.txt holds no output noise spectrum}

test noise-spectrum-not-raw {a file that is no raw file fails} -body {
    noise::spectrum [case noise_totals.txt]
} -returnCodes error -match glob -result {noise: *noise_totals.txt is no ASCII raw file}

# ----------------------------------------------------------------------------
# Logs, ENC and reports
# ----------------------------------------------------------------------------

test noise-clean-transient {an operating point from a transient start is refused} -body {
    noise::clean_point [noise::read_text [case noise_transient.log]] "ss, -20 C, BWLIM 0"
} -returnCodes error -result {noise: the operating point of ss, -20 C, BWLIM 0 did not converge and fell back to a transient start}

test noise-clean-gmin {an operating point found by gmin stepping passes} -body {
    noise::clean_point [noise::read_text [case noise_clean.log]] "tt, 27 C, BWLIM 0"
} -result {}

test noise-enc {1155.4 uV over 16.0 mV/ke- is 72.2 e-} -body {
    format %.1f [noise::enc 1155.4e-6 16.0]
} -result 72.2

test noise-enc-no-gain {a gain of zero gives no ENC} -body {
    noise::enc 1e-3 0
} -returnCodes error -result {noise: the charge gain is 0 mV/ke-, so no ENC follows}

test noise-enc-garbled {a gain that is no number gives no ENC} -body {
    noise::enc 1e-3 failed
} -returnCodes error -result {noise: ENC needs a number of rms and gain, not '1e-3' and 'failed'}

test noise-table {a report row is read by its leading columns} -body {
    set rows [noise::table [case noise_report.txt] {shaped_enc_e} 3]
    dict get [noise::row $rows {corner tt temp 27 bwlim 1}] shaped_enc_e
} -result 71.9

test noise-table-garbled {a report figure that is no number fails} -body {
    noise::table [case noise_report_garbled.txt] {shaped_enc_e} 3
} -returnCodes error -match glob -result {noise: *noise_report_garbled.txt gives 'n/a' for shaped_enc_e}

test noise-table-short {a report row with a field missing fails} -body {
    noise::table [case noise_report_short.txt] {shaped_enc_e} 3
} -returnCodes error -match glob -result {noise: *noise_report_short.txt has a row of 4 fields, not 5: tt 27 1 20.49}

test noise-table-column {a report without a column asked for fails} -body {
    noise::table [case noise_report.txt] {enc_e} 3
} -returnCodes error -match glob -result {noise: *noise_report.txt has no column enc_e}

test noise-pick-most {the greatest ENC wins in either order} -body {
    set low  {corner ss enc 62.3}
    set high {corner tt enc 72.2}
    list [dict get [noise::pick [list $low $high] enc most] corner] \
        [dict get [noise::pick [list $high $low] enc most] corner]
} -result {tt tt}

test noise-pick-least {the least ENC wins in either order} -body {
    set low  {corner ss enc 62.3}
    set high {corner tt enc 72.2}
    list [dict get [noise::pick [list $low $high] enc least] corner] \
        [dict get [noise::pick [list $high $low] enc least] corner]
} -result {ss ss}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

set netlists [file join $root build netlists]
set column   [file join $root benches column column.sp]

test noise-run-no-netlists {the runner fails on a folder without the netlists} -body {
    catch {exec tclsh $runner [file join $netlists csa.spice] [file join $root build netlists_absent] \
        $column [file join $scratch absent] tt 27} message
    string match {*run.tcl: noise: cannot read*netlists_absent/csa.spice*} $message
} -result 1

test noise-run-unknown-corner {the runner refuses a corner it does not know} -body {
    catch {exec tclsh $runner [file join $netlists csa.spice] $netlists $column \
        [file join $scratch nocorner] nocorner 27 tt 27} message
    string match {*unknown corner nocorner*} $message
} -result 1

test noise-run-no-typical {the runner refuses points without tt, 27 C} -body {
    catch {exec tclsh $runner [file join $netlists csa.spice] $netlists $column \
        [file join $scratch no_typical] ss -20} message
    string match {*run.tcl: noise: the split and the column share are taken at tt, 27 C, which the points leave out*} $message
} -result 1

test noise-run-column-deck {the runner fails on a column deck without its bias} -body {
    catch {exec tclsh $runner [file join $netlists csa.spice] $netlists [case noise_column_no_bias.sp] \
        [file join $scratch no_bias] tt 27} message
    string match {*run.tcl: noise: *noise_column_no_bias.sp has no section Bias*} $message
} -result 1

# The schematic csa runs as its own extraction, so that the test needs no
# layout, with the column that the column deck places.
set folder [file join $scratch tt_27]
exec tclsh $runner [file join $netlists csa.spice] $netlists $column $folder tt 27
set report [noise::table [file join $folder report.txt] {shaped_enc_e csa_shaped_enc_e shaped_gain_mv_per_ke} 3]
set split  [noise::table [file join $folder split.txt] {shaped_power_pct} 3]

test noise-run-split-whole {the shares of the split add up to the whole at each setting} -body {
    lmap bwlim {0 1} {
        set sum 0.0
        foreach row $split {
            if {[dict get $row bwlim] == $bwlim} {
                set sum [expr {$sum + [dict get $row shaped_power_pct]}]
            }
        }
        expr {abs($sum - 100.0) < 0.5}
    }
} -result {1 1}

test noise-run-split-devices {the split names the csa's gain stage, load and discharge} -body {
    set found {}
    foreach row $split {
        if {[dict get $row bwlim] == 0 && [dict get $row owner] eq "csa"} {
            lappend found [dict get $row device]
        }
    }
    lmap device {M1 M2 MP MF} {expr {$device in $found}}
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Hand ENC
# ----------------------------------------------------------------------------

# One column of one device from build/sizes/csa.op.csv.
proc operating {instance column} {
    set path [file join $::root build sizes csa.op.csv]
    set lines [split [string trim [noise::read_text $path]] \n]
    set header [split [lindex $lines 0] ,]
    set index [lsearch -exact $header $column]
    if {$index < 0} {
        error "$path has no column $column"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $instance} {
            return [lindex $fields $index]
        }
    }
    error "$path has no $instance"
}

# ENC of the csa's own sources behind a single pole. MF at the baseline is
# a conductance IF/UT with the noise 4 q IF, and with Cf it makes a CR
# of time constant Cf UT/IF ahead of the pole. The series noise is the
# input device's 4kT (2/3)/gm with the load's current referred through the
# same gm, at the gain Ctot/Cf. The signal is the small-signal CR-RC peak
# of a unit charge. Keys: feedback, input, gm, load_gm, ifeed, pole.
proc hand_enc {parameters} {
    dict with parameters {}
    set q      1.602e-19
    set kt     [expr {1.380649e-23 * 300.15}]
    set thermal [expr {$kt / $q}]
    set total  [expr {$input + $feedback}]
    set cr     [expr {$feedback * $thermal / $ifeed}]
    set rc     $pole
    set series [expr {4.0 * $kt * (2.0 / 3.0) * ($gm + $load_gm) / ($gm * $gm)}]
    set parallel [expr {4.0 * $q * $ifeed}]
    set charge [expr {$parallel * $cr * $cr / (4.0 * ($cr + $rc))
        + $series * $total * $total * $cr / (4.0 * $rc * ($cr + $rc))}]
    if {abs($cr / $rc - 1.0) < 1e-6} {
        set peak [expr {exp(-1.0)}]
    } else {
        set time [expr {$cr * $rc / ($cr - $rc) * log($cr / $rc)}]
        set peak [expr {$cr / ($cr - $rc) * (exp(-$time / $cr) - exp(-$time / $rc))}]
    }
    return [expr {sqrt($charge) / ($q * $peak)}]
}

test noise-hand-enc {the csa's own ENC behind 30 ns lies within 25 % of the hand value} -body {
    set csa [dict get $hand::csa]
    set parameters [dict create feedback [dict get $csa feedback] input [dict get $csa input] \
        gm [operating M2 gm_s] load_gm [operating MP gm_s] ifeed [dict get $csa ifeed] pole 30e-9]
    set simulated [dict get [noise::row $report {corner tt temp 27 bwlim 0}] csa_shaped_enc_e]
    set by_hand [hand_enc $parameters]
    list [within $simulated $by_hand 0.25] [format "%.1f against %.1f" $simulated $by_hand]
} -match glob -result {1 *}

cleanupTests
