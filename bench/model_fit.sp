model_fit: core operating points that the model is fitted to
.include header.spice
.include cells.spice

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

* code 0: every unit off
dc temp 0 70 35
wrdata fit_code_0 v(vref) v(xcore.vbot) v(xcore.vreg)
destroy all

* code 31: every unit on
let bit = 0
while bit < 5
  alter rh$&bit = 1e15
  alter rl$&bit = 10e3
  let bit = bit + 1
end
dc temp 0 70 35
wrdata fit_code_31 v(vref) v(xcore.vbot) v(xcore.vreg)
destroy all

* line gain at 27 C and code 16
let bit = 0
while bit < 4
  alter rh$&bit = 10e3
  alter rl$&bit = 1e15
  let bit = bit + 1
end
option temp=27
dc vsup 1.5 3.3 0.3
wrdata fit_line v(vref) v(xcore.vreg)
.endc
.end
