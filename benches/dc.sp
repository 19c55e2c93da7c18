ambient_dac dc bench: every code at OUT = 0.9 V

* SUPPLY, REFERENCE AND OUTPUT
VDD vdd 0 {vdd}
IREF vdd iref 1u
VOUT hold 0 0.9
VSENSE hold out 0

* CODE AND FAST_START
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VFAST_START fast_start 0 0

XDUT iref out b0 b1 b2 fast_start vdd 0 ambient_dac
.nodeset v(xdut.vgf)=0.73 v(iref)=0.73

.control
* Vectors made before the first analysis sit in the constant plot, so they outlive destroy all.
let high = @vdd[dc]
let reference = @iref[dc]
let iout = vector(8) * 0
let overhead = vector(8) * 0

* CODES 0 TO 7
let code = 0
while code < 8
  let level0 = high * (floor(code) - 2 * floor(code / 2))
  let level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = high * floor(code / 4)
  alter VB0 dc = $&level0
  alter VB1 dc = $&level1
  alter VB2 dc = $&level2
  * A failed op then leaves no vector behind, so the lines below fail instead of reusing the previous code.
  destroy all
  op
  let iout[code] = i(vsense)
  * The supply source also feeds IREF, so its current already holds the reference current.
  let overhead[code] = -i(vdd) - i(vsense)
  let code = code + 1
end

* FIGURES
let lsb = (iout[7] - iout[0]) / 7
let steps = iout[1,7] - iout[0,6]
let dnl = vecmax(abs(steps / lsb - 1))
let line = iout[0] + vector(8) * lsb
let inl = vecmax(abs((iout - line) / lsb))
let gain = 100 * (iout[7] / (8 * reference) - 1)
let worst_overhead = vecmax(overhead) * 1e6
let full_scale = iout[7] * 1e6
let zero_scale = iout[0] * 1e6
echo gain_error_pct = $&gain
echo dnl_max_lsb = $&dnl
echo inl_max_lsb = $&inl
echo overhead_ua = $&worst_overhead
echo full_scale_ua = $&full_scale
echo zero_scale_ua = $&zero_scale
.endc
.end
