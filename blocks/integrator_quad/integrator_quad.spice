* -----------------------------------------------------------------------------
* integrator_quad.spice      bias block and four integrators of the loop
* -----------------------------------------------------------------------------

.subckt integrator_quad inp1 inn1 outp1 outn1 inp2 inn2 outp2 outn2 inp3 inn3 outp3 outn3
+ inp4 inn4 outp4 outn4 vcm b1 b2 b3 rst pd vdd vss

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
XB     ibias1 ibias2 ibias3 ibias4 pd vdd vss  bias

* -----------------------------------------------------------------------------
* Integrators in the order of the loop
* -----------------------------------------------------------------------------
* The trim code and reset are shared, since the spread of RC is common to
* the four.
XI1    inp1 inn1 outp1 outn1 vcm ibias1 b1 b2 b3 rst vdd vss  integrator
XI2    inp2 inn2 outp2 outn2 vcm ibias2 b1 b2 b3 rst vdd vss  integrator
XI3    inp3 inn3 outp3 outn3 vcm ibias3 b1 b2 b3 rst vdd vss  integrator
XI4    inp4 inn4 outp4 outn4 vcm ibias4 b1 b2 b3 rst vdd vss  integrator

.ends integrator_quad
