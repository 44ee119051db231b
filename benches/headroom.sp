* headroom.sp    CSA output headroom below the load's knee at 15000 e-

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

vdda   vdda   0      {vdd}
vss    vss    0      0
vbw    bwlim  vss    {bwlim*vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* load mirror
ibp    vbp    vss    2.5u
xmpb   vbp    vbp    vdda   vdda   sg13_lv_pmos w=6.96u l=5u ng=2

* discharge gate from a replica with IN tied to OUT
xrep   rep    rep    vf     vbp    bwlim  vdda   vss    csa
xmfp   vf     vf     rep    vss    sg13_lv_nmos w=1.19u l=8u ng=1
iif    vdda   vf     4n

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

xcsa   in     out    vf     vbp    bwlim  vdda   vss    csa
cdet   in     vss    50f
iin    in     vss    pulse(0 2.4033u 20n 10p 10p 1n 1)

* The knee comes from a second copy swept open loop. Its VF is tied to VSS,
* so that MF stays off and draws no current from OUT during the sweep.
xknee  kin    kout   vss    vbp    bwlim  vdda   vss    csa
vknee  kin    vss    0.4

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
tran 0.1n 300n
meas tran baseline_v find v(out) at=19n
meas tran peak_v     max  v(out) from=20n to=300n

dc vknee 0.2 0.7 0.5m
let difference = v(kout) - v(kin)
let slope      = -deriv(v(kout))
meas dc open_gain find slope when difference = 0
let half = open_gain / 2
meas dc knee_v find v(kout) when slope = half cross = 1

let headroom = (knee_v - tran1.peak_v) * 1000
echo "headroom_mv = $&headroom"
.endc

.end
