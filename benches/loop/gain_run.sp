* gain_run.sp    Gain with the loop against the csa alone

ileak   inl     vss     dc {leak}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
tran 0.1n 200n
meas tran loop_base  find v(outl) at=19n
meas tran loop_peak  max  v(outl) from=20n to=200n
meas tran alone_base find v(outa) at=19n
meas tran alone_peak max  v(outa) from=20n to=200n
let gain_loop_mv_per_ke  = (loop_peak - loop_base) * 1000 / 2
let gain_alone_mv_per_ke = (alone_peak - alone_base) * 1000 / 2
let gain_loss_pct = 100 * (1 - gain_loop_mv_per_ke / gain_alone_mv_per_ke)
let loop_baseline_v  = loop_base
let alone_baseline_v = alone_base
echo "gain_loop_mv_per_ke  = $&gain_loop_mv_per_ke"
echo "gain_alone_mv_per_ke = $&gain_alone_mv_per_ke"
echo "gain_loss_pct        = $&gain_loss_pct"
echo "loop_baseline_v      = $&loop_baseline_v"
echo "alone_baseline_v     = $&alone_baseline_v"
.endc

.end
