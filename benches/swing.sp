* swing: OTA differential output range at half the peak gain
* -----------------------------------------------------------------------------
* swing.sp      OTA differential output swing at half peak gain
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

.include $ROOT/benches/bias.inc

* -----------------------------------------------------------------------------
* OTA, open loop, differential input sweep
* -----------------------------------------------------------------------------
Vid    vid    0      0
Einp   inp    vcm    vid    0    0.5
Einn   inn    vcm    vid    0    -0.5
Xdut   inp inn outp outn outp outn vcm ibias vdd vss ota
Clp    outp   0      100f
Cln    outn   0      100f

.control
dc Vid -8m 8m 0.02m
let vod  = v(outp) - v(outn)
let gain = deriv(vod)
let peak = maximum(gain)
let half = peak / 2
meas dc vod_low  find vod when gain=half rise=last to=0
meas dc vod_high find vod when gain=half fall=1 from=0
let swing_v = min(-vod_low, vod_high) / 2
echo "swing_v = $&swing_v"
.endc
.end
