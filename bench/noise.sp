noise: buffered output noise from 0.1 to 10 Hz, core, bias and buffer enabled
.include ../spice/elkora_core.sp
.include ../spice/elkora_bias.sp
.include ../spice/elkora_buffer.sp
.param vdd=1.8

Vsup vdda 0 {vdd} ac 1
Xcore vdda 0 vref tn4 tn3 tn2 tn1 tn0 elkora_core
Xbias vdda 0 en en_b nbias elkora_bias
Xbuf vdda 0 en en_b en en_b nbias vref vout elkora_buffer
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

* The bias start-up acts on an enable edge, so its zero-current state is also a dc solution, and
* at ss and 0 C Newton diverges from a cold start. Every node of the bias generator and the buffer
* is started at its running level, as in the buffer_pm bench, and the core's output near its own.
.include buffer_running.inc
.nodeset v(vref)=0.2 v(vout)=0.2
* Sparse's default pivots let Newton cycle on the core's replica-well node (leak) by 0.1 mV at
* one mismatch sample; a larger relative pivot threshold converges it
.option itl1=1000 pivrel=0.1

.control
set num_threads=1

* A transient operating point would leave the core far from its level, so the fallback is
* switched off and a point that the steppings miss stops the bench.
optran 1 1 1 0 10u 0
noise v(vout) vsup dec 20 0.1 10
if $sim_status = 0
  echo "op_converged = 1"
  setplot noise2
  let vn_uv_rms = onoise_total * 1e6
  echo "vn_uv_rms = $&vn_uv_rms"
else
  echo "op_converged = 0"
end
.endc
.end
