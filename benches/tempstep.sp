ambient_dac temperature-step bench: code 7, the gate line released from its value 20 K away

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

* HOLD OF THE GATE LINE
* The switch is open in the operating points. It holds VGF at VHOLD at the start of the transient and opens
* 1 ns into it. Its off resistance is set far above the filter's, because the default is only 1 / gmin.
VHOLD held 0 0.7
VRELEASE release 0 dc 0 pwl(0 1 1n 0)
SHOLD held xdut.vgf release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e30
* The circuit temperature as a node voltage
BTEMP celsius 0 V = temper

.control
* Vectors made before the first analysis sit in the constant plot, so they outlive destroy all.
let reference = @iref[dc]
let temps = vector(2) * 0
let errors = vector(2) * 0
let starts = vector(2) * 0
let steps = vector(2) * 0
let count = 0
let settled = 0
let own = 0
let baseline = 0
let reach = 0
let worst = 0
let other = 0
let held = 0
let k = 0

* TEMPERATURES 20 K AWAY INSIDE -20 TO 85 C
op
let own[0] = v(celsius)
let settled[0] = v(xdut.vgf)
let baseline[0] = i(vsense)

* The hold must reach the cell's gate line: 10 mV on it has to move the output. Without a net VGF in the cell,
* ngspice would make a node of that name at the top and the release would change nothing.
let nudged = settled + 0.01
alter VHOLD dc = $&nudged
alter VRELEASE dc = 1
destroy all
op
let reach[0] = abs(i(vsense) / baseline - 1)
alter VRELEASE dc = 0
if own + 20 le 85
  let temps[count] = own + 20
  let count = count + 1
end
if own - 20 ge -20
  let temps[count] = own - 20
  let count = count + 1
end

* RELEASE FROM EACH
while k < count
  let other[0] = temps[k]
  option temp = $&other
  destroy all
  op
  let held[0] = v(xdut.vgf)
  let steps[k] = (held - settled) * 1e3
  option temp = $&own
  alter VHOLD dc = $&held
  destroy all
  option method=gear
  tran 100m 60 0 1
  let current = i(vsense)
  let starts[k] = 100 * (current[0] / (8 * reference) - 1)
  let errors[k] = 100 * (current[length(current) - 1] / (8 * reference) - 1)
  let k = k + 1
end

* FIGURES
* The larger error of the two steps where both lie in the range, with that step's start. No figure is printed
* when neither step lies in the range or the hold does not reach the gate line.
if count gt 0
  if reach gt 1e-3
    let worst[0] = 0
    if count gt 1
      if abs(errors[1]) gt abs(errors[0])
        let worst[0] = 1
      end
    end
    let gain = errors[worst]
    let start = starts[worst]
    let step = steps[worst]
    echo gain_error_pct = $&gain
    echo start_error_pct = $&start
    echo vgf_step_mv = $&step
  end
end
.endc
.end
