# ----------------------------------------------------------------------------
# spread.test    ToT spread study, its split and its runner
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests spread]
set runner  [file join $root benches study tot_spread.tcl]
set splitter [file join $root benches study split.tcl]
source $runner
source [file join $root sizer sizes.tcl]

# The sample runs share the cores that make was given as JOBS, and four
# when the file runs alone.
set jobs 4
if {[info exists ::env(JOBS)] && $::env(JOBS) ne {}} {
    set jobs $::env(JOBS)
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case_netlists {args} {
    global cases
    set result {}
    foreach name $args {
        lappend result [file join $cases $name]
    }
    return $result
}

# Splits the three case netlists for one part and returns, for each kit
# device line of the copies, its instance and how many mm_ok=0 it holds.
proc split_case {part} {
    global scratch
    set folder [file join $scratch split $part]
    file delete -force $folder
    split::netlists $part $folder [case_netlists spread_csa.spice spread_column.spice spread_loop.spice]
    set result {}
    foreach cell {csa column_bias leakage_loop} {
        foreach group [split::logical [contents [file join $folder $cell.spice]]] {
            set device [split::device [lindex $group 0]]
            if {$device ne {}} {
                set text [join $group " "]
                lappend result $cell.[lindex $device 0] [regexp -all -nocase {mm_ok\s*=\s*0\M} $text]
            }
        }
    }
    return $result
}

# Devices whose mismatch stays on.
proc kept {part} {
    set result {}
    foreach {device off} [split_case $part] {
        if {$off == 0} {
            lappend result $device
        }
    }
    return $result
}

# A fresh copy of the case run folder, to be damaged by one test.
proc copy_run {} {
    global cases scratch
    set folder [file join $scratch run]
    file delete -force $folder
    file mkdir $scratch
    file copy [file join $cases spread_run] $folder
    return $folder
}

proc edit {path from to} {
    set text [contents $path]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "edit: $path holds no '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
}

# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------

test split-input {input keeps M1 and M2 only, and not the look-alike M10} -body {
    kept input
} -result {csa.XM1 csa.XM2}

test split-discharge {discharge keeps MF and the column's MFP, not MFPB} -body {
    kept discharge
} -result {csa.XMF column_bias.XMFP}

test split-ota {ota keeps the pair and its load, each copy of a repeated device} -body {
    kept ota
} -result {leakage_loop.XMA leakage_loop.XMB leakage_loop.XMD leakage_loop.XMM_1 leakage_loop.XMM_2 leakage_loop.XMG}

test split-column {column keeps the column bias less MFP} -body {
    kept column
} -result {column_bias.XMPB column_bias.XM1R column_bias.XMFPB}

test split-rest {rest keeps everything that no other part holds} -body {
    kept rest
} -result {csa.XM10 csa.XMP csa.XCF csa.XRB leakage_loop.XMT leakage_loop.XRL_1 leakage_loop.XML}

test split-all {all copies each netlist unchanged} -body {
    split_case all
    set same {}
    foreach {cell name} {csa spread_csa column_bias spread_column leakage_loop spread_loop} {
        lappend same [expr {[contents [file join $scratch split all $cell.spice]] eq
            [contents [file join $cases $name.spice]]}]
    }
    set same
} -result {1 1 1}

# XMP carries mm_ok=1 on its own line and XMF "mm_ok = 1" on a continuation.
test split-one-mm-ok {a line that has mm_ok gets it set to 0 and no second one} -body {
    split_case input
    set text [contents [file join $scratch split input csa.spice]]
    list [regexp -all {mm_ok\s*=} $text] \
        [regexp -line {^XMP .* mm_ok=0$} $text] [regexp -line {^\+ ng=1 mm_ok=0$} $text]
} -result {5 1 1}

test split-kept-mm-ok {a kept device's own mm_ok stays as written} -body {
    split_case discharge
    regexp -line {^\+ ng=1 mm_ok = 1$} [contents [file join $scratch split discharge csa.spice]]
} -result 1

test split-other-lines {comments and non-kit instances pass unchanged} -body {
    split_case input
    set text [contents [file join $scratch split input csa.spice]]
    list [regexp -line {^\* XM9 IN OUT VSS VSS sg13_lv_nmos w=1u l=1u$} $text] \
        [regexp -line {^XBUF  BW      OUT      VSS    buffer$} $text]
} -result {1 1}

test split-unknown-part {an unknown part fails} -body {
    catch {split_case pair} message
    set message
} -match glob -result {unknown part pair*}

test split-missing-netlist {a missing netlist fails} -body {
    catch {split::netlists input [file join $scratch split missing] \
        [case_netlists spread_csa.spice spread_absent.spice]} message
    set message
} -match glob -result {cannot read *spread_absent.spice}

test split-renamed-device {a part whose device is gone from its cell fails} -body {
    catch {split::netlists rest [file join $scratch split renamed] \
        [case_netlists spread_csa_no_mf.spice spread_column.spice spread_loop.spice]} message
    set message
} -result {csa holds no device MF of part discharge}

test split-part-without-cell {ota without the loop's netlist fails} -body {
    catch {split::netlists ota [file join $scratch split noloop] \
        [case_netlists spread_csa.spice spread_column.spice]} message
    set message
} -result {part ota needs the netlist of leakage_loop}

test split-script-exit {the script exits 1 on an unknown part} -body {
    set status [catch {exec [info nameofexecutable] $splitter pair [file join $scratch split cli] \
        {*}[case_netlists spread_csa.spice] 2>@1} message]
    list $status [string match {*unknown part pair*} $message]
} -result {1 1}

# ----------------------------------------------------------------------------
# Runner's reading
# ----------------------------------------------------------------------------

test read-sample {a sample's log gives ToT, baseline and level} -body {
    spread::figures [contents [file join $cases spread_sample.log]]
} -result {605.481 3.848993e-01 0.397794}

test read-no-tot {a log without the ToT fails} -body {
    catch {spread::figures [contents [file join $cases spread_sample_no_tot.log]]} message
    set message
} -result {measure: tot_ns is missing}

test read-garbled {a garbled ToT fails} -body {
    catch {spread::figures [contents [file join $cases spread_sample_garbled.log]]} message
    set message
} -result {measure: tot_ns is not a number: 605.4.81}

test read-empty {a ToT left empty by a failed measure fails} -body {
    catch {spread::figures [contents [file join $cases spread_sample_empty.log]]} message
    set message
} -result {measure: tot_ns is not a number: }

test read-samples {every sample of a run is read in order} -body {
    set widths {}
    foreach entry [spread::samples [copy_run] 3 0.397794] {
        lappend widths [lindex $entry 0]
    }
    set widths
} -result {605.481 416.852 460.396}

test read-missing-sample {a run short of one sample fails} -body {
    catch {spread::samples [copy_run] 4 0.397794} message
    set message
} -match glob -result {0 run folders for sample 4 *}

test read-sample-no-tot {a sample whose ToT is missing fails the run} -body {
    set run [copy_run]
    edit [file join $run spec tot_spread tt_nominal_0.381794_temp_27.0_sample_2 run.log] "tot_ns  = 416.852" ""
    catch {spread::samples $run 3 0.397794} message
    set message
} -match glob -result {*sample_2/run.log: measure: tot_ns is missing}

test read-other-level {a sample that used another level fails} -body {
    catch {spread::samples [copy_run] 3 0.397796} message
    set message
} -match glob -result {*level 0.397794 V is not the run's 0.397796 V}

test read-statistic {signoff's sigma/mean is read with its sample count} -body {
    spread::statistic [copy_run] 3
} -result 0.19982997401535552

test read-statistic-count {signoff's sigma/mean over another count fails} -body {
    catch {spread::statistic [copy_run] 40} message
    set message
} -match glob -result {*sigma/mean of 3 samples, not 40}

test read-statistic-garbled {a garbled sigma/mean fails} -body {
    set run [copy_run]
    edit [file join $run spec values.csv] 0.19982997401535552 0.1998.2997
    catch {spread::statistic $run 3} message
    set message
} -match glob -result {*gives no number for row tot_spread: 0.1998.2997}

test read-statistic-missing {values.csv without the row fails} -body {
    set run [copy_run]
    edit [file join $run spec values.csv] "tot_spread,\"" "other,\""
    catch {spread::statistic $run 3} message
    set message
} -match glob -result {*holds 0 lines of row tot_spread}

test moments-order {mean and sigma do not depend on the order of the samples} -body {
    list [spread::moments {1.0 2.0 3.0 4.0}] [spread::moments {4.0 3.0 2.0 1.0}]
} -result {{2.5 1.2909944487358056} {2.5 1.2909944487358056}}

test moments-one {a spread of one sample fails} -body {
    catch {spread::moments {5.0}} message
    set message
} -result {a spread needs at least two values, got 1}

# ----------------------------------------------------------------------------
# Configuration ports
# ----------------------------------------------------------------------------

proc templates {args} {
    global root
    set result {}
    foreach cell $args {
        lappend result [file join $root netlists $cell.spice]
    }
    return $result
}

test ports-committed {the study's configuration gives every cell its template's ports} -body {
    spread::check_ports [file join $root $spread::config] [templates csa column_bias leakage_loop]
} -result {}

test ports-short {a cell short of one port fails} -body {
    spread::check_ports [file join $cases spread_ports_short.toml] [templates csa column_bias]
} -returnCodes error -match glob -result {*spread_ports_short.toml gives column_bias the ports VF VBP_CSA VB_LEAK VR_LEAK IREF_F AVDD_F VDDA VSS, its subcircuit VF VBP_CSA VB_LEAK VR_LEAK IREF_P IREF_F AVDD_F VDDA VSS}

test ports-order {two ports exchanged fail} -body {
    spread::check_ports [file join $cases spread_ports_order.toml] [templates column_bias csa]
} -returnCodes error -match glob -result {*spread_ports_order.toml gives csa the ports IN OUT VBP_CSA VF BWLIM VDDA VSS, its subcircuit IN OUT VF VBP_CSA BWLIM VDDA VSS}

test ports-no-cell {a netlist of a cell that the configuration lacks fails} -body {
    spread::check_ports [file join $cases spread_ports_short.toml] [templates leakage_loop]
} -returnCodes error -match glob -result {*spread_ports_short.toml gives no ports for leakage_loop}

test ports-unnamed {ports given before the cell's name fail} -body {
    spread::check_ports [file join $cases spread_ports_unnamed.toml] [templates csa]
} -returnCodes error -match glob -result {*spread_ports_unnamed.toml gives ports before the name of a cell}

test ports-no-subcircuit {a netlist without a subcircuit fails} -body {
    spread::check_ports [file join $cases spread_ports_short.toml] [list [file join $cases spread_sample.log]]
} -returnCodes error -match glob -result {*spread_sample.log defines no subcircuit}

test runner-unknown-part {the runner refuses an unknown part before any run} -body {
    set status [catch {exec [info nameofexecutable] $runner [file join $scratch cli] 1 pair 2>@1} message]
    list $status [string match {*unknown part pair*} $message]
} -result {1 1}

# ----------------------------------------------------------------------------
# Discharge part against hand
# ----------------------------------------------------------------------------

# Operating-point rows of the size tables, by instance.
proc operating {path instance} {
    set lines [split [string trim [contents $path]] \n]
    set header [split [lindex $lines 0] ,]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $instance} {
            set row {}
            foreach name $header value $fields {
                dict set row $name $value
            }
            return $row
        }
    }
    error "$path has no row $instance"
}

