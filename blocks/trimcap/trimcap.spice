* -----------------------------------------------------------------------------
* trimcap.spice      one side's trim capacitor array, sizes from sizes.toml
* -----------------------------------------------------------------------------

.subckt trimcap in out b1 b2 b3 vdd vss

* -----------------------------------------------------------------------------
* Unit capacitors, top plate on the summing node
* -----------------------------------------------------------------------------
XC0    in     out    cap_cmim {unit.fixed}
XC1    in     p1     cap_cmim {unit.b1}
XC2    in     p2     cap_cmim {unit.b2}
XC4    in     p4     cap_cmim {unit.b3}

* -----------------------------------------------------------------------------
* Bit inverters
* -----------------------------------------------------------------------------
XMI1P  b1n    b1     vdd    vdd  sg13_lv_pmos {inverter_p}
XMI1N  b1n    b1     vss    vss  sg13_lv_nmos {inverter_n}
XMI2P  b2n    b2     vdd    vdd  sg13_lv_pmos {inverter_p}
XMI2N  b2n    b2     vss    vss  sg13_lv_nmos {inverter_n}
XMI3P  b3n    b3     vdd    vdd  sg13_lv_pmos {inverter_p}
XMI3N  b3n    b3     vss    vss  sg13_lv_nmos {inverter_n}

* -----------------------------------------------------------------------------
* Unit switches
* -----------------------------------------------------------------------------
* The gate PMOS sits in an n-well of its own on out, so its threshold has no
* body effect at 0.6 V and its junctions stay off when the plate is pulled
* to vss.
XMS1N  out    b1     p1     vss  sg13_lv_nmos {switch_n}
XMS1P  out    b1n    p1     out  sg13_lv_pmos {switch_p}
XMD1   p1     b1n    vss    vss  sg13_lv_nmos {pulldown}
XMS2N  out    b2     p2     vss  sg13_lv_nmos {switch_n}
XMS2P  out    b2n    p2     out  sg13_lv_pmos {switch_p}
XMD2   p2     b2n    vss    vss  sg13_lv_nmos {pulldown}
XMS4N  out    b3     p4     vss  sg13_lv_nmos {switch_n}
XMS4P  out    b3n    p4     out  sg13_lv_pmos {switch_p}
XMD4   p4     b3n    vss    vss  sg13_lv_nmos {pulldown}

* -----------------------------------------------------------------------------
* Dummies
* -----------------------------------------------------------------------------
* One line per dummy finger that the layout draws, with its gate on the
* supply that holds it off. The switch PMOS row keeps a dummy between
* neighbouring plate nodes, so that no dummy has both ends on out.

* switch NMOS row, ending on out
XDN1   out    vss    vss    vss  sg13_lv_nmos {switch_n.finger}
XDN2   out    vss    vss    vss  sg13_lv_nmos {switch_n.finger}

* pull-down row, one island for each unit
XDD1   {pulldown?p1:vss}  vss  vss  vss  sg13_lv_nmos {pulldown.finger}
XDD2   vss    vss    vss    vss  sg13_lv_nmos {pulldown.finger}
XDD3   {pulldown?p2:vss}  vss  vss  vss  sg13_lv_nmos {pulldown.finger}
XDD4   vss    vss    vss    vss  sg13_lv_nmos {pulldown.finger}
XDD5   {pulldown?p4:vss}  vss  vss  vss  sg13_lv_nmos {pulldown.finger}
XDD6   vss    vss    vss    vss  sg13_lv_nmos {pulldown.finger}

* inverter NMOS row
XDI1   {inverter_n?b1n:vss}  vss  vss  vss  sg13_lv_nmos {inverter_n.finger}
XDI2   vss    vss    vss    vss  sg13_lv_nmos {inverter_n.finger}
XDI3   {inverter_n?b2n:vss}  vss  vss  vss  sg13_lv_nmos {inverter_n.finger}
XDI4   vss    vss    vss    vss  sg13_lv_nmos {inverter_n.finger}
XDI5   {inverter_n?b3n:vss}  vss  vss  vss  sg13_lv_nmos {inverter_n.finger}
XDI6   vss    vss    vss    vss  sg13_lv_nmos {inverter_n.finger}

* switch PMOS row, in the well on out, gates on vdd
XDS1   p1     vdd    out    out  sg13_lv_pmos {switch_p.finger}
XDS2   p1     vdd    p2     out  sg13_lv_pmos {switch_p.finger}
XDS3   p2     vdd    p4     out  sg13_lv_pmos {switch_p.finger}
XDS4   p4     vdd    out    out  sg13_lv_pmos {switch_p.finger}

* inverter PMOS row
XDP1   {inverter_p?b1n:vdd}  vdd  vdd  vdd  sg13_lv_pmos {inverter_p.finger}
XDP2   vdd    vdd    vdd    vdd  sg13_lv_pmos {inverter_p.finger}
XDP3   {inverter_p?b2n:vdd}  vdd  vdd  vdd  sg13_lv_pmos {inverter_p.finger}
XDP4   vdd    vdd    vdd    vdd  sg13_lv_pmos {inverter_p.finger}
XDP5   {inverter_p?b3n:vdd}  vdd  vdd  vdd  sg13_lv_pmos {inverter_p.finger}
XDP6   vdd    vdd    vdd    vdd  sg13_lv_pmos {inverter_p.finger}

.ends trimcap
