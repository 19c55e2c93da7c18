* Stand-in for ambient_dac whose only noise at OUT is the resistor rout to VSS. The sources that take IREF and
* hold VGF are noiseless.
.subckt ambient_dac IREF OUT B0 B1 B2 FAST_START VDD VSS
VREF IREF VSS 0.73
VGATE VGF VSS 0.73
ROUT OUT VSS {rout}
.ends ambient_dac
