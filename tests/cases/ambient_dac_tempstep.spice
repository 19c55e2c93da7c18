* Stand-in for ambient_dac whose gate line VGF relaxes through rfilter onto cfilter to the line voltage LINE,
* which moves with temperature as line0 + slope (T - 27) + curve (T - 27)^2. The OUT current is 8 uA at every
* code, raised by the fraction gain for every volt that VGF lies above LINE.
.subckt ambient_dac IREF OUT B0 B1 B2 FAST_START VDD VSS
VREF IREF VSS 0.73
BLINE LINE VSS V = {line0} + {slope} * (temper - 27) + {curve} * (temper - 27) * (temper - 27)
RFILTER LINE VGF {rfilter}
CFILTER VGF VSS {cfilter}
BOUT OUT VSS I = 8u * (1 + {gain} * (V(VGF) - V(LINE)))
.ends ambient_dac
