*ng_script
* -----------------------------------------------------------------------------
* inband.ctl      in-band RC of the integrator at 10 MHz
* -----------------------------------------------------------------------------
* H runs from inp - inn to outp - outn at the integrator's pins. The OTA's
* gain in place, from sa - sb to the outputs, gives its output time
* constant tau as the imaginary part of its inverse over 2 pi f.
.control
ac lin 1 10meg 10meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let rc = 1 / (2 * pi * 10e6 * mag(h))
let ota = -(v(outp) - v(outn)) / (v(xdut.sa) - v(xdut.sb))
let tau = imag(1 / ota) / (2 * pi * 10e6)
.endc
