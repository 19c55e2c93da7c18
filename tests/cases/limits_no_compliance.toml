# Limits without a compliance row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 27
res = "high"
cap = "high"

[[spec]]
name = "settling"
figure = "compliance.fs_change_pct"
cell = "ambient_dac"
max = 1.0
unit = "%"
at = {temp = [27]}
