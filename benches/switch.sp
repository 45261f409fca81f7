* switch: series resistance of each trim unit's switch, bit high
* -----------------------------------------------------------------------------
* switch.sp      series resistance of each trim unit's switch
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies, bits and the two plates
* -----------------------------------------------------------------------------
* The summing node carries a 10 MHz signal, far below the corner of every
* unit; the output is held at the OTA's output common mode.
.param vcm_level = 0.6
.param bit1 = 1
.param bit2 = 1
.param bit3 = 1
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vb1    b1     0      {bit1 * vdd}
Vb2    b2     0      {bit2 * vdd}
Vb3    b3     0      {bit3 * vdd}
Vin    in     0      dc {vcm_level} ac 1
Vout   out    0      dc {vcm_level}

Xdut   in out b1 b2 b3 vdd vss trimcap

* -----------------------------------------------------------------------------
* One run with every bit high, then one with each bit low
* -----------------------------------------------------------------------------
* The unit's current into out is the difference of the two runs, so the fixed
* capacitor and every stray path to out cancel. Its plate voltage over that
* current is the switch seen from the plate node.
.control
ac lin 1 10meg 10meg
let plate1 = v(xdut.p1)
let plate2 = v(xdut.p2)
let plate4 = v(xdut.p4)
let all_on = i(vout)
set all = $curplot

alterparam bit1 = 0
reset
ac lin 1 10meg 10meg
let unit1 = {$all}.all_on - i(vout)
let ron1  = real({$all}.plate1 / unit1) / 1e3
echo "ron_kohm = $&ron1"

alterparam bit1 = 1
alterparam bit2 = 0
reset
ac lin 1 10meg 10meg
let unit2 = {$all}.all_on - i(vout)
let ron2  = real({$all}.plate2 / unit2) / 1e3
echo "ron_kohm = $&ron2"

alterparam bit2 = 1
alterparam bit3 = 0
reset
ac lin 1 10meg 10meg
let unit4 = {$all}.all_on - i(vout)
let ron4  = real({$all}.plate4 / unit4) / 1e3
echo "ron_kohm = $&ron4"
.endc

.end
