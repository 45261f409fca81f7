* trim: in-band RC at code 3, the calibrated code, and that code after a 20 K move
* -----------------------------------------------------------------------------
* trim.sp      in-band RC before and after calibration
* -----------------------------------------------------------------------------

.include $ROOT/benches/integrator_ac.inc

.control
* Sourced scripts see the project through this variable alone; setcs keeps
* the case of the path, which set would lower.
setcs project_root = $ROOT
source $ROOT/build/trim/table.ctl
source $ROOT/benches/calibrate.ctl
source $ROOT/benches/coefficients.ctl

* An option set inside a sourced script does not reach the circuit, so the
* temperature move is made here.
echo "moved_temp_c = $moved_temp"
reset
option temp = $moved_temp
source $ROOT/benches/inband.ctl
let rc_error_pct = (rc / rc_target - 1) * 100
echo "rc_error_pct = $&rc_error_pct"
.endc
.end
