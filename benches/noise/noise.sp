* noise.sp    CSA output noise and charge gain at 2000 e-

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

vbw    bwlim  vss    {bwlim*vdd}
xcsa   in     out    vf     vbp    bwlim  vdda   vss    csa
cdet   in     vss    50f
iin    in     vss    dc 0 ac 1 pulse(0 320.4n 20n 10p 10p 1n 1)

* ----------------------------------------------------------------------------
* Shaper
* ----------------------------------------------------------------------------

* A single 30 ns pole behind an ideal buffer. Its resistor is noiseless, so
* that the shaped noise holds the circuit's sources alone.
ebuf   buffer vss    out    vss    1
rpole  buffer shaped 30k    noisy=0
cpole  shaped vss    1p

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* A noise analysis ends in its plot of totals, which print writes whole,
* each element's integrated noise with its sources.
.control
op
noise v(out) iin dec 20 1k 1g 1
print all > out_totals.txt
noise v(shaped) iin dec 20 1k 1g 1
print all > shaped_totals.txt

tran 0.1n 200n
meas tran baseline_v        find v(out)    at=19n
meas tran peak_v            max  v(out)    from=20n to=200n
meas tran shaped_baseline_v find v(shaped) at=19n
meas tran shaped_peak_v     max  v(shaped) from=20n to=200n
let gain_mv_per_ke        = (peak_v - baseline_v) * 1000 / 2
let shaped_gain_mv_per_ke = (shaped_peak_v - shaped_baseline_v) * 1000 / 2
echo "gain_mv_per_ke        = $&gain_mv_per_ke"
echo "shaped_gain_mv_per_ke = $&shaped_gain_mv_per_ke"
.endc

.end
