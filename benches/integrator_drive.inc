* -----------------------------------------------------------------------------
* integrator_drive.inc      integrator, loads and ramp phases of the RC benches
* -----------------------------------------------------------------------------
* Each phase of t_phase starts with rst high for t_reset; the differential
* input is +vd in even phases and -vd in odd ones. The slope window opens
* t_open after the release and lasts t_window.
.param vcm_level = 0.6
.param vd        = 0.05
.param rc_target = 5n
.param t_phase   = 25n
.param t_reset   = 6n
.param t_open    = 2n
.param t_window  = 8n
.param t_edge    = 50p
.csparam vd        = {vd}
.csparam rc_target = {rc_target}
.csparam t_phase   = {t_phase}
.csparam t_reset   = {t_reset}
.csparam t_open    = {t_open}
.csparam t_window  = {t_window}

Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

.include $ROOT/benches/ideal_ibias.inc

Vrst   rst    0      pulse(0 {vdd} 0 {t_edge} {t_edge} {t_reset - t_edge} {t_phase})
Vsign  sign   0      pulse(1 -1 {t_phase} {t_edge} {t_edge} {t_phase - t_edge} {2 * t_phase})
Binp   inp    0      V = v(vcm) + vd / 2 * v(sign)
Binn   inn    0      V = v(vcm) - vd / 2 * v(sign)

* junction temperature, read by the calibration
Btemp  tj     0      V = temper
Rtemp  tj     0      1k

* The next integrator's input resistors load each output into vcm.
Xdut   inp inn outp outn vcm ibias b1 b2 b3 rst vdd vss  integrator
XLP    outp   vcm    vss    gallery_resistor_string_input
XLN    outn   vcm    vss    gallery_resistor_string_input
