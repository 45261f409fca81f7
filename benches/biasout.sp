* biasout: the bias block's four output currents against the T/R law
* -----------------------------------------------------------------------------
* biasout.sp      bias block output currents against the T/R law
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supply, bias block and the integrators' loads
* -----------------------------------------------------------------------------
* Each output feeds a copy of the OTA's bias diode through a zero-volt
* source that reads its current.
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Xbias  src1 src2 src3 src4 vss vdd vss bias
Vo1    src1   ibias1 0
Vo2    src2   ibias2 0
Vo3    src3   ibias3 0
Vo4    src4   ibias4 0
XL1A   ibias1 ibias1 vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XL1B   ibias1 ibias1 vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XL2A   ibias2 ibias2 vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XL2B   ibias2 ibias2 vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XL3A   ibias3 ibias3 vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XL3B   ibias3 ibias3 vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XL4A   ibias4 ibias4 vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1
XL4B   ibias4 ibias4 vss    vss  sg13_lv_nmos w=0.52u l=0.99u ng=1

* -----------------------------------------------------------------------------
* The law: 2 uA at 27 C times T/R of an rppd of the block's width
* -----------------------------------------------------------------------------
.param r_typical = 2.6195e3
.csparam r_typical = {r_typical}
Iref   0      rref   10u
XRref  rref   0      vss    rppd w=2u l=20u
Btemp  tj     0      V = temper
Rtemp  tj     0      1k

.control
op
let law = 2e-6 * ((v(tj) + 273.15) / 300.15) * r_typical * 10e-6 / v(rref)
let outputs = vector(4)
let outputs[0] = i(vo1)
let outputs[1] = i(vo2)
let outputs[2] = i(vo3)
let outputs[3] = i(vo4)
let index = 0
while index < 4
  let out_ua = outputs[index] * 1e6
  echo "out_ua = $&out_ua"
  let index = index + 1
end
let average = mean(outputs)
let law_pct = (average / law - 1) * 100
let spread_pct = (maximum(outputs) - minimum(outputs)) / average * 100
let law_ua = law * 1e6
echo "law_ua = $&law_ua"
echo "law_pct = $&law_pct"
echo "spread_pct = $&spread_pct"
.endc
.end
