core_startup: output after a 1 ms supply ramp at codes 0, 16 and 31
.include ../spice/elkora_core.sp
.include ../spice/elkora_buffer.sp
.param vdd=1.8

Vsup vdda 0 dc {vdd} pwl(0 0 1m {vdd})
Xcore vdda 0 vref tn4 tn3 tn2 tn1 tn0 elkora_core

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

* next stage: the buffer, powered down
Xbuf vdda 0 0 vdda nbias vref vout elkora_buffer
Rnb vdda nbias 1e12
Cout vout 0 5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

foreach code 0 16 31
  let on = vector(5)
  let bit = 0
  while bit < 5
    let on[bit] = floor($code / 2^bit) % 2
    let bit = bit + 1
  end
  let bit = 0
  while bit < 5
    alter rh$&bit = 10e3 + on[bit] * 1e15
    alter rl$&bit = 1e15 - on[bit] * (1e15 - 10e3)
    let bit = bit + 1
  end
  op
  let final = v(vref)
  echo $&final > core_startup_final_$code
  tran 1m 2.5 0 5m
  wrdata core_startup_$code v(vref)
  destroy all
end
.endc
.end
