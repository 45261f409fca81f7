*ng_script
* -----------------------------------------------------------------------------
* rc.ctl      RC from the +vd and -vd ramps of the phase pair at phase_start
* -----------------------------------------------------------------------------
* RC = 2 vd / (s- - s+), as the integrator inverts; the offset, leakage and
* reset charge cancel between the two slopes.
.control
let out_diff = v(outp) - v(outn)
let open_up    = phase_start + t_reset + t_open
let close_up   = open_up + t_window
let open_down  = open_up + t_phase
let close_down = close_up + t_phase
meas tran ramp_a find out_diff at=$&open_up
meas tran ramp_b find out_diff at=$&close_up
meas tran ramp_c find out_diff at=$&open_down
meas tran ramp_d find out_diff at=$&close_down
let slope_up   = (ramp_b - ramp_a) / t_window
let slope_down = (ramp_d - ramp_c) / t_window
let rc = 2 * vd / (slope_down - slope_up)
.endc
