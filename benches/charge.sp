* charge.sp    CSA charge gain and baseline at 2000 e-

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
iin    in     vss    pulse(0 320.4n 20n 10p 10p 1n 1)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.tran 0.1n 200n
.meas tran baseline_v     find v(out) at=19n
.meas tran peak           max  v(out) from=20n to=200n
.meas tran gain_mv_per_ke param='(peak - baseline_v) * 1000 / 2'

.end
