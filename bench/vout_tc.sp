vout_tc: buffered output against temperature at each of the 32 trim codes
.include ../spice/elkora_core.sp
.include ../spice/elkora_bias.sp
.include ../spice/elkora_buffer.sp
.param vdd=1.8

Vsup vdda 0 {vdd}
Xcore vdda 0 vref tn4 tn3 tn2 tn1 tn0 elkora_core
Xbias vdda 0 en en_b nbias elkora_bias
Xbuf vdda 0 en en_b en en_b nbias vref vout elkora_buffer
Cload vout 0 5p

* trim pins held to a rail through 10k; alter picks the rail
Rh4 vdda tn4 10k
Rl4 tn4 0 1e15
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

* The bias start-up acts on an enable edge, so its zero-current state is also a dc solution.
* Every node of the bias generator and the buffer is started at its running level, as in the
* buffer_pm bench, and the core's output near its own: with the bias gate alone, the first point
* of one code converged by no method at two of the 20 mismatch samples.
.include buffer_running.inc
.nodeset v(vref)=0.2 v(vout)=0.2
.option itl1=1000

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vref) v(vout)

* A point that Newton, gmin and source stepping all miss must stop the run. The transient
* fallback is switched off, because it returns an unsettled state and can leave the bias loop
* at zero current.
optran 1 1 1 0 10u 0

* KLU in place of Sparse. Near 0 C the core's leak node hangs on the dummy well's leakage alone,
* and with Sparse its Newton steps kept jumping by about 0.2 mV, so 6 of 20 mismatch samples
* stopped there. On the codes where both converged, the two agreed within 0.5 uV.
option klu

* The loop's vectors live in an empty plot in place of an operating point's, because the
* operating point did not converge at the slow corner's 0 C.
setplot new
set home = $curplot

let code = 0
while code < 32
  let bit = 0
  while bit < 5
    let on = floor(code / 2^bit) % 2
    alter rh$&bit = 10e3 + on * 1e15
    alter rl$&bit = 1e15 - on * (1e15 - 10e3)
    let bit = bit + 1
  end
  set name = vout_tc_$&code
  * The sweep starts hot, because from 0 C the first point of some codes converged by no method.
  dc temp 70 0 -5
  wrdata $name v(vref) v(vout)
  destroy dc1
  setplot $home
  let code = code + 1
end
.endc
.end
