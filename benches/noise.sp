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

* PROBE CURRENT INTO VGF
* Only the AC run that measures the conductance on VGF drives it.
IPROBE 0 xdut.vgf dc 0 ac 0

* THERMAL NOISE OF THE CONDUCTANCE ON VGF
* ngspice gives the BSIM4 junctions no noise, and at 85 C the junctions on VGF carry part of the filter's
* conductance. The control section sets this resistor to 1/G of the conductance G measured on VGF. It lies across
* a 0 V source, so it carries no DC current, and FJUNCTIONS copies its noise current 4kTG onto VGF without adding
* any conductance there. Its name is the form ngspice gives a resistor inside a subcircuit, so that the noise
* budget lists it.
* G holds the pseudo-resistor too, whose channel noise ngspice already models, so the added noise is an upper bound.
R.vgf_junctions junctions 0 1
VJUNCTIONS junctions 0 0
FJUNCTIONS 0 xdut.vgf VJUNCTIONS 1

.control
* Vectors made before the first analysis sit in the constant plot, so they outlive the later analyses.
let power = 0
let added = 0
let conductance = 0

* CONDUCTANCE ON VGF
* The real part of the admittance that the probe sees at 1 uHz is the small-signal conductance from VGF to
* everything at DC; the capacitance on VGF (40 pF to 60 pF) adds at most 0.4 fS there, and to the imaginary part. VOUT is
* shorted for this run.
alter @VOUT[acmag] = 0
alter @IPROBE[acmag] = 1
ac lin 1 1e-6 1e-6
let conductance[0] = real(1 / v(xdut.vgf))
alter @IPROBE[acmag] = 0
alter @VOUT[acmag] = 1
* A probe that sees no conductance leaves it at 0. That, a negative conductance, a node held by a source (whose
* division fails) and a result that is not a number all end the run with an error, never with a silent zero.
if conductance gt 0 and conductance lt 1
  let resistance = 1 / conductance
  alter r.vgf_junctions = $&resistance
else
  echo Error: the conductance on VGF is not a positive number
  quit 1
end

* BAND
* The decade grid from 0.4 Hz ends short of 10 kHz, so a second run of two points covers the rest of the band.
* Each run keeps the integrated noise of every source, so the added part is read off the same runs.
noise v(sense) VOUT dec 20 0.4 10k 1
let power = onoise_total^2
let added = onoise_total_r.vgf_junctions^2
setplot previous
let last = frequency[length(frequency) - 1]
if last lt 10e3
  noise v(sense) VOUT lin 2 $&last 10e3 1
  let power = power + onoise_total^2
  let added = added + onoise_total_r.vgf_junctions^2
end

* FIGURES
let rms = sqrt(power) * 1e12
let added_rms = sqrt(added) * 1e12
let g = conductance * 1e12
echo in_rms_pa = $&rms
echo in_added_pa = $&added_rms
echo g_vgf_ps = $&g
.endc
.end
