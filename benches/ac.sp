* ac: OTA open-loop differential gain, unity-gain frequency, phase margin, mirror pole, loaded gain
* -----------------------------------------------------------------------------
* ac.sp      OTA gain, unity gain and phase margin
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

.include $ROOT/benches/bias.inc

* -----------------------------------------------------------------------------
* OTA, open loop, 100 fF per output
* -----------------------------------------------------------------------------
Vinp   inp    vcm    dc 0 ac 0.5
Vinn   inn    vcm    dc 0 ac 0.5 180
Xdut   inp inn outp outn outp outn vcm ibias vdd vss ota
Clp    outp   0      100f
Cln    outn   0      100f

* The next integrator's 50 kohm input resistors, into a virtual ground held at
* vcm, are switched in for the loaded gain only.
Rlp    outp   vcm    1e15
Rln    outn   vcm    1e15

.control
op
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"
ac dec 50 1k 100G
let ad  = v(outp) - v(outn)
let mag = db(ad)
let ph  = 180 / pi * cph(ad)
meas ac gain_db find mag at=1k
meas ac ph_dc   find ph at=1k
meas ac ugf     when mag=0 cross=1
meas ac ph_ugf  find ph when mag=0 cross=1
let ugf_mhz = ugf / 1e6

* An output that falls with the input starts at 180 deg and has no margin.
let pm_deg  = 180 + ph_ugf
if abs(ph_dc) > 90
  let pm_deg = pm_deg - 360
end
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* mirror pole, 3 dB down on the differential diode node
let mirror = db(v(xdut.d1a) - v(xdut.d1b))
meas ac mirror_db find mirror at=1k
let mirror_edge = mirror_db - 3
set mirror_edge = $&mirror_edge
meas ac mirror_pole when mirror=$mirror_edge fall=1
let mirror_pole_mhz = mirror_pole / 1e6
let pole_ratio = mirror_pole_mhz / ugf_mhz
echo "mirror_pole_mhz = $&mirror_pole_mhz"
echo "pole_ratio = $&pole_ratio"

* gain into the input resistors
alter Rlp 50k
alter Rln 50k
ac dec 20 1k 10Meg
let loaded = db(v(outp) - v(outn))
meas ac loaded_gain_db find loaded at=1k
echo "loaded_gain_db = $&loaded_gain_db"
.endc
.end
