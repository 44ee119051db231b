# ----------------------------------------------------------------------------
# invariant.test    Sizer invariant judgement, parsing and pending rows
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sizer invariant.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    elkpixsize-invariant-[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

proc point {gm gds vgs} {
    return [dict create gm $gm gds $gds vgs $vgs]
}

proc pending_copy {name} {
    set path [file join $::scratch $name]
    file copy -force [case $name] $path
    return $path
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc script {args} {
    set command [list [info nameofexecutable] [file join $::root sizer check_invariant.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list crashed $output]
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

set simulated [point 1e-5 1e-7 0.4]

testConstraint tables [file exists [file join $root build tables complete]]

# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

test invariant-1.1 {an error of 10.1 % is a miss} -body {
    ::invariant::misses [::invariant::errors [point 1.101e-5 1e-7 0.4] $simulated]
} -result gm

test invariant-1.2 {an error of 9.9 % is no miss} -body {
    ::invariant::misses [::invariant::errors [point 1.099e-5 1e-7 0.4] $simulated]
} -result {}

test invariant-1.3 {an error of -10.1 % in gds is a miss} -body {
    ::invariant::misses [::invariant::errors [point 1e-5 0.899e-7 0.4] $simulated]
} -result gds

test invariant-1.4 {an error of -9.9 % in VGS is no miss} -body {
    ::invariant::misses [::invariant::errors [point 1e-5 1e-7 0.3604] $simulated]
} -result {}

test invariant-1.5 {an error of 10.1 % in VGS is a miss} -body {
    ::invariant::misses [::invariant::errors [point 1e-5 1e-7 0.4404] $simulated]
} -result vgs

test invariant-1.6 {the error is taken against ngspice, not the table} -body {
    format %.4f [dict get [::invariant::errors [point 1.1e-5 1e-7 0.4] $simulated] gm]
} -result 0.1000

# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------

test invariant-2.1 {the worst error is found when it comes first} -body {
    lindex [::invariant::worst {{a gm 0.08} {b gds 0.02} {c vgs -0.01}}] 0
} -result a

test invariant-2.2 {the worst error is found when it comes last} -body {
    lindex [::invariant::worst {{c vgs -0.01} {b gds 0.02} {a gm 0.08}}] 0
} -result a

test invariant-2.3 {a negative error counts by its size} -body {
    lindex [::invariant::worst {{a gm 0.05} {b gds -0.07}}] 0
} -result b

test invariant-2.4 {a negative error counts by its size in the other order} -body {
    lindex [::invariant::worst {{b gds -0.07} {a gm 0.05}}] 0
} -result b

test invariant-2.5 {no error at all fails} -body {
    ::invariant::worst {}
} -returnCodes error -result {invariant: no error to judge}

# ----------------------------------------------------------------------------
# Operating-point results
# ----------------------------------------------------------------------------

test invariant-3.1 {a whole printed point parses} -body {
    set point [::invariant::parse [contents [case invariant_point.log]] sg13_lv_nmos 1]
    lmap figure {vgs gm gds ids} {format %g [dict get $point $figure]}
} -result {0.3996 3.178e-05 8.05e-06 2.5e-06}

test invariant-3.2 {a PMOS gate voltage is turned into VSG} -body {
    dict get [::invariant::parse [contents [case invariant_point_pmos.log]] sg13_lv_pmos -1] vgs
} -result 0.6785

test invariant-3.3 {a point without gds fails} -body {
    ::invariant::parse [contents [case invariant_no_gds.log]] sg13_lv_nmos 1
} -returnCodes error -result {invariant: ngspice printed @n.xm.nsg13_lv_nmos[gds] 0 times, not once}

test invariant-3.4 {a point that is no number fails} -body {
    ::invariant::parse [contents [case invariant_garbled.log]] sg13_lv_nmos 1
} -returnCodes error -result {invariant: ngspice printed @n.xm.nsg13_lv_nmos[gm] as 'nan'}

test invariant-3.5 {a point printed twice fails} -body {
    ::invariant::parse [contents [case invariant_twice.log]] sg13_lv_nmos 1
} -returnCodes error -match glob -result {*v(g) 2 times, not once}

test invariant-3.6 {an empty log fails} -body {
    ::invariant::parse {} sg13_lv_nmos 1
} -returnCodes error -match glob -result {*0 times, not once}

test invariant-3.7 {a table point without gm fails} -body {
    ::invariant::errors [dict create gds 1e-7 vgs 0.4] $simulated
} -returnCodes error -result {invariant: the table point has no gm}

test invariant-3.8 {a zero from ngspice fails instead of dividing} -body {
    ::invariant::errors $simulated [point 0 1e-7 0.4]
} -returnCodes error -result {invariant: ngspice gives gm as 0, so no error can be taken}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

test invariant-4.1 {new rows go under their section and are reported as added} -body {
    set path [pending_copy invariant_pending.txt]
    set change [::invariant::update_pending $path [list "sizer:invariant:csa.M1@tt_27  gm off."]]
    list $change [regexp {# Sizer invariant misses\n# -+\n\nsizer:invariant:csa.M1@tt_27  gm off.\n} [contents $path]]
} -result {{sizer:invariant:csa.M1@tt_27 {}} 1}

test invariant-4.2 {a row whose miss is gone is dropped and reported} -body {
    set path [pending_copy invariant_pending_listed.txt]
    set change [::invariant::update_pending $path {}]
    list $change [string match *sizer:invariant* [contents $path]]
} -result {{{} sizer:invariant:csa.MF@ss_-20} 0}

test invariant-4.3 {the same misses change nothing else in the list} -body {
    set path [pending_copy invariant_pending_listed.txt]
    set before [contents $path]
    set change [::invariant::update_pending $path \
        [list "sizer:invariant:csa.MF@ss_-20    gds off by +12.0 %."]]
    list $change [expr {[contents $path] eq $before}]
} -result {{{} {}} 1}

test invariant-4.4 {a list without the section fails} -body {
    ::invariant::update_pending [pending_copy invariant_pending_no_section.txt] {}
} -returnCodes error -match glob -result {*has no section line '# Sizer invariant misses'}

test invariant-4.5 {a missing list fails} -body {
    ::invariant::update_pending [file join $scratch absent] {}
} -returnCodes error -match glob -result {invariant: cannot read *absent}

# ----------------------------------------------------------------------------
# Lone-device run
# ----------------------------------------------------------------------------

# The forcing loop must land on the forced current, and a hand-set point
# must come back as it was set: an NMOS of 1 um by 0.5 um at 1 uA.
test invariant-5.1 {the forcing loop carries the forced current} -constraints tables -body {
    ::sizer::setup ihp-sg13g2 [file join $root build tables]
    set result [dict create model sg13_lv_nmos w 1.0 l 0.5 fingers 1 id 1e-6 \
        vds 0.6 vsb 0 vgs 0.3 corner tt temp 27]
    set point [::invariant::simulate [file join $scratch forced] forced $result]
    list [format %.4g [dict get $point ids]] [expr {[dict get $point vgs] > 0.25 && [dict get $point vgs] < 0.4}]
} -result {1e-06 1}

test invariant-5.2 {a PMOS point is forced with the right signs} -constraints tables -body {
    ::sizer::setup ihp-sg13g2 [file join $root build tables]
    set result [dict create model sg13_lv_pmos w 2.0 l 1.0 fingers 1 id 1e-6 \
        vds 0.4 vsb 0.2 vgs 0.45 corner ss temp -20]
    set point [::invariant::simulate [file join $scratch forced_pmos] forced $result]
    list [format %.4g [dict get $point ids]] [expr {[dict get $point vgs] > 0.3 && [dict get $point vgs] < 0.8}]
} -result {1e-06 1}

# A 579 um wide NMOS at 0.26 nA with its bulk 0.4 V under the source leaks
# about 5 pA at its drain, 1.8 % of ID, so its channel misses the current.
test invariant-5.3 {a device whose drain junction leaks past 0.1 % of ID gives no point} -constraints tables -body {
    ::sizer::setup ihp-sg13g2 [file join $root build tables]
    set result [dict create model sg13_lv_nmos w 578.84 l 10 fingers 116 id 2.6e-10 \
        vds 0.1 vsb 0.4 vgs 0.1 corner tt temp 27]
    set point [::invariant::simulate [file join $scratch leaky] leaky $result]
    string match {its channel carries * A, not the 2.6e-10 A forced at its drain*} [dict get $point unforced]
} -result 1

test invariant-5.4 {a point that misses its forced current stands as a miss row} -body {
    ::invariant::row [dict create label cell.MX@tt_27 unforced "its channel carries 2.55e-10 A"]
} -match glob -result {sizer:invariant:cell.MX@tt_27 * The lone device misses its forced current: its channel carries 2.55e-10 A}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test invariant-6.1 {a request the sizer refuses is a miss with its reason} -constraints tables -body {
    set path [pending_copy invariant_pending.txt]
    lassign [script ihp-sg13g2 [file join $root build tables] [file join $scratch run] $path \
        [case invariant_refused.tcl]] status output
    list $status [regexp {miss sizer:invariant:refused.MX@tt_27 +The sizer gives no point: \S*invariant_refused.tcl line 8: sizer: MX asks for VDS 1300 mV} $output] \
        [string match *sizer:invariant:refused.MX@tt_27* [contents $path]]
} -result {1 1 1}

test invariant-6.2 {a design file without requests leaves the check with nothing and fails} -body {
    lassign [script ihp-sg13g2 [file join $scratch none] [file join $scratch run] \
        [pending_copy invariant_pending.txt] [case design_sizes.tcl]] status output
    list $status $output
} -result {2 {invariant: the design files hold no request}}

test invariant-6.3 {a missing table stops the check instead of writing misses} -body {
    set path [pending_copy invariant_pending.txt]
    lassign [script ihp-sg13g2 [file join $scratch none] [file join $scratch run] $path \
        [case design_request_pair.tcl]] status output
    list $status [string match {sizer: the sg13_lv_nmos table at ss, -20 C is missing*} $output] \
        [string match *sizer:invariant* [contents $path]]
} -result {2 1 0}

test invariant-6.4 {an unknown kit fails} -body {
    lassign [script nokit [file join $scratch none] [file join $scratch run] \
        [pending_copy invariant_pending.txt] [case design_sizes.tcl]] status output
    list $status $output
} -result {2 {sizer: unknown kit nokit (known: ihp-sg13g2)}}

# ----------------------------------------------------------------------------
# Close
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
