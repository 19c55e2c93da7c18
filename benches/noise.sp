ambient_dac noise bench: output current noise at code 7 from 0.4 Hz to 10 kHz

* SUPPLY, REFERENCE AND OUTPUT
VDD vdd 0 {vdd}
IREF vdd iref 1u
VOUT hold 0 dc 0.9 ac 1
VSENSE hold out 0
* The current in VSENSE as a voltage, one volt per ampere
HSENSE sense 0 VSENSE 1

* CODE 7 AND FAST_START
VB0 b0 0 {vdd}
VB1 b1 0 {vdd}
VB2 b2 0 {vdd}
VFAST_START fast_start 0 0

XDUT iref out b0 b1 b2 fast_start vdd 0 ambient_dac
.nodeset v(xdut.vgf)=0.73 v(iref)=0.73

.control
let power = 0

* BAND
* The decade grid from 0.4 Hz ends short of 10 kHz, so a second run of two points covers the rest of the band.
noise v(sense) VOUT dec 20 0.4 10k
let power = onoise_total^2
setplot previous
let last = frequency[length(frequency) - 1]
if last lt 10e3
  noise v(sense) VOUT lin 2 $&last 10e3
  let power = power + onoise_total^2
end

* FIGURES
let rms = sqrt(power) * 1e12
echo in_rms_pa = $&rms
.endc
.end
