* Stand-in for ambient_dac made of ideal elements. Each bit reads high above half the supply, and the currents
* of every code and the shape of the output current over OUT come from parameters that the test writes:
* out0 to out7 (OUT), supply0 to supply7 (VDD), low and high (the OUT current at 0.3 V and 1.5 V over that
* at 0.9 V, straight lines in between, at code 7 alone). FAST_START high turns the output off.
.subckt ambient_dac IREF OUT B0 B1 B2 FAST_START VDD VSS
RREF IREF VGF 1k
RGATE VGF VSS 729k
BCODE CODE VSS V = (V(B0) > V(VDD) / 2) + 2 * (V(B1) > V(VDD) / 2) + 4 * (V(B2) > V(VDD) / 2)
BSHAPE SHAPE VSS V = (V(CODE) > 6.5 ? pwl(V(OUT), 0.3, {low}, 0.9, 1, 1.5, {high}) : 1) * (V(FAST_START) < V(VDD) / 2)
BOUT OUT VSS I = pwl(V(CODE), 0, {out0}, 1, {out1}, 2, {out2}, 3, {out3}, 4, {out4}, 5, {out5}, 6, {out6}, 7, {out7}) * V(SHAPE)
BSUPPLY VDD VSS I = pwl(V(CODE), 0, {supply0}, 1, {supply1}, 2, {supply2}, 3, {supply3}, 4, {supply4}, 5, {supply5}, 6, {supply6}, 7, {supply7})
.ends ambient_dac
