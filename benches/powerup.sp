ambient_dac power-up bench: code 7 from all nodes at 0 V, FAST_START high until 1.2 ms

* SUPPLY, REFERENCE AND OUTPUT
* VDD rises in 20 us and IREF carries 1 uA from t = 0. OUT is held at 0 V and reaches 0.9 V at 0.2 ms, 1 ms before
* FAST_START falls.
VDD vdd 0 pwl(0 0 20u {vdd})
IREF vdd iref 1u
VOUT hold 0 pwl(0 0 0.199m 0 0.2m 0.9)
VSENSE hold out 0

* CODE 7 AND FAST_START
VB0 b0 0 pwl(0 0 20u {vdd})
VB1 b1 0 pwl(0 0 20u {vdd})
VB2 b2 0 pwl(0 0 20u {vdd})
VFAST_START fast_start 0 pwl(0 0 20u {vdd} 1.2m {vdd} 1.2001m 0)

XDUT iref out b0 b1 b2 fast_start vdd 0 ambient_dac

.control
let reference = @iref[dc]

* TRANSIENT FROM ZERO
* uic starts every node, VGF and OUT included, at 0 V.
option method=gear
tran 100n 1.3m 0 1u uic
let t = time
let current = i(vsense)
let index = vector(length(t))
* The sample at the edge of FAST_START lies a rounding error after 1.2 ms.
let before = vecmax((t le 1.2000001e-3) * index)

* FIGURES
let gain = 100 * (current[length(current) - 1] / (8 * reference) - 1)
let early = 100 * (current[before] / (8 * reference) - 1)
let line = v(xdut.vgf)[length(current) - 1]
echo gain_error_pct = $&gain
echo fast_start_error_pct = $&early
echo vgf_v = $&line
.endc
.end
