model_noise: output noise density of the core and the buffer at code 16
.include header.spice
.include cells.spice

Vsup vdda 0 dc {vdd} pwl(0 0 1m {vdd}) ac 1
Xcore vdda 0 vref tn4 tn3 tn2 tn1 tn0 elkora_core
Xbias vdda 0 en en_b nbias elkora_bias
Xbuf vdda 0 en en_b en en_b nbias vref vout elkora_buffer
Cload vout 0 5p

* code 16: trim pins held to a rail through 10k
Rh4 vdda tn4 1e15
Rl4 tn4 0 10k
Rh3 vdda tn3 10k
Rl3 tn3 0 1e15
Rh2 vdda tn2 10k
Rl2 tn2 0 1e15
Rh1 vdda tn1 10k
Rl1 tn1 0 1e15
Rh0 vdda tn0 10k
Rl0 tn0 0 1e15

* enables held by the level shifter's output devices
Ren vdda en 10k
Renb en_b 0 10k

* every node of the bias generator and the buffer at its running level, as in the buffer_pm bench,
* and the core at its own working point
.include buffer_running.inc
.include core_nodesets.inc
.nodeset v(vout)=0.2
* Sparse's default pivots let Newton cycle on the core's replica-well node (leak) by 0.1 mV at
* one mismatch sample; a larger relative pivot threshold converges it
.option itl1=1000 pivrel=0.1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* no transient fallback: a point that the steppings miss writes no record and fails the model bench
optran 1 1 1 0 10u 0
op
if $sim_status ne 0
  echo "Error: operating point not converged"
  quit 1
end
wrdata noise_op v(vref) v(xcore.vreg)
noise v(vout) vsup dec 20 0.1 10
if $sim_status ne 0
  echo "Error: operating point not converged"
  quit 1
end
setplot noise1
wrdata noise_density onoise_spectrum
.endc
.end
