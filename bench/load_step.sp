load_step: whole circuit awake at code 16 and the default count, 1 uA drawn from vout for 10 us
.include ../spice/elkora_top.sp
.param vdd=1.8 vdd_logic=1.2 cload=10p

Vsup vdda 0 {vdd}
Vlogic vddd 0 {vdd_logic}

.include whole_circuit_drive.inc

* sampling load through an ammeter, 10 ns edges at 40 us and 50 us
Vload vout vload 0
Iload vload 0 pwl(0 0 40u 0 40.01u 1u 50u 1u 50.01u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

* The clock is stopped low after its edge at 32.5 us, two cycles after READY rises at the
* default count. The sequencer is idle from there with enable high, and the run no longer takes
* small steps at every clock edge. The edges before it are those of the drive's pulse source.
let logic = @vlogic[dc]
let edges = 33
let clock = vector(8 * edges + 2)
let edge = 0
while edge < edges
  let rise = 0.5u + edge * 1u
  let clock[8 * edge] = rise
  let clock[8 * edge + 1] = 0
  let clock[8 * edge + 2] = rise + 5n
  let clock[8 * edge + 3] = logic
  let clock[8 * edge + 4] = rise + 500n
  let clock[8 * edge + 5] = logic
  let clock[8 * edge + 6] = rise + 505n
  let clock[8 * edge + 7] = 0
  let edge = edge + 1
end
let clock[8 * edges] = 1
let clock[8 * edges + 1] = 0
alter @vclk[pwl] = clock

* only the last 28 us are kept: 6 us of settled output, the load and the release
save v(vout) v(ready) i(vload)
tran 20n 62u 34u 5n
wrdata load_step.dat v(vout) v(ready) i(vload)
.endc
.end
