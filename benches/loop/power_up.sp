* power_up.sp    Channel at power-up with 10 nA of detector leakage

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
* Channel under test
* ----------------------------------------------------------------------------

xcsa    in      out     vf      vbp     bwlim   vdda    vss     csa
cdet    in      vss     50f
xloop   in      out     vb_leak vr_leak rst     vdda    vss     leakage_loop
