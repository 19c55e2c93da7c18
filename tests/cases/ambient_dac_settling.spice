* Stand-in for ambient_dac whose OUT current follows the current of the new code along one exponential. LEVEL
* holds the OUT current in uA and relaxes to out0 to out7 with the time constant tau0 to tau7 in us of the code
* it moves to. The OUT current does not depend on the voltage at OUT.
.subckt ambient_dac IREF OUT B0 B1 B2 FAST_START VDD VSS
RREF IREF VGF 1k
RGATE VGF VSS 729k
BCODE CODE VSS V = (V(B0) > V(VDD) / 2) + 2 * (V(B1) > V(VDD) / 2) + 4 * (V(B2) > V(VDD) / 2)
BTARGET TARGET VSS V = pwl(V(CODE), 0, {out0}, 1, {out1}, 2, {out2}, 3, {out3}, 4, {out4}, 5, {out5}, 6, {out6}, 7, {out7})
CLEVEL LEVEL VSS 1n
BCHARGE VSS LEVEL I = 1m * (V(TARGET) - V(LEVEL))
+ / pwl(V(CODE), 0, {tau0}, 1, {tau1}, 2, {tau2}, 3, {tau3}, 4, {tau4}, 5, {tau5}, 6, {tau6}, 7, {tau7})
BOUT OUT VSS I = V(LEVEL) * 1u
.ends ambient_dac
