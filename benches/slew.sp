* slew: OTA single-ended slew rate, capacitive unity-gain loop
* -----------------------------------------------------------------------------
* slew.sp      OTA single-ended slew rate in a unity-gain loop
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param vcm_level = 0.6
.param amplitude = 0.05
.param loop_on = 0
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vcm    vcm    0      {vcm_level}

* Only one copy is powered at a time. The DC solution of both together does
* not converge at cold, though each alone does.
Eswing vdds   0      vdd    0      {1 - loop_on}
Eloop  vddl   0      vdd    0      {loop_on}

* The swing copy takes the bias block's second output.
.include $ROOT/benches/bias.inc
.param bias_second_load = 0
.nodeset v(inp)=0.6 v(inn)=0.6 v(outp)=0.6 v(outn)=0.6

* -----------------------------------------------------------------------------
* Open-loop copy that measures the swing
* -----------------------------------------------------------------------------
Vid    vid    0      0
Einp   sinp   vcm    vid    0    0.5
Einn   sinn   vcm    vid    0    -0.5
Xswing sinp sinn soutp soutn soutp soutn vcm ibias_2 vdds vss ota
Csp    soutp  0      100f
Csn    soutn  0      100f

* -----------------------------------------------------------------------------
* Unity-gain loop, step of the measured swing on each output
* -----------------------------------------------------------------------------
* The resistors set the DC point only. Rin ties each summing node to vcm,
* as the integrator's input resistors do, and Rf, a hundred times larger,
* gives the outputs their DC feedback. A smaller Rf would pull the summing
* nodes down with the outputs; at cold the tail then loses its headroom and
* the loop settles with both outputs at vss. Rf Cf is long against the run.
* Until 0.5 ns the summing nodes are clamped to vcm, as the integrator's
* input resistors hold them, and the outputs settle at their own common mode.
* The loop's DC point alone does not converge on the extracted netlist at
* cold, and a clamp on the outputs as well drops the input common mode through
* Cf on release, which at cold latches both outputs at vss.
.model clamp sw vt=0.5 vh=0.1 ron=1k roff=1e15
Vclamp clamp  0      pwl(0 1 0.5n 1 0.6n 0)
Sip    inp    vcm    clamp  0      clamp
Sin    inn    vcm    clamp  0      clamp

Vedge  edge   0      pwl(0 0 1n 0 1.02n -1 30n -1 30.02n 1 70n 1 70.02n -1)
Bstp   stp    0      V = v(vcm) - amplitude * v(edge)
Bstn   stn    0      V = v(vcm) + amplitude * v(edge)
Cinp   stp    inn    100f
Cinn   stn    inp    100f
Cfp    outp   inn    100f
Cfn    outn   inp    100f
Rinp   vcm    inn    1Meg
Rinn   vcm    inp    1Meg
Rfp    outp   inn    100Meg
Rfn    outn   inp    100Meg
Xdut   inp inn outp outn outp outn vcm ibias vddl vss ota

Clp    outp   0      100f
Cln    outn   0      100f

.control
dc Vid -8m 8m 0.02m
let vod  = v(soutp) - v(soutn)
let gain = deriv(vod)
let half = maximum(gain) / 2
meas dc vod_low  find vod when gain=half rise=last to=0
meas dc vod_high find vod when gain=half fall=1 from=0
let swing_v = min(-vod_low, vod_high) / 2
echo "swing_v = $&swing_v"

* step of the measured swing on each output
let half_swing = swing_v / 2
set half_swing = $&half_swing
alterparam amplitude = $half_swing
alterparam loop_on = 1
reset
tran 5p 100n
let slope_p = deriv(v(outp)) / 1e6
let slope_n = deriv(v(outn)) / 1e6

* plateaus before each edge; outp rises at 30 ns and falls at 70 ns, after a first half step at 1 ns
meas tran outp_low  find v(outp) at=29.95n
meas tran outp_high find v(outp) at=69.95n
meas tran outn_high find v(outn) at=29.95n
meas tran outn_low  find v(outn) at=69.95n
let p20 = outp_low + 0.2 * (outp_high - outp_low)
let p80 = outp_low + 0.8 * (outp_high - outp_low)
let n20 = outn_low + 0.2 * (outn_high - outn_low)
let n80 = outn_low + 0.8 * (outn_high - outn_low)
set p20 = $&p20
set p80 = $&p80
set n20 = $&n20
set n80 = $&n80
meas tran outp_rise_start when v(outp)=$p20 rise=1 from=30n
meas tran outp_rise_end   when v(outp)=$p80 rise=1 from=30n
meas tran outp_fall_start when v(outp)=$p80 fall=1 from=70n
meas tran outp_fall_end   when v(outp)=$p20 fall=1 from=70n
meas tran outn_fall_start when v(outn)=$n80 fall=1 from=30n
meas tran outn_fall_end   when v(outn)=$n20 fall=1 from=30n
meas tran outn_rise_start when v(outn)=$n20 rise=1 from=70n
meas tran outn_rise_end   when v(outn)=$n80 rise=1 from=70n

* steepest slope between 20 % and 80 % of each edge
set window = ( from=$&outp_rise_start to=$&outp_rise_end )
meas tran rise_p max slope_p $window
set window = ( from=$&outp_fall_start to=$&outp_fall_end )
meas tran fall_p min slope_p $window
set window = ( from=$&outn_rise_start to=$&outn_rise_end )
meas tran rise_n max slope_n $window
set window = ( from=$&outn_fall_start to=$&outn_fall_end )
meas tran fall_n min slope_n $window
let fall_p = -fall_p
let fall_n = -fall_n
echo "rise_v_us = $&rise_p"
echo "rise_v_us = $&rise_n"
echo "fall_v_us = $&fall_p"
echo "fall_v_us = $&fall_n"
.endc
.end
