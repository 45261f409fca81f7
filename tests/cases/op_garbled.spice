* -----------------------------------------------------------------------------
* op_garbled.spice      OTA netlist with a device line lacking its bulk
* -----------------------------------------------------------------------------
.subckt ota inp inn outp outn sense_p sense_n vcm ibias vdd vss
X1 pp d1a vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 qa d1a vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
.ends ota
