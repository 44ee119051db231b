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
