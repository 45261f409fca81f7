* -----------------------------------------------------------------------------
* ota.spice      symmetrical OTA topology, sizes from sizes.toml
* -----------------------------------------------------------------------------
* Each {group} or {group.branch} is replaced by w, l and ng from sizes.toml,
* {group.finger} by one finger of the group, and {group.branch?a:b} by net a
* where that device has an odd finger count, else by net b.

.subckt ota inp inn outp outn sense_p sense_n vcm ibias vdd vss

* -----------------------------------------------------------------------------
* Bias bank from ibias
* -----------------------------------------------------------------------------
XMB0   ibias  ibias  vss    vss  sg13_lv_nmos {bias.diode}
XMT    tail   ibias  vss    vss  sg13_lv_nmos {bias.tail}
XMBP   vbpc   ibias  vss    vss  sg13_lv_nmos {bias.cascode}

* -----------------------------------------------------------------------------
* Input pair and cascoded diode loads
* -----------------------------------------------------------------------------
* The diode side carries its own cascode, a fifth of the output cascode, so
* the diode and the output device see the same drain voltage and the 1:5
* ratio holds at every corner.
XM1A   d1a    inp    tail   vss  sg13_lv_nmos {input_pair}
XM1B   d1b    inn    tail   vss  sg13_lv_nmos {input_pair}
XM2A   qa     d1a    vdd    vdd  sg13_lv_pmos {mirror.diode}
XM4A   d1a    vbpc   qa     vdd  sg13_lv_pmos {pcascode.diode}
XM2B   qb     d1b    vdd    vdd  sg13_lv_pmos {mirror.diode}
XM4B   d1b    vbpc   qb     vdd  sg13_lv_pmos {pcascode.diode}

* -----------------------------------------------------------------------------
* Output branches
* -----------------------------------------------------------------------------
XM3A   pp     d1a    vdd    vdd  sg13_lv_pmos {mirror.out}
XM8A   outp   vbpc   pp     vdd  sg13_lv_pmos {pcascode.out}
XM9A   outp   vbnc   np     vss  sg13_lv_nmos {ncascode}
XM7FA  np     ibias  vss    vss  sg13_lv_nmos {bias.sink}
XM7CA  np     cmfb   vss    vss  sg13_lv_nmos {steer.sink}

XM3B   pn     d1b    vdd    vdd  sg13_lv_pmos {mirror.out}
XM8B   outn   vbpc   pn     vdd  sg13_lv_pmos {pcascode.out}
XM9B   outn   vbnc   nn     vss  sg13_lv_nmos {ncascode}
XM7FB  nn     ibias  vss    vss  sg13_lv_nmos {bias.sink}
XM7CB  nn     cmfb   vss    vss  sg13_lv_nmos {steer.sink}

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
XMN5   cmfb   cmfb   vss    vss  sg13_lv_nmos {steer.control}

* -----------------------------------------------------------------------------
* Dummies
* -----------------------------------------------------------------------------
* One line per dummy finger that the layout draws. Each sits between the end
* of an island and the supply, with its gate on the supply. A device with an
* odd finger count ends its row on its own drain, so that end dummy follows
* the parity of the count.

* mirror row, both ends of each side on the output drain
XDM1   pp     vdd    vdd    vdd  sg13_lv_pmos {mirror.finger}
XDM2   pp     vdd    vdd    vdd  sg13_lv_pmos {mirror.finger}
XDM3   pn     vdd    vdd    vdd  sg13_lv_pmos {mirror.finger}
XDM4   pn     vdd    vdd    vdd  sg13_lv_pmos {mirror.finger}

* cascode row, each island ending on its source
XDC1   pp     vdd    vdd    vdd  sg13_lv_pmos {pcascode.finger}
XDC2   pp     vdd    vdd    vdd  sg13_lv_pmos {pcascode.finger}
XDC3   qa     vdd    vdd    vdd  sg13_lv_pmos {pcascode.finger}
XDC4   qa     vdd    vdd    vdd  sg13_lv_pmos {pcascode.finger}
XDC5   qb     vdd    vdd    vdd  sg13_lv_pmos {pcascode.finger}
XDC6   qb     vdd    vdd    vdd  sg13_lv_pmos {pcascode.finger}
XDC7   pn     vdd    vdd    vdd  sg13_lv_pmos {pcascode.finger}
XDC8   pn     vdd    vdd    vdd  sg13_lv_pmos {pcascode.finger}

