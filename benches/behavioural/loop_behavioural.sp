* loop_behavioural.sp    Behavioural CSA with the leakage OTA's pair
* ----------------------------------------------------------------------------
* Design aid only. The amplifier, the tail current, the pair's loads and the
* OUT-side low-pass are ideal on purpose. The pair, Cf and MF are the kit's
* devices. The runner prepends the models and the corner.
* ----------------------------------------------------------------------------

.param open_gain    = 100
.param stage_gm     = 59u
.param load_current = 2.5u
.param cout         = 10f
.param cgd          = 2.0f
.param cdet         = 50f
.param cin          = 17f
.param vbase        = 0.45
.param ifeed        = 4n
.param cbw          = 15f
.param bwlim        = 1
.param cfw          = 1.15
.param mfw          = 0.5
.param mfl          = 8
.param charge       = 2000
.param tpulse       = 1n

.param ota          = 0
.param pairw        = 3.1
.param pairl        = 3.1
.param itail        = 50n
.param vdrain       = 0.3
.param rlow         = 100meg
.param clow         = 0.5p

* amplifier
vbase   base  0      {vbase}
bamp    out   0      i = max(stage_gm*(v(in)-v(base)), -load_current)
rout    out   base   {open_gain/stage_gm}
cout    out   0      {cout}
cbw     out   0      {cbw*bwlim}

* input node
cdet    in    0      {cdet}
cin     in    0      {cin}
ccgd    in    out    {cgd}
xcf     in    out    cap_cmim w={cfw*1e-6} l={cfw*1e-6}

* discharge mirror
xmf     out   vf     in    0     sg13_lv_nmos w={mfw*1e-6} l={mfl*1e-6} ng=1
xmfp    vf    vf     base  0     sg13_lv_nmos w={mfw*1e-6} l={mfl*1e-6} ng=1
iif     sup   vf     {ifeed}
vsup    sup   0      1.2

* ----------------------------------------------------------------------------
* OTA input pair
* ----------------------------------------------------------------------------

* The pair's wells sit on the supply. Each drain is held at an NMOS load's
* level by an ideal source, so that only the common source moves in a hit.
.if (ota > 0)
itail     sup       tail   {itail}
xpairin   drainin   in     tail   sup   sg13_lv_pmos w={pairw*1e-6} l={pairl*1e-6} ng=1
xpairout  drainout  sense  tail   sup   sg13_lv_pmos w={pairw*1e-6} l={pairl*1e-6} ng=1
vloadin   drainin   0      {vdrain}
vloadout  drainout  0      {vdrain}
.endif

* The control block reads the variant from this source, since its own
* commands cannot see a parameter.
vvariant  variant   0      {ota}

* OUT-side gate
.if (ota == 1)
rsense    out       sense  1
.elseif (ota == 2)
rlow      out       sense  {rlow}
clow      sense     0      {clow}
.endif

* detector charge
iin     in    0      pulse(0 {charge*1.602e-19/tpulse} 20n 10p 10p {tpulse} 10)

* ----------------------------------------------------------------------------
* Pair at the operating point
* ----------------------------------------------------------------------------

* The gate capacitance counts the overlaps, which the model keeps apart
* from its intrinsic cgg.
.control
op
if v(variant) > 0
let gate = @n.xpairin.nsg13_lv_pmos[cgg] + @n.xpairin.nsg13_lv_pmos[cgsol] + @n.xpairin.nsg13_lv_pmos[cgdol]
let share = abs(i(vloadin)) / (abs(i(vloadin)) + abs(i(vloadout)))
echo "pair_gate_f = $&gate"
echo "pair_share_in = $&share"
end

* ----------------------------------------------------------------------------
* Charge sweep
* ----------------------------------------------------------------------------

* The ToT level is fixed above the baseline, 800 e- at the 20 mV/ke- aim,
* so that the variants are timed against one threshold.
set charges = ( 2000 1200 15000 )
set sep = "_"
set level = 0.016
echo "tot_level_v = $level"
foreach setting 0 1
    alterparam bwlim = $setting
    foreach q $charges
        alterparam charge = $q
        reset
        tran 0.1n 3u 0 0.5n
        meas tran baseline find v(out) at = 19n
        meas tran peak max v(out) from = 20n to = 200n
        let swing = peak - baseline
        echo "baseline_bw$setting$sep$q = $&baseline"
        echo "swing_bw$setting$sep$q = $&swing"
        if $q = 15000
            let limit = baseline + $level
            set threshold = "$&limit"
            meas tran rising when v(out) = $threshold rise = 1
            meas tran falling when v(out) = $threshold fall = 1
            let width = falling - rising
            echo "tot_bw$setting$sep$q = $&width"
        end
    end
end
.endc
