*ng_script
* -----------------------------------------------------------------------------
* range.ctl      worst trim-table error over the RC spread
* -----------------------------------------------------------------------------
* A part whose RC is spread by f reads the ratio f at code 3, and the code
* that the table gives it then leaves f RC(k) / RC(3) of the target. The
* error of largest size is kept with its sign.
.control
let spread = 0.8
let range_error_pct = 0
while spread < 1.2 + 1e-9
  let ratio = spread
  source $project_root/benches/lookup.ctl
  let error_pct = (spread * ladder[code_found] / ladder[3] - 1) * 100
  if abs(error_pct) > abs(range_error_pct)
    let range_error_pct = error_pct
  end
  let spread = spread + 0.001
end
echo "range_error_pct = $&range_error_pct"
.endc
