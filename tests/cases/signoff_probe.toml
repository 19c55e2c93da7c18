# Sign-off configuration that names the dc and compliance benches of ambient_dac and the gmin of every run
include = "signoff/ambient_dac.limits.toml"

[library]
cells = ["dac_core", "ambient_dac"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "dac_core"
ports = "OUT DUMP VGF REF VC ON1 ON2 ON3 ON4 ON5 ON6 ON7 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 VSS"

[[cell]]
name = "ambient_dac"
layout = ""
ports = "IREF OUT B0 B1 B2 FAST_START VDD VSS"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
cell = "ambient_dac"

[[bench]]
name = "compliance"
deck = "benches/compliance.sp"
cell = "ambient_dac"

[spice]
options = "gmin=1e-15"
