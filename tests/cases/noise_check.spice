* second simulation of the noise fit: two nfets and a res_high_po at tt, 27 C
{models}
.option num_threads=1
.temp 27

* DEVICES
VD d 0 0.9
VGA ga 0 dc {vgs_a:.6f} ac 1
VSA d da 0
XA da ga 0 0 sky130_fd_pr__nfet_01v8 w={w_a:g} l={l_a:g}
HA na 0 VSA 1
VGB gb 0 dc {vgs_b:.6f} ac 1
VSB d db 0
XB db gb 0 0 sky130_fd_pr__nfet_01v8 w={w_b:g} l={l_b:g}
HB nb 0 VSB 1

* RESISTOR
VR r 0 dc {v_r:g} ac 1
VSR r rs 0
XR rs 0 0 sky130_fd_pr__res_high_po w={w_r:g} l={l_r:g}
HR nr 0 VSR 1

.control
set filetype=binary
op
write check_op.raw i(vsa) i(vsb) i(vsr) @m.xa.msky130_fd_pr__nfet_01v8[gm] @m.xb.msky130_fd_pr__nfet_01v8[gm]
destroy all
noise v(na) VGA dec 5 0.1 1e11
setplot previous
write check_a.raw onoise_spectrum
destroy all
noise v(nb) VGB dec 5 0.1 1e11
setplot previous
write check_b.raw onoise_spectrum
destroy all
noise v(nr) VR dec 5 0.1 1e6
setplot previous
write check_r.raw onoise_spectrum
.endc
.end
