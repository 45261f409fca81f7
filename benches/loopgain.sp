* loopgain: differential and common-mode loop of the integrator as built
* -----------------------------------------------------------------------------
* loopgain.sp      differential and common-mode loops of the integrator
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies, bias and trim code
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
.param code = 3
.param diff_on = 1
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

.include $ROOT/benches/bias.inc

Vb1    b1     0      {vdd * (code - 2 * floor(code / 2))}
Vb2    b2     0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb3    b3     0      {vdd * floor(code / 4)}

* -----------------------------------------------------------------------------
* Integrator from its cells, inputs held at vcm
* -----------------------------------------------------------------------------
* The next integrator's input resistors load each output into vcm. The test
* sources sit in series with the OTA's gates for the differential loop and
* with its sense ports for the common-mode loop; a gate draws no current, so
* the loop gain is the returned voltage over the forward one, sign turned.
XRA    vcm    sa     vss    gallery_resistor_string_input
XRB    vcm    sb     vss    gallery_resistor_string_input
XCA    sa     outp   b1 b2 b3 vdd vss  trimcap
XCB    sb     outn   b1 b2 b3 vdd vss  trimcap
XOTA   gb ga outp outn sense_p sense_n vcm ibias vdd vss  ota
XLP    outp   vcm    vss    gallery_resistor_string_input
XLN    outn   vcm    vss    gallery_resistor_string_input

Vda    ga     sa     dc 0 ac {diff_on * 0.5}
Vdb    gb     sb     dc 0 ac {-diff_on * 0.5}
Vcp    sense_p outp  dc 0 ac {1 - diff_on}
Vcn    sense_n outn  dc 0 ac {1 - diff_on}

.control
op
ac dec 50 10k 20G
let loop = -(v(sa) - v(sb)) / (v(ga) - v(gb))
set kind = diff
source $ROOT/benches/margin.ctl

alterparam diff_on = 0
reset
ac dec 50 10k 20G
let loop = -(v(outp) + v(outn)) / (v(sense_p) + v(sense_n))
set kind = cm
source $ROOT/benches/margin.ctl
.endc
.end
