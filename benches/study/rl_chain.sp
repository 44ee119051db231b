* ----------------------------------------------------------------------------
* rl_chain.sp    Leakage filter chain under a hit, both gate ties
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27

.param rest = 0.8
.param drop = 0.8

* ----------------------------------------------------------------------------
* OTA output
* ----------------------------------------------------------------------------

* The OTA itself is not built, so its output is a source that rests at the
* ML gate level and falls by the full drop for the 400 ns of a 15000 e- hit.
vota  ota  0  pwl(0 {rest} 10n {rest} 11n {rest-drop} 411n {rest-drop} 412n {rest})

* ----------------------------------------------------------------------------
* Gates on the CL side
* ----------------------------------------------------------------------------

xc1   ota  c1   c1   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xc2   c1   c2   c2   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xc3   c2   c3   c3   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xc4   c3   clc  clc  0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
vclc  clc  cc   0
xclc  cc   0    cap_cmim  w=18.2u  l=18.2u

* ----------------------------------------------------------------------------
* Gates on the OTA side
* ----------------------------------------------------------------------------

xo1   ota  ota  o1   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xo2   o1   o1   o2   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xo3   o2   o2   o3   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xo4   o3   o3   clo  0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
vclo  clo  co   0
xclo  co   0    cap_cmim  w=18.2u  l=18.2u

* ----------------------------------------------------------------------------
* Single devices
* ----------------------------------------------------------------------------

* forward and blocked at 0.2 V, small signal at 10 mV
vs0   s0   0    0
vf0   f0   0    0.2
vb0   b0   0    0.2
vr0   r0   0    0.01
xf0   f0   f0   s0   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xb0   b0   s0   s0   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xr0   r0   s0   s0   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1

* the same with the source raised to 0.6 V
vs6   s6   0    0.6
vf6   f6   0    0.8
vb6   b6   0    0.8
vr6   r6   0    0.61
xf6   f6   f6   s6   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xb6   b6   s6   s6   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1
xr6   r6   s6   s6   0  sg13_lv_nmos  w=0.15u  l=10u  ng=1

* ----------------------------------------------------------------------------
* ML gate at 10 nA
* ----------------------------------------------------------------------------

* three trial sizes of ML, drain at the CSA input
vml   gml  0    0.9
vdd   vdd  0    1.2
vma   dma  0    0.45
vmb   dmb  0    0.45
vmc   dmc  0    0.45
xma   dma  gml  vdd  vdd  sg13_lv_pmos  w=0.5u  l=2u  ng=1
xmb   dmb  gml  vdd  vdd  sg13_lv_pmos  w=0.3u  l=5u  ng=1
xmc   dmc  gml  vdd  vdd  sg13_lv_pmos  w=1u    l=1u  ng=1

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
pre_set num_threads=1
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi

* device currents
op
let forward_grounded   = -i(vf0) * 1e9
let blocked_grounded   = -i(vb0) * 1e9
let rl_grounded        = 0.01 / -i(vr0) * 1e-9
let forward_raised     = -i(vf6) * 1e9
let blocked_raised     = -i(vb6) * 1e9
let rl_raised          = 0.01 / -i(vr6) * 1e-9
echo "device_forward_na_grounded   = $&forward_grounded"
echo "device_blocked_na_grounded   = $&blocked_grounded"
echo "device_rl_gohm_grounded      = $&rl_grounded"
echo "device_forward_na_raised     = $&forward_raised"
echo "device_blocked_na_raised     = $&blocked_raised"
echo "device_rl_gohm_raised        = $&rl_raised"

* ML gate level
dc vml 0.6 1.1 0.005
meas dc gate_short  when i(vmc)=10n
meas dc gate_middle when i(vma)=10n
meas dc gate_long   when i(vmb)=10n
echo "ml_gate_v_short              = $&gate_short"
echo "ml_gate_v_middle             = $&gate_middle"
echo "ml_gate_v_long               = $&gate_long"

* 400 ns step at two rest levels
* The OTA output rests at the ML gate level, which the two levels bracket
* until the leakage loop is sized.
foreach level 0.8 1.0
  alterparam rest = $level
  reset
  tran 0.5n 600n
  meas tran charge_cl_side   integ i(vclc) from=10n to=411n
  meas tran charge_ota_side  integ i(vclo) from=10n to=411n
  meas tran current_cl_side  find i(vclc) at=400n
  meas tran current_ota_side find i(vclo) at=400n
  meas tran node_ota         find v(ota) at=400n
  meas tran node_first       find v(c1) at=400n
  meas tran node_third       find v(c3) at=400n
  meas tran node_cl          find v(clc) at=400n
  let cl_side_loss     = -charge_cl_side * 1e15
  let ota_side_loss    = -charge_ota_side * 1e15
  let cl_side_current  = -current_cl_side * 1e9
  let ota_side_current = -current_ota_side * 1e9
  let across_first     = node_first - node_ota
  let across_last      = node_cl - node_third
  echo "rest $level V"
  echo "cl_side_loss_fc              = $&cl_side_loss"
  echo "ota_side_loss_fc             = $&ota_side_loss"
  echo "cl_side_current_na           = $&cl_side_current"
  echo "ota_side_current_na          = $&ota_side_current"
  echo "cl_side_across_first_v       = $&across_first"
  echo "cl_side_across_last_v        = $&across_last"
end

* recovery with the OTA output back at rest
foreach level 0.8 1.0
  alterparam rest = $level
  reset
  tran 10n 10m 0 100n
  meas tran cl_start    find v(clc) at=9n
  meas tran ota_start   find v(clo) at=9n
  meas tran cl_lowest   min v(clc)
  meas tran cl_50us     find v(clc) at=50.4u
  meas tran cl_1ms      find v(clc) at=1m
  meas tran cl_10ms     find v(clc) at=10m
  meas tran ota_50us    find v(clo) at=50.4u
  let deepest     = (cl_start - cl_lowest) * 1e3
  let after_50us  = (cl_start - cl_50us) * 1e3
  let after_1ms   = (cl_start - cl_1ms) * 1e3
  let after_10ms  = (cl_start - cl_10ms) * 1e3
  let fixed_50us  = (ota_start - ota_50us) * 1e3
  echo "rest $level V, recovery"
  echo "cl_side_deepest_mv           = $&deepest"
  echo "cl_side_50us_mv              = $&after_50us"
  echo "cl_side_1ms_mv               = $&after_1ms"
  echo "cl_side_10ms_mv              = $&after_10ms"
  echo "ota_side_50us_mv             = $&fixed_50us"
end
.endc

.end