# Drawn copies of a device in a size table.
proc copies {path instance} {
    set table [::sizes::read $path]
    if {![dict exists $table $instance]} {
        error "$path has no row $instance"
    }
    return [dict get $table $instance count]
}

# The threshold spread in V of a device of W um by L um drawn count times
# in parallel, from the kit's 3.9 mV um / sqrt(W L).
proc threshold_sigma {w l count} {
    return [expr {3.9e-3 / sqrt($count * $w * $l)}]
}

test threshold-sigma-copies {16 copies in parallel spread a quarter of one} -body {
    format %.4f [expr {[threshold_sigma 2.41 8 16] / [threshold_sigma 2.41 8 1]}]
} -result 0.2500

test copies-missing {a size table without the device fails} -body {
    copies [file join $cases column_sizes.csv] MFX
} -returnCodes error -match glob -result {*column_sizes.csv has no row MFX}

# With only MF and MFP drawn, IF follows the difference of their thresholds
# through MF's gm/ID, the 1 / (n UT) of weak inversion, and the ToT follows
# 1 / IF. Each threshold has the kit's 3.9 mV um / sqrt(W L), and MFP's
# parallel copies count as one device of their whole area. The 25 %
# tolerance is two standard errors of a 40-sample sigma (11 %) with some
# room for the kit's width and mobility terms, which this leaves out.
test discharge-against-hand {the discharge part's ToT spread lies within 25 % of the threshold hand value} -body {
    set folder [file join $scratch discharge]
    exec [info nameofexecutable] $runner $folder $jobs discharge
    set report [contents [file join $folder report.txt]]
    if {![regexp -line {^discharge\s+\S+\s+\S+\s+(\S+)\s+\S+$} $report -> spread]} {
        error "report has no discharge line"
    }
    set square 0.0
    foreach {cell instance} {csa MF column_bias MFP} {
        set row [operating [file join $root build sizes $cell.op.csv] $instance]
        set count [copies [file join $root build sizes $cell.csv] $instance]
        set square [expr {$square + [threshold_sigma [dict get $row w_um] [dict get $row l_um] $count] ** 2}]
    }
    set mf [operating [file join $root build sizes csa.op.csv] MF]
    set hand [expr {100.0 * sqrt($square) * [dict get $mf gmid_per_v]}]
    list [expr {abs($spread / $hand - 1.0) < 0.25}] [format %.2f [expr {$spread / $hand}]]
} -match glob -result {1 *}

cleanupTests
