* noise_csa_extracted_wide.spice    Extracted csa, the load 1.15 % wide

.subckt csa IN OUT VF VBP_CSA BWLIM VDDA VSS
X0 VDDA__label5xt3 VBP_CSA__label3xt0 OUT__label2xt1 VDDA__label5xt0 sg13_lv_pmos ad=1.18p pd=7.64u
+ as=0.66p ps=3.86u w=3.48u l=5u pre_layout=0
X5 OUT__label2xt1 VBP_CSA__label3xt0 VDDA__label5xt2 VDDA__label5xt0 sg13_lv_pmos w=3.56u l=5u pre_layout=0
X6 mid IN__label0xt2 VSS__label6xt7 VSS__label6xt6 sg13_lv_nmos w=1u l=0.75u pre_layout=0
X9 mid__a_1408_n832t0 IN__label0xt3 OUT__label2xt5 VSS__label6xt5 sg13_lv_nmos w=3.04u l=1u pre_layout=0
X11 IN__label0xt1 OUT__label2xt4 cap_cmim l=1.15u w=1.15u
Rw0 VF VF__label1xt0 51.5109
Rw1 IN__label0xn1 IN__label0xt0 43.948
.ends csa
