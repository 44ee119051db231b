# ----------------------------------------------------------------------------
# hand.tcl    Hand calculations that the tests compare against
# ----------------------------------------------------------------------------

# CSA constants at tt, 27 C, BWLIM low, from the sizer's operating point of
# the resized cell: drawn CF 2.17 fF, upper device overlap 2.50 fF (0.605 fF
# per um of M2's 4.13 um, as the third cell's 1.84 fF for 3.04 um), input
# total 91.7 fF (50 fF detector, M1's cgg 18.2 fF, M2's 21.8 fF scaled by
# the 0.73 that the middle node leaves, MF's 30.6 fF scaled by the 0.24 of
# its gate-source part), A0 87.2 from the stage study, load 15.9 fF, gm of
# M2 51.7 uS, IF 4 nA. CBW is 2.5 um square, 9.8 fF by the kit's cap_cmim
# equation.
namespace eval ::hand {
    variable csa [dict create feedback [expr {2.168e-15 + 2.500e-15}] input 91.7e-15 \
        open_gain 87.2 load 15.9e-15 gm 51.7e-6 ifeed 4e-9]
    variable limit 9.8e-15
}

# Peak charge gain in mV/ke- of a CSA at 2000 e-. Keys: feedback, input,
# open_gain, load, gm, ifeed, all in SI units.
proc ::hand::gain {parameters} {
    return [expr {[swing $parameters 2000] * 1000.0 / 2.0}]
}

# Peak output swing in V for a charge in electrons. The output rises with one
# pole while MF, saturated a few UT above IN, drains Cf with IF.
proc ::hand::swing {parameters electrons} {
    dict with parameters {}
    set charge [expr {$electrons * 1.602e-19}]
    set loop   [expr {1.0 / (1.0 + ($input + $feedback) / ($open_gain * $feedback))}]
    set step   [expr {$charge / $feedback * $loop}]
    set rise   [expr {[rise $parameters]}]
    set slope  [expr {$ifeed / $feedback}]
    set time   [expr {$rise * log($step / ($rise * $slope))}]
    return [expr {$step - $rise * $slope - $slope * $time}]
}

# Closed-loop rise time constant: the load over the loop's feedback factor
# times gm.
proc ::hand::rise {parameters} {
    dict with parameters {}
    return [expr {$load * ($input + $feedback) / ($gm * $feedback)}]
}

# Dip of OUT when BWLIM connects C_BW, held at VSS, to OUT at its baseline.
# The switch settles far faster than the loop, so the two nodes share charge
# first: C_BW against the load and Cf in series with the input.
proc ::hand::bwlim_dip {parameters limit baseline} {
    dict with parameters {}
    set node [expr {$load + $feedback * $input / ($feedback + $input)}]
    return [expr {-$baseline * $limit / ($limit + $node)}]
}
