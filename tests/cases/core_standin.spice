* Stand-in for dac_core: OUT reaches VSS through one ideal resistor, REF through another so that a
* reference current of 1 uA sets it to 0.73 V. The test writes the value of ROUT in.
.subckt dac_core OUT DUMP VGF REF VC ON1 ON2 ON3 ON4 ON5 ON6 ON7 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 VSS
ROUT OUT VSS {resistance:.10g}
RREF REF VSS 730k
.ends dac_core
