* op: OTA operating point, headroom of the tail and of the output stack, rppd drift
* -----------------------------------------------------------------------------
* op.sp      OTA operating point, headroom and rppd drift
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

.include $ROOT/benches/bias.inc

* An rppd of the bias resistor's width, for its drift over temperature
Iref   0      rref   10u
XRref  rref   0      vss    rppd w=2u l=20u

* -----------------------------------------------------------------------------
* OTA at its balance point, inputs at vcm
* -----------------------------------------------------------------------------
Xdut   vcm vcm outp outn outp outn vcm ibias vdd vss ota
Clp    outp   0      100f
Cln    outn   0      100f

.control
op
let tail_v       = v(xdut.tail)
let mirror_vds_v = v(vdd) - v(xdut.pp)
let cascode_vds_v = v(xdut.pp) - v(outp)
let sink_vds_v   = v(xdut.np)
let outcm_v      = (v(outp) + v(outn)) / 2
echo "tail_v = $&tail_v"
echo "mirror_vds_v = $&mirror_vds_v"
echo "cascode_vds_v = $&cascode_vds_v"
echo "sink_vds_v = $&sink_vds_v"
echo "outcm_v = $&outcm_v"

* drift of the bias rppd over the junction range, against 27 C
set temp = 27
op
let r_27 = v(rref) / 10u
set r_27 = $&r_27
set temp = -40
op
let rppd_cold_ratio = v(rref) / 10u / $r_27
set rppd_cold_ratio = $&rppd_cold_ratio
set temp = 85
op
let rppd_hot_ratio = v(rref) / 10u / $r_27
echo "rppd_cold_ratio = $rppd_cold_ratio"
echo "rppd_hot_ratio = $&rppd_hot_ratio"
.endc
.end
