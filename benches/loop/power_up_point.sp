* power_up_point.sp    Settled baseline at the power-up run's leakage

ileak   in      vss     dc {leak}
vrst    rst     vss     0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
op
let baseline_v = v(out)
let settled_gl_v = v(xloop.gl)
echo "baseline_v   = $&baseline_v"
echo "settled_gl_v = $&settled_gl_v"
.endc

.end
