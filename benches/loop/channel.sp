* channel.sp    Pixel channel with the leakage loop cut at its OTA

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

* The loop takes its supply through vsupply, which reads its own current.
vsupply vdda    vloop   0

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
* LEAK_RST is held low, as in operation.
xloop   in      out     vb_leak vr_leak vss     vloop   vss     ota     break   leakage_loop

* Tian's probe at the cut, a series voltage source and a shunt current
* source, each driven alone in one of the two AC runs. iout drives OUT
* alone in a third run, for the OUT-side low pass.
vprobe  ota     break   dc 0    ac 0
iprobe  vss     ota     dc 0    ac 0
iout    vss     out     dc 0    ac 0
