*ng_script
* -----------------------------------------------------------------------------
* calibrate.ctl      trim calibration from one measurement at code 3
* -----------------------------------------------------------------------------
* The code is held until the junction temperature has moved by more than
* recal_k since it was chosen. moved_temp is the largest such move inside
* the range, at which the bench checks the code again. Each analysis opens
* a plot of its own, so what one plot finds is carried on in variables.
.control
let recal_k = 20

* junction temperature and the largest move that keeps the code
op
let cal_temp = v(tj)
let moved = cal_temp + recal_k
if moved > 85
  let moved = cal_temp - recal_k
end
set calibration_temp = $&cal_temp
set moved_temp = $&moved

* measure at code 3 and look up
source $project_root/benches/inband.ctl
let ratio = rc / rc_target
let rc_code3_ns = rc * 1e9
let ota_tau_code3_ns = tau * 1e9
echo "rc_code3_ns = $&rc_code3_ns"
echo "ota_tau_code3_ns = $&ota_tau_code3_ns"
echo "ratio = $&ratio"
source $project_root/benches/lookup.ctl
let code = code_found
echo "code = $&code"
echo "calibration_temp_c = $calibration_temp"

* measure again at the code found
alterparam code = $&code
reset
source $project_root/benches/inband.ctl
let rc_error_pct = (rc / rc_target - 1) * 100
let rc_ns = rc * 1e9
echo "rc_trimmed_ns = $&rc_ns"
echo "rc_error_pct = $&rc_error_pct"
.endc
