core_startup: output after a 1 ms supply ramp at codes 0, 16 and 31
.include ../spice/elkora_core.sp
.include ../spice/elkora_buffer.sp
.param vdd=1.8 ramp=1m

Vsup vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.include core_drive.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

foreach code 0 16 31
  let bit = 0
  while bit < 5
    let on = floor($code / 2^bit) % 2
    alter rh$&bit = 10e3 + on * 1e15
    alter rl$&bit = 1e15 - on * (1e15 - 10e3)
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
