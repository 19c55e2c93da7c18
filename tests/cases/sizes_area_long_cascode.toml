[main]
w = 20.0
l = 16.0
fingers = 4

[cascode]
w = 10.0
l = 2.26          # one step past the longest cascode whose row fits under the array
fingers = 4

[resistor]
w = 0.35
segment_l = 20.0
segments = 8

[bias]
vc = 0.8
iref_ua = 1.0
