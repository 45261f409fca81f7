* supply: current of one integrator with a quarter of the bias, after a VDD ramp
* -----------------------------------------------------------------------------
* supply.sp      integrator supply current after a VDD ramp
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies, ramp and power-down
* -----------------------------------------------------------------------------
* VDD rises from 0 V in ramp_ns and vcm follows it to half. After t_settle
* the currents are averaged over t_average. pd then holds the reference in
* its zero-current state for t_hold with VDD settled, and after it is
* released the currents are averaged again at the end of the run.
.param ramp_ns   = 1
.param vcm_level = 0.6
.param t_settle  = 3u
.param t_average = 0.5u
.param t_hold    = 0.5u
.param t_edge    = 1n
.csparam t_ramp    = {ramp_ns * 1n}
.csparam t_settle  = {t_settle}
.csparam t_average = {t_average}
.csparam t_hold    = {t_hold}

Vdd    vdd    0      pwl(0 0 {ramp_ns * 1n} {vdd})
Vbs    vbs    0      pwl(0 0 {ramp_ns * 1n} {vdd})
Vss    vss    0      0
Bcm    vcm    0      V = v(vdd) * vcm_level / vdd
.param t_low = {ramp_ns * 1n + t_settle + t_average}
Vpd    pd     0      pwl(0 0 {t_low} 0 {t_low + t_edge} {vdd} {t_low + t_hold} {vdd} {t_low + t_hold + t_edge} 0)

* -----------------------------------------------------------------------------
* Bias block, one integrator and the loads of the other three
* -----------------------------------------------------------------------------
Xbias  ibias  ibias_2 ibias_3 ibias_4 pd vbs vss bias
XBL2A  ibias_2 ibias_2 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL2B  ibias_2 ibias_2 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL3A  ibias_3 ibias_3 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL3B  ibias_3 ibias_3 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL4A  ibias_4 ibias_4 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XBL4B  ibias_4 ibias_4 vss  vss  sg13_lv_nmos w=0.52u l=0.99u ng=1

* Code 3, both inputs on vcm and reset held, so that both arrays stay
* cleared and the outputs sit at the CMFB's common mode; with rst low the
* open integrator would drift with its offset. The next integrator's input
* resistors load each output into vcm.
Bb1    b1     0      V = v(vdd)
Bb2    b2     0      V = v(vdd)
Vb3    b3     0      0
Brst   rst    0      V = v(vdd)
Xdut   vcm vcm outp outn vcm ibias b1 b2 b3 rst vdd vss  integrator
XLP    outp   vcm    vss    gallery_resistor_string_input
XLN    outn   vcm    vss    gallery_resistor_string_input

.control
let t_first = t_ramp + t_settle
let t_stop = t_first + t_average + t_hold + t_settle + t_average
tran 2n $&t_stop 0 10n
let drawn = -i(vdd) - i(vbs) / 4

let first_end = t_first + t_average
meas tran first_a avg drawn from=$&t_first to=$&first_end
let hold_start = first_end + t_hold / 2
let hold_end = first_end + t_hold
meas tran held_a avg drawn from=$&hold_start to=$&hold_end
let held_ua = held_a * 1e6
echo "held_idd_ua = $&held_ua"
let second_start = t_stop - t_average
meas tran second_a avg drawn from=$&second_start to=$&t_stop
meas tran bias_a avg i(vbs) from=$&t_first to=$&first_end
let idd_ua = first_a * 1e6
echo "idd_ua = $&idd_ua"
let idd_restart_ua = second_a * 1e6
echo "restart_idd_ua = $&idd_restart_ua"
echo "idd_ua = $&idd_restart_ua"
let bias_ua = -bias_a * 1e6
echo "bias_ua = $&bias_ua"
.endc
.end
