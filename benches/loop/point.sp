* point.sp    Leakage loop operating point, OUT-side low pass and loop gain

ileak   in      vss     dc {leak}

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* PSP gives the gate current of a PMOS with the sign of an NMOS, so a
* positive ige of MA flows out of its gate into OUTF. Its cgg and cdd are
* intrinsic, so the overlaps and the drain junction are added. The loop
* meets IN with MRI's drain and ML's drain. An inner node of RL holds the
* next copy's gate with its overlaps and one junction of each copy.
.control
op
let out_in_mv  = 1000 * (v(out) - v(in))
let baseline_v = v(out)
let in_v       = v(in)
let drop_uv    = 1e6 * (v(out) - v(xloop.outf))
let ma_gate_pa = 1e12 * @n.xloop.xma.nsg13_lv_pmos[ige]
let mr_mohm    = 1e-6 / @n.xloop.xmr.nsg13_lv_nmos[gds]
let ml_na      = 1e9 * @n.xloop.xml.nsg13_lv_pmos[ids]
let supply_na  = 1e9 * i(vsupply)
let own_na     = supply_na - ml_na
let ota_v      = v(ota)
let tail_v     = v(xloop.tail)
let ma_cgg_ff  = 1e15 * (@n.xloop.xma.nsg13_lv_pmos[cgg] + @n.xloop.xma.nsg13_lv_pmos[cgsol] + @n.xloop.xma.nsg13_lv_pmos[cgdol])
let mb_cgg_ff  = 1e15 * (@n.xloop.xmb.nsg13_lv_pmos[cgg] + @n.xloop.xmb.nsg13_lv_pmos[cgsol] + @n.xloop.xmb.nsg13_lv_pmos[cgdol])
let mri_cdd_ff = 1e15 * (@n.xloop.xmri.nsg13_lv_nmos[cdd] + @n.xloop.xmri.nsg13_lv_nmos[cgdol] + @n.xloop.xmri.nsg13_lv_nmos[cjd])
let ml_cdd_ff  = 1e15 * (@n.xloop.xml.nsg13_lv_pmos[cdd] + @n.xloop.xml.nsg13_lv_pmos[cgdol] + @n.xloop.xml.nsg13_lv_pmos[cjd])
let loop_cin_ff = mri_cdd_ff + ml_cdd_ff
let mld_na     = 1e9 * @n.xloop.xmld.nsg13_lv_pmos[ids]
let mld_gmid   = @n.xloop.xmld.nsg13_lv_pmos[gm] / @n.xloop.xmld.nsg13_lv_pmos[ids]
let gl_drop_mv = 1000 * (v(xloop.drive) - v(xloop.gl))
let rl_node_ff = 1e15 * (@n.xloop.xrl_1.nsg13_lv_nmos[cgg] + @n.xloop.xrl_1.nsg13_lv_nmos[cgsol] + @n.xloop.xrl_1.nsg13_lv_nmos[cgdol] + @n.xloop.xrl_1.nsg13_lv_nmos[cjd] + @n.xloop.xrl_1.nsg13_lv_nmos[cjs])
echo "out_in_mv   = $&out_in_mv"
echo "baseline_v  = $&baseline_v"
echo "in_v        = $&in_v"
echo "drop_uv     = $&drop_uv"
echo "ma_gate_pa  = $&ma_gate_pa"
echo "mr_mohm     = $&mr_mohm"
echo "ml_na       = $&ml_na"
echo "supply_na   = $&supply_na"
echo "own_na      = $&own_na"
echo "ota_v       = $&ota_v"
echo "tail_v      = $&tail_v"
echo "ma_cgg_ff   = $&ma_cgg_ff"
echo "mb_cgg_ff   = $&mb_cgg_ff"
echo "mri_cdd_ff  = $&mri_cdd_ff"
echo "ml_cdd_ff   = $&ml_cdd_ff"
echo "loop_cin_ff = $&loop_cin_ff"
echo "mld_na      = $&mld_na"
echo "mld_gmid    = $&mld_gmid"
echo "gl_drop_mv  = $&gl_drop_mv"
echo "rl_node_ff  = $&rl_node_ff"

* ----------------------------------------------------------------------------
* Low pass and loop gain
* ----------------------------------------------------------------------------

* The OUT-side low pass is the ratio of OUTF to OUT with OUT driven.
alter @iout[acmag]=1
ac dec 20 0.01 1e6
let lowpass = abs(v(xloop.outf) / v(out))
meas ac lowpass_hz when lowpass=0.70710678 fall=1
let tau_us = 1e6 / (2 * pi * lowpass_hz)
echo "tau_us      = $&tau_us"

* Tian's method: the probe's voltage source drives the first of these two
* runs and its current source the second. The OTA's gain is its output
* over its two inputs in the first run at 10 mHz.
alter @iout[acmag]=0
alter @vprobe[acmag]=1
ac dec 20 0.01 1e6
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 0.01 1e6
let a = ac2.i(vprobe)
let b = ac2.v(ota)
let c = ac3.i(vprobe)
let d = ac3.v(ota)
let t = -1 / (1 - 1 / (2 * (a * d - b * c) + b + c))
let ota_gains = abs(ac2.v(ota) / (ac2.v(xloop.outf) - ac2.v(xloop.inf)))
let ota_gain = ota_gains[0]
echo "ota_gain    = $&ota_gain"
let tmag  = abs(t)
let tphase = 180 / pi * cph(t)
wrdata loop_gain.dat tmag tphase
.endc

.end
