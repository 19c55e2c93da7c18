* Stand-in for ambient_dac whose operating point cannot be found: the current into STUCK jumps from -1 uA to
* 1 uA as its voltage crosses 0.5 V, with nothing else on the node. VGF is there for the benches that reach it.
.subckt ambient_dac IREF OUT B0 B1 B2 FAST_START VDD VSS
RREF IREF VGF 1k
RGATE VGF VSS 729k
CGATE VGF VSS 1n
ROUT OUT VSS 112.5k
BSTUCK STUCK VSS I = V(STUCK) > 0.5 ? 1u : -1u
.ends ambient_dac
