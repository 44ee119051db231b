* noise_column_no_current.sp    Column deck without a reference current

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdda   vdda   0      1.2
vss    vss    0      0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xbias  vf       vbp      iref_p   vdda     vss      column_bias

* ----------------------------------------------------------------------------
* Pixel at rest
* ----------------------------------------------------------------------------

xcsa   in     out    vf     vbp    vss    vdda   vss    csa

.end
