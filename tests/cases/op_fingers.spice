* -----------------------------------------------------------------------------
* op_fingers.spice      OTA stand-in with known finger counts
* -----------------------------------------------------------------------------
* Stands in for the OTA in the op bench tests only. Each pair of classes that
* the bench divides is a mirror whose fingers share one gate, source and drain
* voltage, so a class carries its finger count times one finger's current.
* Side a has 3 output fingers to 1 diode finger and 1 steered sink finger of
* 4, side b 1 output finger to 2 diode fingers and 3 steered of 4, and the
* cs load 2 fingers to 1 of cv. Some fingers have drain and source swapped,
* as extraction writes them, and dummies and cascodes touch the same nets
* without belonging to a class.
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
X1 qa d1a vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 pp d1a vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 vdd d1a pp vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X4 pp d1a vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X5 pp pp pp vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X6 outp vbpc pp vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0

* side b mirror
Vdb    d1b    qb     0
Idb    qb     vss    2u
Epn    pn     vss    qb     vss    1
X7 qb d1b vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X8 vdd d1b qb vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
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

* ideal stand-in for the bias block, 2 uA from each output
.subckt bias ibias1 ibias2 ibias3 ibias4 pd vdd vss
I1     vdd    ibias1 2u
I2     vdd    ibias2 2u
I3     vdd    ibias3 2u
I4     vdd    ibias4 2u
Rpd    pd     vss    1e12
.ends bias
