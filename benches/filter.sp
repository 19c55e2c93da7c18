ambient_dac filter bench: resistance, capacitance and time constant of the VGF filter at code 7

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

* PROBE CURRENT INTO VGF
* 1 fA moves VGF by about a millivolt through a teraohm, and nothing else loads VGF at DC.
IPROBE 0 xdut.vgf dc 0 ac 1

.control
* Vectors made before the first analysis sit in the constant plot, so they outlive destroy all.
let probe = 1e-15
let line = 0
let resistance = 0
let capacitance = 0
let bias = 0

* RESISTANCE
op
let line[0] = v(xdut.vgf)
let bias[0] = @m.xdut.xmns.msky130_fd_pr__nfet_01v8[id]
alter IPROBE dc = $&probe
destroy all
op
let resistance[0] = (v(xdut.vgf) - line) / probe

* CAPACITANCE AT 1 KHZ
alter IPROBE dc = 0
destroy all
ac lin 1 1e3 1e3
let capacitance[0] = 1 / (2 * pi * 1e3 * abs(v(xdut.vgf)))

* FIGURES
let r = resistance * 1e-9
let c = capacitance * 1e12
let tau = resistance * capacitance
let ib = bias * 1e12
echo r_filter_gohm = $&r
echo c_vgf_pf = $&c
echo tau_s = $&tau
echo bias_pa = $&ib
.endc
.end
