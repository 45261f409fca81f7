* quadsupply: current of the four integrators with their bias, after a VDD ramp
* -----------------------------------------------------------------------------
* quadsupply.sp      four-integrator supply current after a VDD ramp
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
Vss    vss    0      0
Bcm    vcm    0      V = v(vdd) * vcm_level / vdd
.param t_low = {ramp_ns * 1n + t_settle + t_average}
Vpd    pd     0      pwl(0 0 {t_low} 0 {t_low + t_edge} {vdd} {t_low + t_hold} {vdd} {t_low + t_hold + t_edge} 0)

* -----------------------------------------------------------------------------
* Four integrators and their bias, wired as the loop chains them
* -----------------------------------------------------------------------------
* Code 3 and reset held, so that every array stays cleared and the outputs
* sit at the CMFB's common mode; with rst low an open integrator would
* drift with its offset. Each integrator's outputs drive the next one's
* inputs, and the last one's drive the next integrator's input resistors.
Bb1    b1     0      V = v(vdd)
Bb2    b2     0      V = v(vdd)
Vb3    b3     0      0
Brst   rst    0      V = v(vdd)
Xdut   vcm vcm o1p o1n o1p o1n o2p o2n o2p o2n o3p o3n o3p o3n o4p o4n
+      vcm b1 b2 b3 rst pd vdd vss  integrator_quad
XLP    o4p    vcm    vss    gallery_resistor_string_input
XLN    o4n    vcm    vss    gallery_resistor_string_input

.control
let t_first = t_ramp + t_settle
let t_stop = t_first + t_average + t_hold + t_settle + t_average
tran 2n $&t_stop 0 10n
* The four share one supply, so the figure is a quarter of the cell's
* current: an integrator's own with a quarter of the bias block's.
let drawn = -i(vdd) / 4

let first_end = t_first + t_average
meas tran first_a avg drawn from=$&t_first to=$&first_end
let hold_start = first_end + t_hold / 2
let hold_end = first_end + t_hold
meas tran held_a avg drawn from=$&hold_start to=$&hold_end
let held_ua = held_a * 1e6
echo "held_idd_ua = $&held_ua"
let second_start = t_stop - t_average
meas tran second_a avg drawn from=$&second_start to=$&t_stop
let idd_ua = first_a * 1e6
let idd_restart_ua = second_a * 1e6
echo "restart_idd_ua = $&idd_restart_ua"
echo "idd_ua = $&idd_ua"
echo "idd_ua = $&idd_restart_ua"
.endc
.end
