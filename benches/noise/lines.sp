* lines.sp    Noise density on the column bias lines VBP_CSA and VF

* ----------------------------------------------------------------------------
* Channel at rest
* ----------------------------------------------------------------------------

vbw    bwlim  vss    {bwlim*vdd}
xcsa   in     out    vf     vbp    bwlim  vdda   vss    csa
cdet   in     vss    50f
iin    in     vss    dc 0 ac 1

* ----------------------------------------------------------------------------
* Spectra
* ----------------------------------------------------------------------------

* Each noise analysis leaves its spectrum and its totals as two plots, so
* the two analyses make noise1 to noise4. The spectra go to ASCII raw files
* with every source, from which the runner takes out the flicker.
.control
set filetype=ascii
op
noise v(vbp) iin dec 20 10 1g 1
setplot noise1
write vbp_spectrum.raw
noise v(vf) iin dec 20 10 1g 1
setplot noise3
write vf_spectrum.raw
.endc

.end
