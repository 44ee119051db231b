* bench_inline_garbled.sp    A width without its unit

ibp     iref_p  vss     5u
xmpb_1  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpb_2  iref_p  iref_p  vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xrbp    iref_p  vss     vbp     vdda    sg13_lv_pmos w=0.3u l=5u ng=1
xcbp_1  vbp     vdda    cap_cmim w=37u l=37u
xcbp_2  vbp     vdda    cap_cmim w=37u l=37u
xm1r_1  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm1r_2  mid     rep     vss     vss     sg13_lv_nmos w=1u l=0.75u ng=1
xm2r_1  rep     rep     mid     vss     sg13_lv_nmos w=3.04 l=1u ng=1
xm2r_2  rep     rep     mid     vss     sg13_lv_nmos w=3.04u l=1u ng=1
xmpr_1  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
xmpr_2  rep     vbp     vdda    vdda    sg13_lv_pmos w=6.96u l=5u ng=2
iif     vdda    vf      8n
xmfp_1  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xmfp_2  vf      vf      rep     vss     sg13_lv_nmos w=1.19u l=8u ng=1
xcvf_1  vf      vss     cap_cmim w=44u l=44u
xcvf_2  vf      vss     cap_cmim w=44u l=44u
.end
