ambient_dac compliance bench: code 7, OUT swept from 0.3 V to 1.5 V

* SUPPLY, REFERENCE AND OUTPUT
VDD vdd 0 {vdd}
IREF vdd iref 1u
VOUT hold 0 0.9
VSENSE hold out 0

* CODE 7 AND FAST_START
VB0 b0 0 {vdd}
VB1 b1 0 {vdd}
VB2 b2 0 {vdd}
VFAST_START fast_start 0 0

XDUT iref out b0 b1 b2 fast_start vdd 0 ambient_dac
.nodeset v(xdut.vgf)=0.73 v(iref)=0.73

.control
dc VOUT 0.3 1.5 0.01
let iout = i(vsense)
let vout = v(out)

* FIGURE
* Point 60 is OUT = 0.9 V on the 121-point grid; a sweep off that grid prints no figure.
if length(iout) = 121
  if abs(vout[60] - 0.9) < 1e-6
    let change = 100 * (vecmax(iout) - vecmin(iout)) / iout[60]
    echo fs_change_pct = $&change
  end
end
.endc
.end
