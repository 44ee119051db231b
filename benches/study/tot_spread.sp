* tot_spread.sp    ToT at 15000 e- against one fixed level

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

vdda   vdda   0      {vdd}
vddf   avdd_f 0      {vdd}
vss    vss    0      0
vbw    bwlim  vss    0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* reference currents
ibp    iref_p   vss      40u
iif    iref_f   vss      64n
itail  vb_leak  vss      50n
ir     vdda     vr_leak  0.26n

* column bias
xbias  vf       vbp      vb_leak  vr_leak  iref_p   iref_f   avdd_f   vdda     vss      column_bias

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

xcsa   in     out    vf       vbp      bwlim    vdda     vss      csa
xloop  in     out    vb_leak  vr_leak  vss      vdda     vss      leakage_loop
cdet   in     vss    50f
iin    in     vss    pulse(0 2.4033u 20n 10p 10p 1n 1)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The level is the nominal sample's baseline, passed in as nominal, plus
* 16 mV, 800 e- at the 20 mV/ke- aim. Every sample of a run shares it, so
* its own baseline shift moves its ToT as the comparator would see it. At
* nominal = 0 the run takes its own baseline, which only the nominal run
* may do.
.param nominal = 0
.csparam nominal = {nominal}

.control
tran 0.1n 2u
meas tran baseline_v find v(out) at=19n
meas tran peak_v     max  v(out) from=20n to=2u
let level_v = nominal + 16m
if nominal eq 0
  let level_v = baseline_v + 16m
end
meas tran tot_start when v(out) = $&level_v rise=1 from=20n
meas tran tot_end   when v(out) = $&level_v fall=1 from=20n
let tot_ns = (tot_end - tot_start) * 1e9
echo "level_v = $&level_v"
echo "tot_ns  = $&tot_ns"
.endc

.end
