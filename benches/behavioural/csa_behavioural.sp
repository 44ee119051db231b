* csa_behavioural.sp    Behavioural CSA proof of charge gain and ToT
* ----------------------------------------------------------------------------
* Design aid only. The amplifier is a clipped transconductor with the
* worst-corner open-loop gain, and its parts are ideal on purpose. Cf and MF
* are the kit's devices. The runner prepends the models and the corner.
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

* detector charge
iin     in    0      pulse(0 {charge*1.602e-19/tpulse} 10n 10p 10p {tpulse} 10)

* ----------------------------------------------------------------------------
* Charge sweep
* ----------------------------------------------------------------------------

.control
set charges = ( 2000 1200 3000 5000 8000 11000 15000 )
set sep = "_"
foreach setting 0 1
    alterparam bwlim = $setting
    reset
    op
    let level = v(out)
    set baseline = "$&level"
    echo "baseline_bw$setting = $baseline"
    foreach q $charges
        alterparam charge = $q
        reset
        tran 0.2n 2u 0 0.5n
        meas tran peak max v(out)
        let swing = peak - $baseline
        echo "swing_bw$setting$sep$q = $&swing"
        if $q = 2000
            let gain = swing / 2
            let limit = $baseline + 0.8 * gain
            set threshold = "$&limit"
        end
        meas tran rising when v(out) = $threshold rise = 1
        meas tran falling when v(out) = $threshold fall = 1
        let width = falling - rising
        echo "tot_bw$setting$sep$q = $&width"
        echo "rise_bw$setting$sep$q = $&rising"
    end
end
.endc
