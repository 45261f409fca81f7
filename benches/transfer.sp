* transfer: integrator DC transfer in both polarities, rst low
* -----------------------------------------------------------------------------
* transfer.sp      integrator DC transfer in both polarities
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies, bias and code 3
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

.include $ROOT/benches/bias.inc

Vb1    b1     0      {vdd}
Vb2    b2     0      {vdd}
Vb3    b3     0      0
Vrst   rst    0      0

* -----------------------------------------------------------------------------
* Integrator, open at DC, differential input sweep
* -----------------------------------------------------------------------------
* With rst low the arrays carry no DC current, so the input resistors put
* the input straight on the OTA and the outputs follow its loaded gain.
Vid    vid    0      0
Binp   inp    0      V = v(vcm) + v(vid) / 2
Binn   inn    0      V = v(vcm) - v(vid) / 2
Xdut   inp inn outp outn vcm ibias b1 b2 b3 rst vdd vss  integrator

* The next integrator's input resistors load each output into vcm.
XLP    outp   vcm    vss    gallery_resistor_string_input
XLN    outn   vcm    vss    gallery_resistor_string_input

.control
dc Vid -0.1 0.1 0.05m
let vod  = v(outp) - v(outn)
let gain = -deriv(vod)
let peak = maximum(gain)
let half = peak / 2

* The integrator inverts, so a negative input drives the positive output.
meas dc reach_high find vod when gain=half rise=last to=0
meas dc reach_low  find vod when gain=half fall=1 from=0
let reach_positive_v = reach_high
let reach_negative_v = -reach_low
let peak_gain = peak
echo "peak_gain = $&peak_gain"
echo "reach_positive_v = $&reach_positive_v"
echo "reach_negative_v = $&reach_negative_v"
echo "reach_v = $&reach_positive_v"
echo "reach_v = $&reach_negative_v"
.endc
.end
