* -----------------------------------------------------------------------------
* bias.spice      constant-gm reference and four outputs, sizes from sizes.toml
* -----------------------------------------------------------------------------

.subckt bias ibias1 ibias2 ibias3 ibias4 pd vdd vss

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* The PMOS pair runs in weak inversion with its wells on vdd, so the
* resistor carries ln(K) thermal voltages and the current follows T/R. The
* NMOS mirror holds both branches equal.
XM1    vgp    vgp    vdd    vdd  sg13_lv_pmos {pair.diode}
XM2    vgn    vgp    pr     vdd  sg13_lv_pmos {pair.wide}
XR     vdd    pr     vss    gallery_resistor_string_bias
XM3    vgp    vgn    vss    vss  sg13_lv_nmos {mirror.core}
XM4    vgn    vgn    vss    vss  sg13_lv_nmos {mirror.diode}

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* The outputs copy a PMOS diode in strong inversion rather than the pair,
* whose low source-drain voltage would set their error.
XM5    vgo    vgn    vss    vss  sg13_lv_nmos {mirror.copy}
XM6    vgo    vgo    vdd    vdd  sg13_lv_pmos {out.diode}
XMO1   ibias1 vgo    vdd    vdd  sg13_lv_pmos {out.out}
XMO2   ibias2 vgo    vdd    vdd  sg13_lv_pmos {out.out}
XMO3   ibias3 vgo    vdd    vdd  sg13_lv_pmos {out.out}
XMO4   ibias4 vgo    vdd    vdd  sg13_lv_pmos {out.out}

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* With no current in the core, sx rises through the pull-up and the kick
* device pulls the pair's gates down. The pull-up's gate is on vgn, so it is
* fully on in the zero-current state and weakens as the core comes up; a
* copy of the mirror then holds sx near vss, and only the pull-up's reduced
* current stays.
XMSA   sx     vgn    vdd    vdd  sg13_lv_pmos {pullup}
XMSB   sx     vgn    vss    vss  sg13_lv_nmos {mirror.sense}
XMSC   vgp    sx     vss    vss  sg13_lv_nmos {kick}

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
* pd high holds the core in its zero-current state and the start-up off;
* the integrators tie it to vss, and the supply bench pulses it to start the
* reference again with VDD settled. The PMOS gates are pulled to vdd as well,
* because the pair's gate capacitance would hold them for microseconds.
XMIP   pdn    pd     vdd    vdd  sg13_lv_pmos {inverter_p}
XMIN   pdn    pd     vss    vss  sg13_lv_nmos {inverter_n}
XMPN   vgn    pd     vss    vss  sg13_lv_nmos {powerdown}
XMPS   sx     pd     vss    vss  sg13_lv_nmos {powerdown}
XMPG   vgp    pdn    vdd    vdd  sg13_lv_pmos {powerup}
XMPO   vgo    pdn    vdd    vdd  sg13_lv_pmos {powerup}

* -----------------------------------------------------------------------------
* Dummies
* -----------------------------------------------------------------------------
* One line per dummy finger that the layout draws, with its gate on the
* supply that holds it off. A single dummy parts two runs that share no
* net. A device with an odd finger count ends its run on its own drain, so
* the dummy there follows the parity of the count.

* pair, the outer rows and the diode's row between them
XDP1   pr     vdd    vdd    vdd  sg13_lv_pmos {pair.finger}
XDP2   pr     vdd    vdd    vdd  sg13_lv_pmos {pair.finger}
XDP3   pr     vdd    vdd    vdd  sg13_lv_pmos {pair.finger}
XDP4   pr     vdd    vdd    vdd  sg13_lv_pmos {pair.finger}
XDP5   pr     vdd    vdd    vdd  sg13_lv_pmos {pair.finger}
XDP6   pr     vdd    {pair.diode?vgp:vdd}  vdd  sg13_lv_pmos {pair.finger}
XDP7   pr     vdd    vdd    vdd  sg13_lv_pmos {pair.finger}
XDP8   pr     vdd    vdd    vdd  sg13_lv_pmos {pair.finger}

* NMOS mirror row, the core and diode between the sense and copy sides
XDM1   {mirror.sense?sx:vss}  vss  vss  vss  sg13_lv_nmos {mirror.finger}
XDM2   {mirror.core?vgp:vss}  vss  vss  vss  sg13_lv_nmos {mirror.finger}
XDM3   {mirror.diode?vgn:vss}  vss  vss  vss  sg13_lv_nmos {mirror.finger}
XDM4   {mirror.copy?vgo:vss}  vss  vss  vss  sg13_lv_nmos {mirror.finger}

* power-down, kick and inverter NMOS rows
XDN1   {powerdown?vgn:vss}  vss  vss  vss  sg13_lv_nmos {powerdown.finger}
XDN2   {powerdown?sx:vss}  vss  vss  vss  sg13_lv_nmos {powerdown.finger}
XDN3   {kick?vgp:vss}  vss  vss  vss  sg13_lv_nmos {kick.finger}
XDN4   vss    vss    vss    vss  sg13_lv_nmos {kick.finger}
XDN5   {inverter_n?pdn:vss}  vss  vss  vss  sg13_lv_nmos {inverter_n.finger}
XDN6   vss    vss    vss    vss  sg13_lv_nmos {inverter_n.finger}

* output mirror, ending on vdd
XDO1   vdd    vdd    vdd    vdd  sg13_lv_pmos {out.finger}
XDO2   vdd    vdd    vdd    vdd  sg13_lv_pmos {out.finger}

* pull-up, inverter and power-up PMOS rows
XDC1   {pullup?sx:vdd}  vdd  vdd  vdd  sg13_lv_pmos {pullup.finger}
XDC2   vdd    vdd    vdd    vdd  sg13_lv_pmos {pullup.finger}
XDC3   {inverter_p?pdn:vdd}  vdd  vdd  vdd  sg13_lv_pmos {inverter_p.finger}
XDC4   vdd    vdd    vdd    vdd  sg13_lv_pmos {inverter_p.finger}
XDC5   {powerup?vgp:vdd}  vdd  vdd  vdd  sg13_lv_pmos {powerup.finger}
XDC6   {powerup?vgo:vdd}  vdd  vdd  vdd  sg13_lv_pmos {powerup.finger}

.ends bias
