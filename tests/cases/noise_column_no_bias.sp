* noise_column_no_bias.sp    Column deck without a bias section

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdda   vdda   0      1.2
vss    vss    0      0

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

ibp    iref_p   vss      40u
xbias  vf       vbp      iref_p   vdda     vss      column_bias

* ----------------------------------------------------------------------------
* Pixel at rest
* ----------------------------------------------------------------------------

xcsa   in     out    vf     vbp    vss    vdda   vss    csa

.end
