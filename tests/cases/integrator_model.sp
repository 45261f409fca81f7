* -----------------------------------------------------------------------------
* integrator_model.sp      behavioural integrator with known limits and switches
* -----------------------------------------------------------------------------
* Stands in for the integrator in the bench tests only. The OTA is a current
* gm * (sb - sa) into each output, limited by tanh to iup where outp rises
* and idown where it falls, into ro; rst high turns it off. The resets are
* ideal switches of rout and rsum, and the arrays one capacitor cap each.
* The input resistor cell is a plain resistor.
.subckt integrator inp inn outp outn vcm ibias b1 b2 b3 rst vdd vss
+ gm=1m ro=20k iup=10u idown=10u cap=100f rin=50k rout=20k rsum=20k
Rina   inp    sa     {rin}
Rinb   inn    sb     {rin}
Ca     sa     outp   {cap}
Cb     sb     outn   {cap}
Bp     vcm    outp   I = (1 - v(rst) / v(vdd)) * (v(sb) > v(sa) ? iup * tanh(gm * (v(sb) - v(sa)) / iup)
+                                                              : idown * tanh(gm * (v(sb) - v(sa)) / idown))
Bn     vcm    outn   I = -(1 - v(rst) / v(vdd)) * (v(sb) > v(sa) ? iup * tanh(gm * (v(sb) - v(sa)) / iup)
+                                                               : idown * tanh(gm * (v(sb) - v(sa)) / idown))
Rop    outp   vcm    {ro}
Ron    outn   vcm    {ro}
Sout   outp   outn   rst    vss    reset_switch_out
Ssum   sa     sb     rst    vss    reset_switch_sum
.model reset_switch_out sw vt=0.6 vh=0.01 ron={rout} roff=1e15
.model reset_switch_sum sw vt=0.6 vh=0.01 ron={rsum} roff=1e15
Rbias  ibias  vss    100k
.ends integrator

.subckt gallery_resistor_string_input a b vss
R1     a      b      50k
.ends gallery_resistor_string_input

* ideal stand-in for the bias block, 2 uA from each output
.subckt bias ibias1 ibias2 ibias3 ibias4 pd vdd vss
I1     vdd    ibias1 2u
I2     vdd    ibias2 2u
I3     vdd    ibias3 2u
I4     vdd    ibias4 2u
Rpd    pd     vss    1e12
.ends bias
