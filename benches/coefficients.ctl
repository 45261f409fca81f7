*ng_script
* -----------------------------------------------------------------------------
* coefficients.ctl      integrator loop coefficients at the code in use
* -----------------------------------------------------------------------------
* The DC gain is read at 1 kHz, above the servo and far below the
* integrator's pole near 1.6 MHz. The lag is that of H beyond the 90 deg of
* an ideal inverting integrator. The OTA's gain in place runs from sa - sb
* to the outputs, and at 30 MHz it gives the unity gain of a single pole.
.control
ac lin 1 1k 1k
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let dc_gain_db = 20 * log10(gain)
echo "dc_gain = $&gain"
echo "dc_gain_db = $&dc_gain_db"

source $project_root/benches/inband.ctl
let lag = 90 - ph(h) * 180 / pi
let tau_ns = tau * 1e9
echo "phase_lag_10mhz_deg = $&lag"
echo "ota_tau_ns = $&tau_ns"

ac lin 1 30meg 30meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let lag = 90 - ph(h) * 180 / pi
let ota = -(v(outp) - v(outn)) / (v(xdut.sa) - v(xdut.sb))
let ugf = mag(ota) * 30
echo "phase_lag_30mhz_deg = $&lag"
echo "ota_in_place_ugf_mhz = $&ugf"
.endc
