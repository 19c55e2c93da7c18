ambient_dac settling bench: code steps into the virtual-ground model of the TIA input

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 1u

* VIRTUAL-GROUND MODEL
* The amplifier (80 dB, one pole at 100 Hz) holds the input node at 0.9 V through 1 MOhm with 2 pF across it.
* The ambient photocurrent of 8 uA flows into the node, and the DAC sinks its current from it through VSENSE.
CINPUT input 0 10p
IAMBIENT 0 input 8u
VTARGET target 0 0.9
GAMP 0 pole target input 1e-4
RPOLE pole 0 1e8
CPOLE pole 0 15.9155p
EAMP amp 0 pole 0 1
RFEEDBACK amp input 1meg
CFEEDBACK amp input 2p
VSENSE input out 0

* CODE STEPS
* 0 to 7 at 10 us, 7 to 0 at 110 us, 0 to 3 at 210 us (not judged), 3 to 4 at 310 us and 4 to 3 at 410 us,
* each edge 1 ns long. B0 and B1 move together in this sequence.
.param e=1n
VB0 b0 0 dc 0 pwl(0 0 10u 0 {10u+e} {vdd} 110u {vdd} {110u+e} 0 210u 0 {210u+e} {vdd} 310u {vdd} {310u+e} 0
+ 410u 0 {410u+e} {vdd})
VB1 b1 0 dc 0 pwl(0 0 10u 0 {10u+e} {vdd} 110u {vdd} {110u+e} 0 210u 0 {210u+e} {vdd} 310u {vdd} {310u+e} 0
+ 410u 0 {410u+e} {vdd})
VB2 b2 0 dc 0 pwl(0 0 10u 0 {10u+e} {vdd} 110u {vdd} {110u+e} 0 310u 0 {310u+e} {vdd} 410u {vdd} {410u+e} 0)
VFAST_START fast_start 0 0

XDUT iref out b0 b1 b2 fast_start vdd 0 ambient_dac
.nodeset v(xdut.vgf)=0.73 v(iref)=0.73

.control
* Vectors made before the first analysis sit in the constant plot, so they outlive destroy all.
let high = @vdd[dc]
let edges = vector(4)
let edges[0] = 10e-6
let edges[1] = 110e-6
let edges[2] = 310e-6
let edges[3] = 410e-6
let codes = vector(4)
let codes[0] = 7
let codes[1] = 0
let codes[2] = 4
let codes[3] = 3
let final = vector(8) * 0
let window = 100e-6
let settle = vector(4) * 0
let lowest = vector(4) * 0
let lsb = 0

* DC CURRENT AT EVERY CODE OF THE SEQUENCE
* The operating points take the sources' dc values, and the transient takes their waveforms.
foreach code 0 3 4 7
  let level0 = high * (floor($code) - 2 * floor($code / 2))
  let level1 = high * (floor($code / 2) - 2 * floor($code / 4))
  let level2 = high * floor($code / 4)
  alter VB0 dc = $&level0
  alter VB1 dc = $&level1
  alter VB2 dc = $&level2
  destroy all
  op
  let final[$code] = i(vsense)
end
let lsb = abs(final[7] - final[0]) / 7
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0

* TRANSIENT
destroy all
option method=gear
tran 10n 510u 0 20n
let t = time
let current = i(vsense)
let points = length(t)
let index = vector(points)

* SETTLING OF EACH JUDGED STEP
* The last sample outside 0.5 LSB of the new code's DC current, interpolated to the crossing into the band.
* A step still outside at the end of its window reads the whole window.
let step = 0
while step < 4
  let start = edges[step]
  let goal = final[codes[step]]
  let error = abs(current - goal) / lsb
  let inside = (t ge start) * (t lt start + window)
  let outside = inside * (error gt 0.5)
  let last = vecmax(outside * index)
  let settle[step] = window
  if vecmax(outside) eq 0
    let settle[step] = 0
  end
  if last lt points - 1
    if vecmax(outside) gt 0
      if t[last + 1] lt start + window
        let fraction = (error[last] - 0.5) / (error[last] - error[last + 1])
        let crossing = t[last] + fraction * (t[last + 1] - t[last])
        let settle[step] = crossing - start
      end
    end
  end
  let lowest[step] = vecmin(v(out) + (1 - inside) * 10)
  let step = step + 1
end

* FIGURES
let worst = vecmax(settle) * 1e6
let settle_07 = settle[0] * 1e6
let settle_70 = settle[1] * 1e6
let settle_34 = settle[2] * 1e6
let settle_43 = settle[3] * 1e6
let out_min_07 = lowest[0]
let out_min_70 = lowest[1]
let out_min_34 = lowest[2]
let out_min_43 = lowest[3]
echo t_settle_us = $&worst
echo settle_07_us = $&settle_07
echo settle_70_us = $&settle_70
echo settle_34_us = $&settle_34
echo settle_43_us = $&settle_43
echo out_min_07_v = $&out_min_07
echo out_min_70_v = $&out_min_70
echo out_min_34_v = $&out_min_34
echo out_min_43_v = $&out_min_43
.endc
.end
