* gain.sp    Charge gain of the csa with the leakage loop and alone

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vddf    avdd_f  0       {vdd}
vss     vss     0       0
vbw     bwlim   vss     {bwlim*vdd}

* The loop's nodes reach teraohms at -20 C, so gmin is cut from 1e-12 S,
* which would pass picoamperes through them, to 1e-15 S.
.options gmin=1e-15

* ----------------------------------------------------------------------------
* Column bias
* ----------------------------------------------------------------------------

* reference currents
ibp     iref_p  vss     40u
iif     iref_f  vss     64n
itail   vb_leak vss     50n
ir      vdda    vr_leak 0.26n

xbias   vf      vbp     vb_leak vr_leak iref_p  iref_f  avdd_f  vdda    vss     column_bias

* ----------------------------------------------------------------------------
* Channels
* ----------------------------------------------------------------------------

* Both channels take the same column bias and the same 2000 e- at 20 ns,
* 320.4 nA for 1 ns as in the charge bench.
xcsal   inl     outl    vf      vbp     bwlim   vdda    vss     csa
cdetl   inl     vss     50f
xloop   inl     outl    vb_leak vr_leak vss     vdda    vss     leakage_loop
iinl    inl     vss     pulse(0 320.4n 20n 10p 10p 1n 1)

xcsaa   ina     outa    vf      vbp     bwlim   vdda    vss     csa
cdeta   ina     vss     50f
iina    ina     vss     pulse(0 320.4n 20n 10p 10p 1n 1)
