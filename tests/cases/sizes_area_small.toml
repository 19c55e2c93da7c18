[main]
w = 12.65         # the least width that holds the twelve met2 tracks
l = 4.0
fingers = 4

[cascode]
w = 3.0
l = 0.5
fingers = 2

[resistor]
w = 0.35
segment_l = 5.0
segments = 8

[bias]
vc = 0.8
iref_ua = 1.0
