* reset: reset switch resistance and the charge left after a 6 ns reset
* -----------------------------------------------------------------------------
* reset.sp      reset switch resistance and charge left after reset
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies, bias and code 7
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
.param dv        = 1m
.param sum_dv    = 10m
.param in_dv     = 0
.param out_dv    = 1m
.param rst_dc    = 1
.param rforce    = 1m
.param vd        = 0.1
.param t_start   = 2n
.param t_charge  = 12n
.param t_reset   = 6n
.param t_edge    = 50p
.csparam dv       = {dv}
.csparam sum_dv   = {sum_dv}
.csparam t_start  = {t_start}
.csparam t_charge = {t_charge}
.csparam t_reset  = {t_reset}

Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

.include $ROOT/benches/bias.inc

Vb1    b1     0      {vdd}
Vb2    b2     0      {vdd}
Vb3    b3     0      {vdd}

* -----------------------------------------------------------------------------
* Inputs, outputs and reset
* -----------------------------------------------------------------------------
* The operating points use the dc values: rst at rst_dc, the inputs in_dv
* apart and the outputs forced out_dv apart through rforce. The transient
* starts in reset, charges the arrays with +vd for t_charge, then holds the
* input at vcm while rst is high for t_reset; its outputs are free.
Vrst   rst    0      dc {rst_dc * vdd} pwl(0 {vdd} {t_start} {vdd} {t_start + t_edge} 0
+                        {t_start + t_charge} 0 {t_start + t_charge + t_edge} {vdd})
Vstep  step   0      dc 0 pwl(0 1 {t_start + t_charge} 1 {t_start + t_charge + t_edge} 0)
Binp   pin    0      V = v(vcm) + in_dv / 2 + vd / 2 * v(step)
Binn   nin    0      V = v(vcm) - in_dv / 2 - vd / 2 * v(step)
Vip    pin    inp    0
Vin    nin    inn    0

Boutp  pforce 0      V = v(vcm) + out_dv / 2
Boutn  nforce 0      V = v(vcm) - out_dv / 2
Rfp    pforce psense {rforce}
Rfn    nforce nsense {rforce}
Vop    psense outp   0
Von    nsense outn   0

Xdut   inp inn outp outn vcm ibias b1 b2 b3 rst vdd vss  integrator

* The next integrator's input resistors load each output into vcm.
XLP    outp   vcm    vss    gallery_resistor_string_input
XLN    outn   vcm    vss    gallery_resistor_string_input

.control
* -----------------------------------------------------------------------------
* Output switch: inputs equal, outputs 1 mV apart, rst high and low
* -----------------------------------------------------------------------------
* The two runs differ only in the switch, so the OTA, the loads and every
* dummy cancel in the difference.
op
let out_on = i(vop)
set on = $curplot
alterparam rst_dc = 0
reset
op
let ron_output = dv / ({$on}.out_on - i(vop)) / 1e3
echo "ron_kohm = $&ron_output"
echo "ron_output_kohm = $&ron_output"

* -----------------------------------------------------------------------------
* Summing-node switch: inputs 10 mV apart, rst high
* -----------------------------------------------------------------------------
* At DC the summing nodes carry only the switch current and their junction
* leakage, which flows the same way on both sides and cancels in the
* difference of the two input currents.
alterparam rst_dc = 1
alterparam in_dv = 10m
alterparam out_dv = 0
reset
op
let ron_summing = (v(xdut.sa) - v(xdut.sb)) / ((i(vip) - i(vin)) / 2) / 1e3
echo "ron_kohm = $&ron_summing"
echo "ron_summing_kohm = $&ron_summing"

* -----------------------------------------------------------------------------
* Charge left on the arrays after the reset
* -----------------------------------------------------------------------------
alterparam in_dv = 0
alterparam rforce = 1e12
reset
let t_stop = t_start + t_charge + t_reset + 0.2n
tran 20p $&t_stop
let t_held = t_start + t_charge
let t_cleared = t_held + t_reset
let held = (v(outp) - v(xdut.sa)) - (v(outn) - v(xdut.sb))
meas tran held_start find held at=$&t_held
meas tran held_end find held at=$&t_cleared
let residual_pct = abs(held_end / held_start) * 100
let held_start_v = held_start
echo "held_start_v = $&held_start_v"
echo "residual_pct = $&residual_pct"
.endc
.end
