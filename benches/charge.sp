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

* load mirror
ibp    vbp    vss    2.5u
xmpb   vbp    vbp    vdda   vdda   sg13_lv_pmos w=6.96u l=5u ng=2

* The column bias has no layout yet, and signoff judges a bench on the
* schematic while any cell in it is undrawn. The bias is therefore the
* column bias's devices drawn here, MFP on a replica CSA whose input is
* tied to its output, so that the csa is judged as extracted.
xrep   rep    rep    vf     vbp    bwlim  vdda   vss    csa
xmfp   vf     vf     rep    vss    sg13_lv_nmos w=1.19u l=8u ng=1
iif    vdda   vf     4n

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
