# ----------------------------------------------------------------------------
# hand.tcl    Hand calculations that the tests compare against
# ----------------------------------------------------------------------------

namespace eval ::hand {}

# Peak charge gain in mV/ke- of a CSA at 2000 e-. The output rises with one
# pole while MF, saturated a few UT above IN, drains Cf with IF. Keys:
# feedback, input, open_gain, load, gm, ifeed, all in SI units.
proc ::hand::gain {parameters} {
    dict with parameters {}
    set charge [expr {2000 * 1.602e-19}]
    set loop   [expr {1.0 / (1.0 + ($input + $feedback) / ($open_gain * $feedback))}]
    set step   [expr {$charge / $feedback * $loop}]
    set rise   [expr {[rise $parameters]}]
    set slope  [expr {$ifeed / $feedback}]
    set time   [expr {$rise * log($step / ($rise * $slope))}]
    set peak   [expr {$step - $rise * $slope - $slope * $time}]
    return [expr {$peak * 1000.0 / 2.0}]
}

# Closed-loop rise time constant: the load over the loop's feedback factor
# times gm.
proc ::hand::rise {parameters} {
    dict with parameters {}
    return [expr {$load * ($input + $feedback) / ($gm * $feedback)}]
}
