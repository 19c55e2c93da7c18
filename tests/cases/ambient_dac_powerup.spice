* Stand-in for ambient_dac whose gate line VGF charges through the switch's ron onto cfilter towards line while
* FAST_START lies above 0.9 V, and is held on cfilter otherwise, leaking through rleak to VSS. The OUT current is
* 8 uA at every code, raised by the fraction gain for every volt that VGF lies above line.
.subckt ambient_dac IREF OUT B0 B1 B2 FAST_START VDD VSS
VREF IREF VSS 0.73
VLINE LINE VSS {line}
SFAST LINE VGF FAST_START VSS fast
.model fast sw vt=0.9 vh=0 ron={ron} roff=1e30
CFILTER VGF VSS {cfilter}
RLEAK VGF VSS {rleak}
BOUT OUT VSS I = 8u * (1 + {gain} * (V(VGF) - {line}))
.ends ambient_dac
