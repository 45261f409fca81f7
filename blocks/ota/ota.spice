* -----------------------------------------------------------------------------
* ota.spice      symmetrical OTA topology, sizes from sizes.toml
* -----------------------------------------------------------------------------
* Each {group} or {group.branch} is replaced by w, l and ng from sizes.toml.

.subckt ota inp inn outp outn sense_p sense_n vcm ibias vdd vss

* -----------------------------------------------------------------------------
* Bias bank from ibias
* -----------------------------------------------------------------------------
XMB0   ibias  ibias  vss    vss  sg13_lv_nmos {bias.diode}
XMT    tail   ibias  vss    vss  sg13_lv_nmos {bias.tail}
XMBP   vbpc   ibias  vss    vss  sg13_lv_nmos {bias.cascode}

* -----------------------------------------------------------------------------
* Input pair and diode loads
* -----------------------------------------------------------------------------
XM1A   d1a    inp    tail   vss  sg13_lv_nmos {input_pair}
XM1B   d1b    inn    tail   vss  sg13_lv_nmos {input_pair}
XM2A   d1a    d1a    vdd    vdd  sg13_lv_pmos {mirror.diode}
XM2B   d1b    d1b    vdd    vdd  sg13_lv_pmos {mirror.diode}

* -----------------------------------------------------------------------------
* Output branches
* -----------------------------------------------------------------------------
XM3A   pp     d1a    vdd    vdd  sg13_lv_pmos {mirror.out}
XM8A   outp   vbpc   pp     vdd  sg13_lv_pmos {pcascode}
XM9A   outp   vbnc   np     vss  sg13_lv_nmos {ncascode}
XM7FA  np     ibias  vss    vss  sg13_lv_nmos {sink.fixed}
XM7CA  np     cmfb   vss    vss  sg13_lv_nmos {sink.steered}

XM3B   pn     d1b    vdd    vdd  sg13_lv_pmos {mirror.out}
XM8B   outn   vbpc   pn     vdd  sg13_lv_pmos {pcascode}
XM9B   outn   vbnc   nn     vss  sg13_lv_nmos {ncascode}
XM7FB  nn     ibias  vss    vss  sg13_lv_nmos {sink.fixed}
XM7CB  nn     cmfb   vss    vss  sg13_lv_nmos {sink.steered}

* -----------------------------------------------------------------------------
* Cascode bias replicas
* -----------------------------------------------------------------------------
XMPB1  ypb    vbpc   vdd    vdd  sg13_lv_pmos {pbias_bottom}
XMPB2  vbpc   vbpc   ypb    vdd  sg13_lv_pmos {pbias_top}
XMPR1  ypr    vbpc   vdd    vdd  sg13_lv_pmos {pbias_bottom}
XMPR2  vbnc   vbpc   ypr    vdd  sg13_lv_pmos {pbias_top}
XMNB2  vbnc   vbnc   ynb    vss  sg13_lv_nmos {nbias_top}
XMNB1  ynb    vbnc   vss    vss  sg13_lv_nmos {nbias_bottom}

* -----------------------------------------------------------------------------
* Common-mode feedback
* -----------------------------------------------------------------------------
XMCTA  cta    ibias  vss    vss  sg13_lv_nmos {bias.cmfb}
XMCA1  cs     sense_p cta   vss  sg13_lv_nmos {cmfb_pair}
XMCA2  cv     vcm    cta    vss  sg13_lv_nmos {cmfb_pair}
XMCTB  ctb    ibias  vss    vss  sg13_lv_nmos {bias.cmfb}
XMCB1  cs     sense_n ctb   vss  sg13_lv_nmos {cmfb_pair}
XMCB2  cv     vcm    ctb    vss  sg13_lv_nmos {cmfb_pair}
XMPCS  cs     cs     vdd    vdd  sg13_lv_pmos {cmfb_load.diode}
XMPCV  cv     cv     vdd    vdd  sg13_lv_pmos {cmfb_load.diode}
XMPCM  cmfb   cs     vdd    vdd  sg13_lv_pmos {cmfb_load.out}
XMN5   cmfb   cmfb   vss    vss  sg13_lv_nmos {sink.control}

.ends ota
