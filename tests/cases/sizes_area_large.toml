[main]
w = 40.0
l = 20.0
fingers = 4

[cascode]
w = 10.0
l = 2.0
fingers = 4

[resistor]
w = 0.35
segment_l = 40.0
segments = 16

[bias]
vc = 0.8
iref_ua = 1.0
