* -----------------------------------------------------------------------------
* rc_flat.spice      flat integrator excerpt for rc_check
* -----------------------------------------------------------------------------
* Two rppd segments and the side A array.
.subckt integrator inp inn outp outn vcm ibias b1 b2 b3 rst vdd vss
XR0 vss vss vss rppd w=2u l=30u
XR1 inp xra_n1 vss rppd w=2u l=30u
XR2 xra_n1 sa vss rppd w=2u l=30u
XR3 vss vss vss rppd w=2u l=30u
XC1 sa outp cap_cmim w=2u l=2u
XC2 sa outp cap_cmim w=2u l=2u
XC3 sa xca_p1 cap_cmim w=2u l=2u
XC4 sa xca_p2 cap_cmim w=2u l=2u
XC5 sa xca_p2 cap_cmim w=2u l=2u
XC6 sa xca_p4 cap_cmim w=2u l=2u
XC7 vss vss cap_cmim w=2u l=2u
C1 sa 0 1e-15
C2 sa outp 0.5e-15
C3 sa xca_p4 2e-15
.ends integrator
