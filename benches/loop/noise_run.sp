* noise_run.sp    Output noise and charge gain of one channel

ileak   in      vss     dc {leak}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The noise at OUT is integrated from 1 kHz to 1 GHz, and every device's
* share is printed from the run's second plot. The charge gain of the same
* deck turns it into electrons.
.control
op
noise v(out) iin dec 20 1k 1g 1
setplot noise2
print all
let noise_uv = 1e6 * onoise_total
tran 0.1n 200n
meas tran base find v(out) at=19n
meas tran peak max  v(out) from=20n to=200n
let gain_mv_per_ke = (peak - base) * 1000 / 2
let enc_e = 2000 * noise2.onoise_total / (peak - base)
let baseline_v = base
echo "noise_uv       = $&noise2.noise_uv"
echo "gain_mv_per_ke = $&gain_mv_per_ke"
echo "baseline_v     = $&baseline_v"
echo "enc_e          = $&enc_e"
.endc

.end
