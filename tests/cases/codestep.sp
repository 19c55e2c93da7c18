ambient_dac code-step run: VGF during a 0 to 7 step and back, OUT held at 0.9 V

* SUPPLY, REFERENCE AND OUTPUT
VDD vdd 0 {vdd}
IREF vdd iref 1u
VOUT hold 0 0.9
VSENSE hold out 0

* CODE 0 TO 7 AT 10 US AND BACK AT 60 US
.param e=1n
VB0 b0 0 pwl(0 0 10u 0 {10u+e} {vdd} 60u {vdd} {60u+e} 0)
VB1 b1 0 pwl(0 0 10u 0 {10u+e} {vdd} 60u {vdd} {60u+e} 0)
VB2 b2 0 pwl(0 0 10u 0 {10u+e} {vdd} 60u {vdd} {60u+e} 0)
VFAST_START fast_start 0 0

XDUT iref out b0 b1 b2 fast_start vdd 0 ambient_dac
.nodeset v(xdut.vgf)=0.73 v(iref)=0.73

.control
option method=gear
tran 10n 110u 0 20n
let shift = v(xdut.vgf) - v(xdut.vgf)[0]
let high = vecmax(shift) * 1e3
let low = vecmin(shift) * 1e3
let end = shift[length(shift) - 1] * 1e3
echo vgf_rise_mv = $&high
echo vgf_fall_mv = $&low
echo vgf_end_mv = $&end
.endc
.end
