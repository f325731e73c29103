core_ls: output against supply at each of the 32 trim codes
.include ../spice/elkora_core.sp
.include ../spice/elkora_buffer.sp
.param vdd=1.8

Vsup vdda 0 dc {vdd} pwl(0 0 1m {vdd})
.include core_drive.inc
.include core_nodesets.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Sparse's pivots leave the first point of a sweep at the loop's zero-current state or on a
* second branch at 0 C, depending on the order of the devices in the netlist; KLU does not
option klu
op

let code = 0
while code < 32
  let bit = 0
  while bit < 5
    let on = floor(code / 2^bit) % 2
    alter rh$&bit = 10e3 + on * 1e15
    alter rl$&bit = 1e15 - on * (1e15 - 10e3)
    let bit = bit + 1
  end
  set name = core_ls_$&code
  dc vsup 1.5 3.3 0.05
  wrdata $name v(vref) v(xcore.vreg)
  destroy dc1
  setplot op1
  let code = code + 1
end
.endc
.end
