* trim: RC at code 3, the calibrated code, and that code after a 20 K move

.param code = 3
.include $ROOT/benches/integrator_drive.inc

Vb1    b1     0      {vdd * (code - 2 * floor(code / 2))}
Vb2    b2     0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb3    b3     0      {vdd * floor(code / 4)}

.control
* Sourced scripts see the project through this variable alone; setcs keeps
* the case of the path, which set would lower.
setcs project_root = $ROOT
source $ROOT/build/trim/table.ctl
source $ROOT/benches/calibrate.ctl

* An option set inside a sourced script does not reach the circuit, so the
* temperature move is made here.
echo "moved_temp_c = $moved_temp"
reset
option temp = $moved_temp
tran 0.1n $&tran_stop
source $ROOT/benches/rc.ctl
let rc_error_pct = (rc / rc_target - 1) * 100
echo "rc_error_pct = $&rc_error_pct"
.endc
.end
