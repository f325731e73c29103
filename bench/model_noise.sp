model_noise: output noise density of the core and the buffer at code 16
.include header.spice
.include cells.spice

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

.nodeset v(xbias.ngate)=0.6
.option itl1=1000

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(vout) vsup dec 20 0.1 10
setplot noise1
wrdata noise_density onoise_spectrum
.endc
.end
