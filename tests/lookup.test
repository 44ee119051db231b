# ----------------------------------------------------------------------------
# lookup.test    Table lookups against lone-device ngspice points
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set tables [file join $root build tables]
source [file join $root sizer invariant.tcl]

testConstraint tables [file exists [file join $tables complete]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    elkpixsize-lookup-[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# One 1 um finger at VDS 50 mV and VSB 0.4 V, so that a lookup with VDS
# and VSB exchanged lands far from the device.
set base {device nmos corner tt temp 27 l 1 vds 0.05 vsb 0.4 finger 1}

# The bounds that each comparison must hold, and that a lookup of the
# wrong device or with VDS and VSB exchanged must break.
set vgs_bound  0.002
set gmid_bound 0.01
set idw_bound  0.01

proc look {mode target args} {
    return [::sizer::query M1 [dict merge $::base $args [list $mode $target]]]
}

# The lone device with the looked-up current forced at its drain. Returns
# ngspice's VGS, gm/ID and the current that it carried.
proc lone {name found} {
    set id [dict get $found id_w]
    set drawn [dict create model sg13_lv_nmos w 1 l 1 fingers 1 vds 0.05 vsb 0.4 \
        id $id vgs [dict get $found vgs] corner tt temp 27]
    set point [::invariant::simulate [file join $::scratch $name] $name $drawn]
    if {[dict exists $point unforced]} {
        error "lookup test: $name missed its forced current"
    }
    return [dict create vgs [dict get $point vgs] gmid [expr {[dict get $point gm] / $id}] id_w $id]
}

proc near {value reference bound} {
    return [expr {abs($value - $reference) <= $bound}]
}

proc near_ratio {value reference bound} {
    return [expr {abs($value / $reference - 1) <= $bound}]
}

proc cli {args} {
    set command [list [info nameofexecutable] [file join $::root sizer lookup.tcl] {*}$args]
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

# ----------------------------------------------------------------------------
# Each mode against ngspice
# ----------------------------------------------------------------------------

# VGS 0.5 V: ngspice, given the looked-up current, lands on 0.5 V, so that
# current is the device's own at 0.5 V.
test lookup-1.1 {a VGS lookup agrees with ngspice} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    set found [look vgs 0.5]
    set point [lone vgs_mode $found]
    list [near [dict get $point vgs] 0.5 $vgs_bound] [near_ratio [dict get $found gmid] [dict get $point gmid] $gmid_bound]
} -result {1 1}

test lookup-1.2 {a VGS lookup of the PMOS or with VDS and VSB exchanged misses ngspice's current} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    set point [lone vgs_wrong [look vgs 0.5]]
    list [near_ratio [dict get [look vgs 0.5 device pmos] id_w] [dict get $point id_w] $idw_bound] \
        [near_ratio [dict get [look vgs 0.5 vds 0.4 vsb 0.05] id_w] [dict get $point id_w] $idw_bound]
} -result {0 0}

test lookup-1.3 {a gm/ID lookup agrees with ngspice} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    set found [look gmid 18]
    set point [lone gmid_mode $found]
    list [near [dict get $found vgs] [dict get $point vgs] $vgs_bound] [near_ratio 18 [dict get $point gmid] $gmid_bound]
} -result {1 1}

test lookup-1.4 {a gm/ID lookup of the PMOS or with VDS and VSB exchanged misses ngspice's VGS} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    set point [lone gmid_wrong [look gmid 18]]
    list [near [dict get [look gmid 18 device pmos] vgs] [dict get $point vgs] $vgs_bound] \
        [near [dict get [look gmid 18 vds 0.4 vsb 0.05] vgs] [dict get $point vgs] $vgs_bound]
} -result {0 0}

test lookup-1.5 {an ID/W lookup agrees with ngspice} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    set found [look id_w 1e-7]
    set point [lone density_mode $found]
    list [near [dict get $found vgs] [dict get $point vgs] $vgs_bound] \
        [near_ratio [dict get $found gmid] [dict get $point gmid] $gmid_bound]
} -result {1 1}

test lookup-1.6 {an ID/W lookup of the PMOS or with VDS and VSB exchanged misses ngspice's VGS} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    set point [lone density_wrong [look id_w 1e-7]]
    list [near [dict get [look id_w 1e-7 device pmos] vgs] [dict get $point vgs] $vgs_bound] \
        [near [dict get [look id_w 1e-7 vds 0.4 vsb 0.05] vgs] [dict get $point vgs] $vgs_bound]
} -result {0 0}

# ----------------------------------------------------------------------------
# Columns and refusals
# ----------------------------------------------------------------------------

