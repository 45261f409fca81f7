* -----------------------------------------------------------------------------
* op_uncascoded.spice      op bench stand-in without diode-side devices
* -----------------------------------------------------------------------------
* The stand-in of op_fingers.spice with the diode fingers of both sides
* removed, as an OTA without diode-side cascodes is netlisted, so the classes
* mirror_diode_a and mirror_diode_b are empty.
.subckt ota inp inn outp outn sense_p sense_n vcm ibias vdd vss

* nets that op.sp reads
Rtail  tail   vss    100k
Rop    outp   vss    100k
Ron    outn   vss    100k
Rbp    vbpc   vdd    1k
Rbn    vbnc   vss    1k

* side a mirror
Vda    d1a    qa     0
Ida    qa     vss    2u
Epp    pp     vss    qa     vss    1
X2 pp d1a vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 vdd d1a pp vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X4 pp d1a vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X5 pp pp pp vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X6 outp vbpc pp vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0

* side b mirror
Vdb    d1b    qb     0
Idb    qb     vss    2u
Epn    pn     vss    qb     vss    1
X9 pn d1b vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0

* sinks, with cmfb and ibias at one voltage
Vgate  cmfb   ibias  0
Enp    np     vss    ibias  vss    1
Enn    nn     vss    ibias  vss    1
X10 ibias ibias vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X11 np cmfb vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X12 np ibias vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X13 vss ibias np vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X14 np ibias vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X15 np np np vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X16 outp vbnc np vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X17 nn cmfb vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X18 vss cmfb nn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X19 nn cmfb vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X20 nn ibias vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0

* common-mode loads, with cs and cv at one voltage
Vload  cv     cs     0
Iload  cs     vss    3u
X21 cs cs vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X22 vdd cs cs vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X23 cv cv vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X24 cs cs cs vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X25 cmfb cs vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
.ends ota
