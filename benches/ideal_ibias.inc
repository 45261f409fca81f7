* -----------------------------------------------------------------------------
* ideal_ibias.inc      ideal OTA bias current, shared by the benches
* -----------------------------------------------------------------------------
* The ideal ibias stands in for the constant-gm bias block, whose current
* follows T/R. R is read from a kit rppd, so the resistor corner and the
* temperature move ibias as the real block will; 2 uA at typical, 27 C. The
* source draws from its own supply vbs, so the current of Vdd is the OTA's.
.param r_typical = 2.6195e3
Vbs    vbs    0      {vdd}
Iref   0      rref   10u
XRref  rref   0      vss    rppd w=2u l=20u
Bbias  vbs    ibias  I = 2u * ((temper + 273.15) / 300.15) * r_typical * 10u / max(v(rref), 1m)
.nodeset v(ibias)=0.3
