* -----------------------------------------------------------------------------
* extracted.spice      small extracted cell for the wiring table tests
* -----------------------------------------------------------------------------
.subckt ota a b c vdd vss
X0 b a vss vss sg13_lv_nmos w=1u l=0.3u
X1 c b vdd vdd sg13_lv_pmos w=1u l=0.13u
Cw0 a b 1.5e-16
Cw1 b vss 2.0f
Cw2 vss b 0.5f
Cw3 c vdd 1.2e-15
.ends ota
