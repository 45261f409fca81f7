* -----------------------------------------------------------------------------
* integrator.spice      first RC integrator, sizes from sizes.toml
* -----------------------------------------------------------------------------

.subckt integrator inp inn outp outn vcm ibias b1 b2 b3 rst vdd vss

* -----------------------------------------------------------------------------
* Input resistors, trim arrays and the OTA
* -----------------------------------------------------------------------------
* Each summing node feeds the OTA input that drives the opposite output, so
* the array between them closes the loop.
XRA    inp    sa     vss    gallery_resistor_string_input
XRB    inn    sb     vss    gallery_resistor_string_input
XCA    sa     outp   b1 b2 b3 vdd vss  trimcap
XCB    sb     outn   b1 b2 b3 vdd vss  trimcap
XOTA   sb sa outp outn outp outn vcm ibias vdd vss  ota

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* The gate PMOS wells sit on vdd, because the outputs swing apart by more
* than a junction drop and a well on either node would clamp the other.
XMIP   rstn   rst    vdd    vdd  sg13_lv_pmos {inverter_p}
XMIN   rstn   rst    vss    vss  sg13_lv_nmos {inverter_n}
XMRON  outp   rst    outn   vss  sg13_lv_nmos {reset_n}
XMROP  outp   rstn   outn   vdd  sg13_lv_pmos {reset_p}
XMRSN  sa     rst    sb     vss  sg13_lv_nmos {reset_n}
XMRSP  sa     rstn   sb     vdd  sg13_lv_pmos {reset_p}

* -----------------------------------------------------------------------------
* Dummies
* -----------------------------------------------------------------------------
* One line per dummy finger that the layout draws, each between the end of
* its island and the supply, with its gate on that supply.

* summing-node switch, NMOS row ending on sa and PMOS row on sb
XDSN1  sa     vss    vss    vss  sg13_lv_nmos {reset_n.finger}
XDSN2  sa     vss    vss    vss  sg13_lv_nmos {reset_n.finger}
XDSP1  sb     vdd    vdd    vdd  sg13_lv_pmos {reset_p.finger}
XDSP2  sb     vdd    vdd    vdd  sg13_lv_pmos {reset_p.finger}

* output switch, NMOS row ending on outp and PMOS row on outn
XDON1  outp   vss    vss    vss  sg13_lv_nmos {reset_n.finger}
XDON2  outp   vss    vss    vss  sg13_lv_nmos {reset_n.finger}
XDOP1  outn   vdd    vdd    vdd  sg13_lv_pmos {reset_p.finger}
XDOP2  outn   vdd    vdd    vdd  sg13_lv_pmos {reset_p.finger}

* inverter rows
XDIN1  {inverter_n?rstn:vss}  vss  vss  vss  sg13_lv_nmos {inverter_n.finger}
XDIN2  vss    vss    vss    vss  sg13_lv_nmos {inverter_n.finger}
XDIP1  {inverter_p?rstn:vdd}  vdd  vdd  vdd  sg13_lv_pmos {inverter_p.finger}
XDIP2  vdd    vdd    vdd    vdd  sg13_lv_pmos {inverter_p.finger}

.ends integrator
