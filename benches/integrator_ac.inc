* -----------------------------------------------------------------------------
* integrator_ac.inc      integrator, loads and DC servo of the RC benches
* -----------------------------------------------------------------------------
* rst is low and the trim code comes from the parameter code. The AC source
* drives the differential input; the servo adds its own correction there,
* so that the loaded gain does not put the OTA offset on the outputs.
.param vcm_level = 0.6
.param code      = 3
.param rc_target = 5n
.param servo_gm  = 1u
.param servo_c   = 40n
.csparam rc_target = {rc_target}

Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

.include $ROOT/benches/bias.inc

Vrst   rst    0      0
Vb1    b1     0      {vdd * (code - 2 * floor(code / 2))}
Vb2    b2     0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb3    b3     0      {vdd * floor(code / 4)}

* The servo integrates outp - outn into the input. Its loop gain is the
* integrator's DC gain of about 20 times servo_gm / (2 pi f servo_c), which
* crosses unity near 80 Hz. RC and the gains are taken at the pins,
* so the servo's share of the input drops out of it.
Gservo 0      servo  outp   outn   {servo_gm}
Cservo servo  0      {servo_c}
Rservo servo  0      1e9
Vac    drive  0      dc 0 ac 1
Binp   inp    0      V = v(vcm) + (v(drive) + v(servo)) / 2
Binn   inn    0      V = v(vcm) - (v(drive) + v(servo)) / 2

.nodeset v(outp)={vcm_level} v(outn)={vcm_level} v(servo)=0

* junction temperature, read by the calibration
Btemp  tj     0      V = temper
Rtemp  tj     0      1k

* The next integrator's input resistors load each output into vcm.
Xdut   inp inn outp outn vcm ibias b1 b2 b3 rst vdd vss  integrator
XLP    outp   vcm    vss    gallery_resistor_string_input
XLN    outn   vcm    vss    gallery_resistor_string_input
