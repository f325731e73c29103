noise: buffered output noise from 0.1 to 10 Hz, core, bias and buffer enabled
.include ../spice/elkora_core.sp
.include ../spice/elkora_bias.sp
.include ../spice/elkora_buffer.sp
.param vdd=1.8

Vsup vdda 0 {vdd} ac 1
Xcore vdda 0 vref tn4 tn3 tn2 tn1 tn0 elkora_core
Xbias vdda 0 en en_b nbias elkora_bias
Xbuf vdda 0 en en_b nbias vref vout elkora_buffer
Cload vout 0 5p

* code 16
Rt4 tn4 0 10k
Rt3 tn3 vdda 10k
Rt2 tn2 vdda 10k
Rt1 tn1 vdda 10k
Rt0 tn0 vdda 10k

* enables held by the level shifter's output devices
Ren vdda en 10k
Renb en_b 0 10k

* the bias start-up acts on an enable edge, so its zero-current state is also a dc solution
.nodeset v(xbias.ngate)=0.6
.option itl1=1000

.control
set num_threads=1
noise v(vout) vsup dec 20 0.1 10
setplot noise2
let vn_uv_rms = onoise_total * 1e6
echo "vn_uv_rms = $&vn_uv_rms"
.endc
.end
