model_compare: the core over temperature at the code that the model picks
.include header.spice
.include cells.spice
.include code.inc

Vsup vdda 0 dc {vdd} pwl(0 0 1m {vdd})
Xcore vdda 0 vref tn4 tn3 tn2 tn1 tn0 elkora_core

* trim pins held to a rail through 10k
Rh4 vdda tn4 {10k + bit4 * 1e15}
Rl4 tn4 0 {1e15 - bit4 * (1e15 - 10k)}
Rh3 vdda tn3 {10k + bit3 * 1e15}
Rl3 tn3 0 {1e15 - bit3 * (1e15 - 10k)}
Rh2 vdda tn2 {10k + bit2 * 1e15}
Rl2 tn2 0 {1e15 - bit2 * (1e15 - 10k)}
Rh1 vdda tn1 {10k + bit1 * 1e15}
Rl1 tn1 0 {1e15 - bit1 * (1e15 - 10k)}
Rh0 vdda tn0 {10k + bit0 * 1e15}
Rl0 tn0 0 {1e15 - bit0 * (1e15 - 10k)}

* next stage: the buffer, powered down
Xbuf vdda 0 0 vdda 0 vdda nbias vref vout elkora_buffer
Rnb vdda nbias 1e12
Cout vout 0 5p

.include core_nodesets.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Sparse's pivots leave the first point of a sweep at the loop's zero-current state or on a
* second branch at 0 C, depending on the order of the devices in the netlist; KLU does not
option klu
dc temp 0 70 5
wrdata compare v(vref) v(xcore.vreg)
.endc
.end