test lookup-2.1 {a lookup gives every column in the documented order} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    dict keys [look gmid 15]
} -result {vgs vth id_w gmid gm_gds ft gm_w gds_w gmb_w cgg_w cgs_w cgd_w cdd_w sid_w sfl_w}

test lookup-2.2 {the derived columns follow from the stored ones} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    set found [look gmid 15]
    list [near_ratio [dict get $found gmid] [expr {[dict get $found gm_w] / [dict get $found id_w]}] 1e-9] \
        [near_ratio [dict get $found gm_gds] [expr {[dict get $found gm_w] / [dict get $found gds_w]}] 1e-9] \
        [near_ratio [dict get $found ft] [expr {[dict get $found gm_w] / (2 * acos(-1) * [dict get $found cgg_w])}] 1e-9]
} -result {1 1 1}

test lookup-2.3 {a lookup without a finger width fails naming it} -body {
    ::sizer::query M1 [dict remove [dict merge $base {gmid 15}] finger]
} -returnCodes error -result {sizer: M1 has no finger}

test lookup-2.4 {a lookup with two targets fails naming both} -body {
    ::sizer::query M1 [dict merge $base {gmid 15 id_w 1e-7}]
} -returnCodes error -result {sizer: M1 needs one of gmid, vgs or id_w, not gmid and id_w}

test lookup-2.5 {a lookup with a drain current fails as an unknown field} -body {
    ::sizer::query M1 [dict merge $base {gmid 15 id 1e-6}]
} -returnCodes error -result {sizer: M1 has an unknown field id}

test lookup-2.6 {a lookup at VDS 0 is refused as a request is} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    look gmid 15 vds 0
} -returnCodes error -match glob -result {sizer: M1 asks for a drain current at VDS 0, where the device carries none (*)}

test lookup-2.7 {a lookup at an untabulated length is refused as a request is} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    look gmid 15 l 0.6
} -returnCodes error -match glob -result {sizer: M1 asks for L 0.6 um, which is not tabulated (*)}

test lookup-2.8 {a negative ID/W fails naming it} -body {
    ::sizer::query M1 [dict merge $base {id_w -1e-7}]
} -returnCodes error -result {sizer: M1 has no valid id_w (-1e-7)}

test lookup-2.9 {a field given twice fails naming it} -body {
    ::sizer::query M1 [concat $base {l 2 gmid 15}]
} -returnCodes error -result {sizer: M1 gives l twice}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test lookup-3.1 {the command prints the columns asked for} -constraints tables -body {
    lassign [cli ihp-sg13g2 $tables {*}$base gmid 15 show vgs,gmid] status output
    list $status [regexp -all -line {^(vgs|gmid)\s+= \S+\s+\S+$} $output] [llength [split $output \n]]
} -result {0 2 2}

test lookup-3.2 {the command's figures are the procedure's} -constraints tables -setup {
    ::sizer::setup ihp-sg13g2 $tables
} -body {
    lassign [cli ihp-sg13g2 $tables {*}$base id_w 1e-7 show vgs] status output
    regexp {^vgs\s+= (\S+)} $output -> printed
    near $printed [dict get [look id_w 1e-7] vgs] 1e-6
} -result 1

test lookup-3.3 {the command refuses an unknown column} -constraints tables -body {
    cli ihp-sg13g2 $tables {*}$base gmid 15 show vgs,gain
} -result {1 {lookup: no column gain (vgs, vth, id_w, gmid, gm_gds, ft, gm_w, gds_w, gmb_w, cgg_w, cgs_w, cgd_w, cdd_w, sid_w, sfl_w)}}

test lookup-3.4 {the command fails on a refused lookup} -constraints tables -body {
    cli ihp-sg13g2 $tables {*}$base gmid 45
} -match glob -result {1 {sizer: lookup asks for gm/ID 45 /V, outside the table's *}}

test lookup-3.5 {the command fails on a field without its value} -body {
    lindex [cli ihp-sg13g2 $tables device] 0
} -result 2

test lookup-3.6 {the command fails on a missing table folder} -body {
    cli ihp-sg13g2 [file join $scratch none] {*}$base gmid 15
} -match glob -result {1 {sizer: the sg13_lv_nmos table at tt, 27 C is missing (*none/sg13_lv_nmos_tt_27.db); make tables builds it}}

test lookup-3.7 {the command fails on kit nokit} -body {
    cli nokit $tables {*}$base gmid 15
} -result {1 {sizer: unknown kit nokit (known: ihp-sg13g2)}}

file delete -force $scratch
cleanupTests
