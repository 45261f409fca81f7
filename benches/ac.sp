* ac: OTA open-loop differential gain, unity-gain frequency and phase margin

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
Vdd    vdd    0      {vdd}
* The ideal bias draws from its own source, so idd_ua is the OTA's alone.
Vbs    vbs    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

* The ideal ibias stands in for the constant-gm bias block, whose current
* follows T/R. R is read from a kit rppd in this bench, so the resistor corner
* and temperature move ibias as the real block will. 2 uA at typical, 27 C.
Iref   0      rref   10u
XRref  rref   0      vss    rppd w=2u l=20u
.param r_typical = 2.6195e3
Bbias  vbs    ibias  I = 2u * ((temper + 273.15) / 300.15) * r_typical * 10u / max(v(rref), 1m)
.nodeset v(ibias)=0.3

* -----------------------------------------------------------------------------
* OTA, open loop, 100 fF per output
* -----------------------------------------------------------------------------
Vinp   inp    vcm    dc 0 ac 0.5
Vinn   inn    vcm    dc 0 ac 0.5 180
Xdut   inp inn outp outn outp outn vcm ibias vdd vss ota
Clp    outp   0      100f
Cln    outn   0      100f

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
.endc
.end
