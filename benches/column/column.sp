* column.sp    Column bias outputs against the pixel csa at rest

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdda   vdda   0      1.2
vddf   avdd_f 0      1.2
vss    vss    0      0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* reference currents
ibp    iref_p   vss      40u
iif    iref_f   vss      64n
itail  vb_leak  vss      50n
ir     vdda     vr_leak  0.26n

* column bias
xbias  vf       vbp      vb_leak  vr_leak  iref_p   iref_f   avdd_f   vdda     vss      column_bias

* ----------------------------------------------------------------------------
* Pixel at rest
* ----------------------------------------------------------------------------

xcsa   in     out    vf     vbp    vss    vdda   vss    csa
cdet   in     vss    50f

* ----------------------------------------------------------------------------
* Discharge at 200 mV
* ----------------------------------------------------------------------------

* A second csa has its IN held at the pixel's IN and its OUT 200 mV above.
* At DC only MF conducts into that IN, so the probe carries MF's current.
ein     in_copy   vss       in        vss     1
vprobe  in_copy   hold_in   0
eout    out_copy  vss       in        vss     1
vtop    hold_out  out_copy  0.2
xhold   hold_in   hold_out  vf        vbp     vss     vdda    vss     csa

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

* Each AC run drives one bias line with a unit current and reads its
* impedance, whose -3 dB point is the pole that filters the line's noise.
iacp    0         vbp       dc 0    ac 1
iacf    0         vf        dc 0    ac 0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
op
let rep_v         = v(xbias.rep)
let baseline_v    = v(out)
let rep_offset_mv = 1000 * (v(xbias.rep) - v(out))
let vf_v          = v(vf)
let vbp_v         = v(vbp)
let mf_na         = -1e9 * i(vprobe)
let vr_leak_v     = v(vr_leak)
let vb_leak_v     = v(vb_leak)
echo "rep_v         = $&rep_v"
echo "baseline_v    = $&baseline_v"
echo "rep_offset_mv = $&rep_offset_mv"
echo "vf_v          = $&vf_v"
echo "vbp_v         = $&vbp_v"
echo "mf_na         = $&mf_na"
echo "vr_leak_v     = $&vr_leak_v"
echo "vb_leak_v     = $&vb_leak_v"

ac dec 40 10 100meg
let z = mag(v(vbp))
let z0 = z[0]
meas ac vbp_pole_hz when z=z0/sqrt(2) fall=1
let vbp_mohm = z0 / 1e6
echo "vbp_mohm      = $&vbp_mohm"
alter @iacp[acmag] = 0
alter @iacf[acmag] = 1
ac dec 40 10 100meg
let z = mag(v(vf))
let z0 = z[0]
meas ac vf_pole_hz when z=z0/sqrt(2) fall=1
let vf_mohm = z0 / 1e6
echo "vf_mohm       = $&vf_mohm"
.endc

.end
