* bwlim_step.sp    Step on the CSA output when BWLIM switches

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

vdda   vdda   0      1.2
vss    vss    0      0
vbw    bwlim  vss    pulse(0 1.2 200n 100p 100p 2u 1)

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

ibp    vbp    vss    2.5u
xmpb   vbp    vbp    vdda   vdda   sg13_lv_pmos w=6.96u l=5u ng=2
xrep   rep    rep    vf     vbp    vss    vdda   vss    csa
xmfp   vf     vf     rep    vss    sg13_lv_nmos w=1.19u l=8u ng=1
iif    vdda   vf     4n

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

xcsa   in     out    vf     vbp    bwlim  vdda   vss    csa
cdet   in     vss    50f

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* BWLIM rises at 0.2 us and falls at 2.2 us. Recovery runs from the edge to
* the last time OUT leaves a 1 mV band around the baseline, and the band
* must hold at the end of each window.
.control
tran 0.1n 4.2u
meas tran baseline_v find v(out) at=199n
let deviation = v(out) - baseline_v
let distance  = abs(deviation)
meas tran on_low      min deviation from=200n to=2.2u
meas tran on_high     max deviation from=200n to=2.2u
meas tran off_low     min deviation from=2.2u to=4.2u
meas tran off_high    max deviation from=2.2u to=4.2u
meas tran on_settled  when distance = 1m fall = last from=200n to=2.2u
meas tran off_settled when distance = 1m fall = last from=2.2u to=4.2u
meas tran on_end      find distance at=2.19u
meas tran off_end     find distance at=4.19u
let on_step_mv      = 1000 * on_low
let on_overshoot_mv = 1000 * on_high
let off_step_mv     = 1000 * off_low
let off_kick_mv     = 1000 * off_high
let on_recovery_ns  = (on_settled - 200n) * 1e9
let off_recovery_ns = (off_settled - 2.2u) * 1e9
let on_end_mv       = 1000 * on_end
let off_end_mv      = 1000 * off_end
echo "on_step_mv      = $&on_step_mv"
echo "on_overshoot_mv = $&on_overshoot_mv"
echo "on_recovery_ns  = $&on_recovery_ns"
echo "on_end_mv       = $&on_end_mv"
echo "off_step_mv     = $&off_step_mv"
echo "off_kick_mv     = $&off_kick_mv"
echo "off_recovery_ns = $&off_recovery_ns"
echo "off_end_mv      = $&off_end_mv"
.endc

.end
