* ac_loaded: OTA open-loop differential gain into the next integrator's input resistors

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
.param rload = 50k
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

* The ideal ibias stands in for the constant-gm bias block, whose current
* follows T/R. R is read from a kit rppd in this bench, so the resistor corner
* and temperature move ibias as the real block will. 2 uA at typical, 27 C.
Iref   0      rref   10u
XRref  rref   0      vss    rppd w=2u l=20u
.param r_typical = 2.6195e3
Bbias  vdd    ibias  I = 2u * ((temper + 273.15) / 300.15) * r_typical * 10u / max(v(rref), 1m)
.nodeset v(ibias)=0.3

* -----------------------------------------------------------------------------
* OTA, open loop, 100 fF and one input resistor per output
* -----------------------------------------------------------------------------
Vinp   inp    vcm    dc 0 ac 0.5
Vinn   inn    vcm    dc 0 ac 0.5 180
Xdut   inp inn outp outn outp outn vcm ibias vdd vss ota
Clp    outp   0      100f
Cln    outn   0      100f
* Each output drives the next integrator's input resistor into a virtual
* ground held at vcm.
Rlp    outp   vcm    {rload}
Rln    outn   vcm    {rload}

.control
op
ac dec 20 1k 10Meg
let mag = db(v(outp) - v(outn))
meas ac gain_db find mag at=1k
echo "gain_db = $&gain_db"
.endc
.end
