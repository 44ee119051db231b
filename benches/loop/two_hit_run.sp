* two_hit_run.sp    Widths and baselines of the two hits

ileak   in      vss     dc {leak}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The level is fixed for both hits at the baseline before the first hit
* plus 20 mV, near 1000 e- of the csa's gain. A 2 ns step keeps the
* crossings within a fraction of 1 % of the 600 ns widths.
.control
tran 1n 120u 0 2n
meas tran baseline1_v find v(out) at=9.9u
meas tran baseline2_v find v(out) at=59.9u
meas tran gl1_v find v(xloop.gl) at=9.9u
meas tran gl2_v find v(xloop.gl) at=59.9u
let level = baseline1_v + 0.02
meas tran up1   when v(out)=$&level rise=1 from=10u to=50u
meas tran down1 when v(out)=$&level fall=1 from=10u to=50u
meas tran up2   when v(out)=$&level rise=1 from=60u to=110u
meas tran down2 when v(out)=$&level fall=1 from=60u to=110u
meas tran peak1_v max v(out) from=10u to=50u
meas tran peak2_v max v(out) from=60u to=110u
let tot1_ns = 1e9 * (down1 - up1)
let tot2_ns = 1e9 * (down2 - up2)
let tot_change_pct = 100 * (tot2_ns / tot1_ns - 1)
let baseline_step_mv = 1000 * (baseline2_v - baseline1_v)
let gl_step_mv = 1000 * (gl2_v - gl1_v)
let level_v = level
echo "level_v          = $&level_v"
echo "tot1_ns          = $&tot1_ns"
echo "tot2_ns          = $&tot2_ns"
echo "tot_change_pct   = $&tot_change_pct"
echo "baseline_step_mv = $&baseline_step_mv"
echo "gl_step_mv       = $&gl_step_mv"
.endc

.end
