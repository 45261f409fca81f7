* codecap: trim array capacitance from in to out at every code
* -----------------------------------------------------------------------------
* codecap.sp      trim array capacitance at every code
* -----------------------------------------------------------------------------

.param vcm_level = 0.6
.param code = 0
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vb1    b1     0      {vdd * (code - 2 * floor(code / 2))}
Vb2    b2     0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb3    b3     0      {vdd * floor(code / 4)}
Vin    in     0      dc {vcm_level} ac 1
Vout   out    0      dc {vcm_level}

Xdut   in out b1 b2 b3 vdd vss trimcap

* The current that in drives into out, over j omega, is the capacitance that
* the integrator's loop sees; the plates' strays to vss do not count.
.control
let code = 0
while code < 8
  alterparam code = $&code
  reset
  ac lin 1 10meg 10meg
  let c_ff = imag(i(vout)) / (2 * pi * 10meg) * 1e15
  echo "c{$&code}_ff = $&c_ff"
  if code = 0
    set lowest_ff = $&c_ff
  end
  let code = code + 1
end
let span = c_ff / $lowest_ff
echo "span = $&span"
.endc
.end
