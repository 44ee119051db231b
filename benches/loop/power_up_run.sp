* power_up_run.sp    Recovery from GL at VDDA, with and without the reset

ileak   in      vss     dc {leak}

* LEAK_RST is high for the first ms when reset is 1 and low throughout
* when it is 0.
vrst    rst     vss     pwl(0 {reset*vdd} 1m {reset*vdd} 1.001m 0)

* CL holds no charge at power-up, so GL starts at VDDA. The initial point
* is found with GL held there and released at the start.
.ic v(xloop.gl)={vdd}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* MX's current and GL's fall at the start give the hand check of the reset,
* MX's current charging CL.
.control
save all @n.xloop.xmx.nsg13_lv_nmos[ids]
tran 1u 10m 0 2u
meas tran mx_start_na find @n.xloop.xmx.nsg13_lv_nmos[ids] at=0
meas tran gl_start_v  find v(xloop.gl) at=0
meas tran gl_10us_v   find v(xloop.gl) at=10u
meas tran out_1ms_v   find v(out) at=1m
meas tran out_end_v   find v(out) at=10m
meas tran in_end_v    find v(in) at=10m
meas tran gl_end_v    find v(xloop.gl) at=10m
let mx_start_na = 1e9 * mx_start_na
let gl_fall_mv_per_us = 1000 * (gl_start_v - gl_10us_v) / 10
echo "mx_na             = $&mx_start_na"
echo "gl_fall_mv_per_us = $&gl_fall_mv_per_us"
.endc

.end
