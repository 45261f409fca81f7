*ng_script
* -----------------------------------------------------------------------------
* margin.ctl      unity-gain frequency and phase margin of the vector loop
* -----------------------------------------------------------------------------
* The crossing is the last one downwards, as an integrator's loop rises
* through unity at low frequency. A loop whose phase at its peak is beyond
* 90 deg is positive there and has no margin.
.control
let mag = db(loop)
let ph  = 180 / pi * cph(loop)
meas ac loop_peak  max_at mag
meas ac loop_ph_pk find ph at=$&loop_peak
meas ac loop_pk_db max mag
meas ac loop_ugf   when mag=0 fall=last
meas ac loop_ph    find ph when mag=0 fall=last
let pm_deg = 180 + loop_ph
if abs(loop_ph_pk) > 90
  let pm_deg = pm_deg - 360
end
let ugf_mhz = loop_ugf / 1e6
echo "{$kind}_peak_db = $&loop_pk_db"
echo "{$kind}_ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
