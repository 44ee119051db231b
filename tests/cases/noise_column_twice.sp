* noise_column_twice.sp    Column deck placing the column bias twice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdda   vdda   0      1.2
vss    vss    0      0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

ibp    iref_p   vss      40u
xbias  vf       vbp      iref_p   vdda     vss      column_bias
xtwin  vf       vbp      iref_p   vdda     vss      column_bias

* ----------------------------------------------------------------------------
* Pixel at rest
* ----------------------------------------------------------------------------

xcsa   in     out    vf     vbp    vss    vdda   vss    csa

.end
