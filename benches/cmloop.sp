* cmloop: OTA common-mode feedback loop gain and phase margin
* -----------------------------------------------------------------------------
* cmloop.sp      OTA common-mode loop gain and phase margin
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
.param cload = 100f
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

.include $ROOT/benches/bias.inc

* -----------------------------------------------------------------------------
* OTA with the common-mode loop broken at the sense ports, cload per output
* -----------------------------------------------------------------------------
* The inductors close the loop at DC only, and the capacitors inject the test
* signal into both sense ports alike, so the loop gain is the output common
* mode over the sensed one, with its sign turned.
Xdut   vcm vcm outp outn sense_p sense_n vcm ibias vdd vss ota
Clp    outp   0      {cload}
Cln    outn   0      {cload}
Lbp    outp   sense_p 1T
Lbn    outn   sense_n 1T
Vinj   inj    0      dc 0 ac 1
Cip    inj    sense_p 1T
Cin    inj    sense_n 1T

.control
op
ac dec 50 10k 10G
let loop = -(v(outp) + v(outn)) / 2 / v(sense_p)
let mag  = db(loop)
let ph   = 180 / pi * cph(loop)
meas ac cm_gain_db find mag at=10k
meas ac cm_ph_dc   find ph at=10k
meas ac cm_ugf     when mag=0 cross=1
meas ac cm_ph      find ph when mag=0 cross=1
let cm_ugf_mhz = cm_ugf / 1e6

* A loop that is positive at DC starts at 180 deg and has no margin.
let cm_pm_deg  = 180 + cm_ph
if abs(cm_ph_dc) > 90
  let cm_pm_deg = cm_pm_deg - 360
end
echo "cm_gain_db = $&cm_gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
