* Stand-in for ambient_dac whose OUT current is given by a parameter that nothing defines
.subckt ambient_dac IREF OUT B0 B1 B2 FAST_START VDD VSS
RREF IREF VGF 1k
RGATE VGF VSS 729k
CGATE VGF VSS 1n
BOUT OUT VSS I = {undefined_current}
.ends ambient_dac
