[main]
w = 12.64         # one step below the least width that holds the twelve met2 tracks
l = 16.0
fingers = 4

[cascode]
w = 10.0
l = 2.0
fingers = 4

[resistor]
w = 0.35
segment_l = 20.0
segments = 8

[bias]
vc = 0.8
iref_ua = 1.0