* input pair, two rows ending on the drains
XDP1   d1a    vss    vss    vss  sg13_lv_nmos {input_pair.finger}
XDP2   d1a    vss    vss    vss  sg13_lv_nmos {input_pair.finger}
XDP3   d1b    vss    vss    vss  sg13_lv_nmos {input_pair.finger}
XDP4   d1b    vss    vss    vss  sg13_lv_nmos {input_pair.finger}

* NMOS cascodes, ending on their sources
XDN1   np     vss    vss    vss  sg13_lv_nmos {ncascode.finger}
XDN2   np     vss    vss    vss  sg13_lv_nmos {ncascode.finger}
XDN3   nn     vss    vss    vss  sg13_lv_nmos {ncascode.finger}
XDN4   nn     vss    vss    vss  sg13_lv_nmos {ncascode.finger}

* steered sinks and CMFB control diode
XDS1   {steer.control?cmfb:vss}  vss  vss  vss  sg13_lv_nmos {steer.finger}
XDS2   vss    vss    vss    vss  sg13_lv_nmos {steer.finger}
XDS3   {steer.sink?np:vss}  vss  vss  vss  sg13_lv_nmos {steer.finger}
XDS4   {steer.sink?nn:vss}  vss  vss  vss  sg13_lv_nmos {steer.finger}

* bias bank, four rows
XDB1   {bias.sink?np:vss}  vss  vss  vss  sg13_lv_nmos {bias.finger}
XDB2   {bias.sink?nn:vss}  vss  vss  vss  sg13_lv_nmos {bias.finger}
XDB3   vss    vss    vss    vss  sg13_lv_nmos {bias.finger}
XDB4   {bias.cascode?vbpc:vss}  vss  vss  vss  sg13_lv_nmos {bias.finger}
XDB5   vss    vss    vss    vss  sg13_lv_nmos {bias.finger}
XDB6   vss    vss    vss    vss  sg13_lv_nmos {bias.finger}
XDB7   {bias.cmfb?cta:vss}  vss  vss  vss  sg13_lv_nmos {bias.finger}
XDB8   {bias.cmfb?ctb:vss}  vss  vss  vss  sg13_lv_nmos {bias.finger}

* CMFB pairs, ending on cv
XDF1   cv     vss    vss    vss  sg13_lv_nmos {cmfb_pair.finger}
XDF2   cv     vss    vss    vss  sg13_lv_nmos {cmfb_pair.finger}

* CMFB loads, the cs diode with its mirror and the cv diode
XDL1   {cmfb_load.diode?cs:vdd}  vdd  vdd  vdd  sg13_lv_pmos {cmfb_load.finger}
XDL2   {cmfb_load.out?cmfb:vdd}  vdd  vdd  vdd  sg13_lv_pmos {cmfb_load.finger}
XDL3   {cmfb_load.diode?cv:vdd}  vdd  vdd  vdd  sg13_lv_pmos {cmfb_load.finger}
XDL4   vdd    vdd    vdd    vdd  sg13_lv_pmos {cmfb_load.finger}

* cascode bias replicas
XDR1   {pbias_bottom?ypb:vdd}  vdd  vdd  vdd  sg13_lv_pmos {pbias_bottom.finger}
XDR2   {pbias_bottom?ypr:vdd}  vdd  vdd  vdd  sg13_lv_pmos {pbias_bottom.finger}
XDR3   ypb    vdd    vdd    vdd  sg13_lv_pmos {pbias_top.finger}
XDR4   {pbias_top?vbpc:ypb}  vdd  vdd  vdd  sg13_lv_pmos {pbias_top.finger}
XDR5   ypr    vdd    vdd    vdd  sg13_lv_pmos {pbias_top.finger}
XDR6   {pbias_top?vbnc:ypr}  vdd  vdd  vdd  sg13_lv_pmos {pbias_top.finger}
XDR7   {nbias_bottom?ynb:vss}  vss  vss  vss  sg13_lv_nmos {nbias_bottom.finger}
XDR8   vss    vss    vss    vss  sg13_lv_nmos {nbias_bottom.finger}
XDR9   ynb    vss    vss    vss  sg13_lv_nmos {nbias_top.finger}
XDR10  {nbias_top?vbnc:ynb}  vss  vss  vss  sg13_lv_nmos {nbias_top.finger}

.ends ota
