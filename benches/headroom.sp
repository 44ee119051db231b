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

* The column bias has no layout yet, and signoff judges a bench on the
* schematic while any cell in it is undrawn. The bias is therefore the
* column bias's own devices drawn here, with an ideal IF in place of its
* mirror, so that the csa is judged as extracted.

* load gate and its filter
ibp     iref_p  vss     40u
xmpb_1  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_2  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_3  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_4  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_5  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_6  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_7  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_8  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_9  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_10 iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_11 iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_12 iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_13 iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_14 iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_15 iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_16 iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xrbp    iref_p  vss     vbp     vdda    sg13_lv_pmos w=0.3u l=5u ng=1
xcbp_1  vbp     vdda    cap_cmim w=37u l=37u
xcbp_2  vbp     vdda    cap_cmim w=37u l=37u

* replica of the csa core
xm1r_1  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_2  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_3  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_4  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_5  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_6  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_7  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_8  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_9  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_10 mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_11 mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_12 mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_13 mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_14 mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_15 mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_16 mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm2r_1  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_2  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_3  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_4  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_5  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_6  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_7  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_8  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_9  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_10 rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_11 rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_12 rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_13 rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_14 rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_15 rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xm2r_16 rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xmpr_1  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_2  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_3  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_4  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_5  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_6  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_7  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_8  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_9  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_10 rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_11 rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_12 rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_13 rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_14 rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_15 rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_16 rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2

* discharge gate
iif     vdda    vf      64n
xmfp_1  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_2  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_3  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_4  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_5  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_6  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_7  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_8  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_9  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_10 vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_11 vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_12 vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_13 vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_14 vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_15 vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_16 vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xcvf_1  vf      vss     cap_cmim w=44u l=44u
xcvf_2  vf      vss     cap_cmim w=44u l=44u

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
