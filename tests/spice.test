# ----------------------------------------------------------------------------
# spice.test    Kit headers and ngspice runs
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches spice.tcl]
source [file join $root benches measure.tcl]

set scratch [file join $root build tests spice]

# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------

test header-slow-corner {ss takes the worst-case capacitors} -body {
    set lines [spice::header ss -20]
    list [string match {*mos_ss} [lindex $lines 0]] [string match {*cap_wcs} [lindex $lines 1]] [lindex $lines 2]
} -result {1 1 {.temp -20}}

test header-fast-corner {ff takes the best-case capacitors} -body {
    string match {*cap_bcs} [lindex [spice::header ff 27] 1]
} -result 1

test header-unknown-corner {an unknown corner fails with its name} -body {
    spice::header sf 27
} -returnCodes error -result {spice: unknown corner sf (tt, ss or ff)}

# Runs the header with PDK_ROOT set to the one value given, or unset when
# none is given, and puts the caller's PDK_ROOT back.
proc header_under {args} {
    global env
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
    if {[llength $args] == 1} {
        set env(PDK_ROOT) [lindex $args 0]
    }
    set status [catch {spice::header tt 27} result]
    unset -nocomplain env(PDK_ROOT)
    array set env $saved
    return -code $status $result
}

test header-no-kit {an unset PDK_ROOT takes the kit under /opt/pdk} -body {
    lindex [header_under] 0
} -result ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"

test header-empty-kit-root {an empty PDK_ROOT takes the kit under /opt/pdk} -body {
    lindex [header_under {}] 0
} -result ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"

test header-wrong-kit-folder {a PDK_ROOT without the kit fails} -body {
    catch {header_under [file join $root tests cases nokit]} message
    string match {spice: kit models are missing at *nokit*} $message
} -result 1

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A divider with a known answer checks that a run gives its printed value.
test run-divider {a run returns the printed figure} -body {
    set deck "* divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.op\n.control\nrun\nlet half = v(b)\necho \"quarter = \$&half\"\n.endc\n.end"
    lassign [measure::require [measure::values [spice::run $scratch divider $deck]] quarter] value
    format %.4f $value
} -result 0.2500

test run-error {a deck that ngspice rejects fails} -body {
    set deck "* broken\nx1 a 0 nosuchcell\n.op\n.end"
    catch {spice::run $scratch broken $deck} message
    string match {spice: *} $message
} -result 1

# ngspice prints an error line for an undefined vector or variable in the
# control block and still exits 0.
test run-error-line {a control block that reads an undefined vector fails} -body {
    set deck "* undefined\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nlet doubled = nosuchvector * 2\necho \"doubled = \$&doubled\"\n.endc\n.end"
    catch {spice::run $scratch undefined $deck} message
    string match {spice: *undefined.sp: Error: *} $message
} -result 1

test run-kit-device {a kit transistor simulates with the start-up file} -body {
    set deck [join [list "* kit device" {*}[spice::header tt 27] \
        "vg g 0 0.6" "vd d 0 0.6" "xm d g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1" \
        ".control" "op" "let current = -i(vd)" "echo \"drain = \$&current\"" ".endc" ".end"] \n]
    lassign [measure::require [measure::values [spice::run $scratch kit $deck]] drain] current
    expr {$current > 1e-6 && $current < 1e-3}
} -result 1

cleanupTests
