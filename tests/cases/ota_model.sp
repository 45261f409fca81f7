* -----------------------------------------------------------------------------
* ota_model.sp      behavioural OTA with known gain, poles and current
* -----------------------------------------------------------------------------
* Stands in for the OTA in the bench tests only. Each output gets a current
* gm_side * v(x), limited by tanh to iup when it rises and idown when it falls,
* into ro and the bench's load. Node x carries the second pole at p2. The
* common-mode path pulls both outputs by gcm times the sensed common mode,
* through node y with its pole at pcm. The mirror nodes d1a and d1b carry
* half of v(x) each, in opposite sign, so the mirror pole is p2.
.subckt ota inp inn outp outn sense_p sense_n vcm ibias vdd vss
+ gm_side=0.5m ro=200k iup=1 idown=1 p2=1e9 rsupply=1e12 gcm=0 pcm=1e9
Gx     0      x      inp    inn    1
Rx     x      0      1
Cx     x      0      {1 / (6.283185307 * p2)}
Ea     d1a    0      x      0      0.5
Eb     d1b    0      x      0      -0.5
Bp     vcm    outp   I = v(x) > 0 ? iup * tanh(gm_side * v(x) / iup) : idown * tanh(gm_side * v(x) / idown)
Bn     vcm    outn   I = v(x) > 0 ? -idown * tanh(gm_side * v(x) / idown) : -iup * tanh(gm_side * v(x) / iup)
Rop    outp   vcm    {ro}
Ron    outn   vcm    {ro}
Rsp    sense_p vss   1G
Rsn    sense_n vss   1G
Gy     0      y      sense_p vcm    0.5
Gy2    0      y      sense_n vcm    0.5
Ry     y      0      1
Cy     y      0      {1 / (6.283185307 * pcm)}
Gcp    outp   vcm    y      0      {gcm}
Gcn    outn   vcm    y      0      {gcm}
Rbias  ibias  vss    100k
Rdd    vdd    vss    {rsupply}
.ends ota

* ideal stand-in for the bias block, 2 uA from each output
.subckt bias ibias1 ibias2 ibias3 ibias4 pd vdd vss
I1     vdd    ibias1 2u
I2     vdd    ibias2 2u
I3     vdd    ibias3 2u
I4     vdd    ibias4 2u
Rpd    pd     vss    1e12
.ends bias
