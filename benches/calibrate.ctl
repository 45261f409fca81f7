*ng_script
* -----------------------------------------------------------------------------
* calibrate.ctl      trim routine: measure at code 3, look up, measure again
* -----------------------------------------------------------------------------
* The code is held until the junction temperature has moved by more than
* recal_k since it was chosen. moved_temp is the largest such move inside
* the range, at which the bench checks the code again.
.control
let recal_k   = 20
let t_stop    = 2 * t_phase
let tran_stop = t_stop
let phase_start = 0

* measure at code 3
tran 0.1n $&tran_stop
source $project_root/benches/rc.ctl
let ratio = rc / rc_target
meas tran cal_temp find v(tj) at=1n
set calibration_temp = $&cal_temp

* the largest move that keeps the code, inside the range
let moved = cal_temp + recal_k
if moved > 85
  let moved = cal_temp - recal_k
end
set moved_temp = $&moved
let rc_code3_ns = rc * 1e9
echo "rc_code3_ns = $&rc_code3_ns"
echo "ratio = $&ratio"

* look up and measure again
source $project_root/benches/lookup.ctl
let code = code_found
echo "code = $&code"
echo "calibration_temp_c = $calibration_temp"
alterparam code = $&code
reset
tran 0.1n $&tran_stop
source $project_root/benches/rc.ctl
let rc_error_pct = (rc / rc_target - 1) * 100
echo "rc_error_pct = $&rc_error_pct"
.endc
