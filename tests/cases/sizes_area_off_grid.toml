[main]
w = 23.457        # sizes off the 10 nm grid, which Magic rounds to its 5 nm units
l = 13.333
fingers = 4

[cascode]
w = 6.789
l = 0.777
fingers = 6

[resistor]
w = 0.35
segment_l = 17.777
segments = 12

[bias]
vc = 0.8
iref_ua = 1.0
