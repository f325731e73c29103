wake: whole circuit from reset, enable a quarter cycle after a clock edge, 5 pF
.include ../spice/elkora_top.sp
.param vdd=1.8 vdd_logic=1.2

Vsup vdda 0 {vdd}
Vlogic vddd 0 {vdd_logic}

.include whole_circuit_drive.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(xtop.vref) v(ready) v(enable)
tran 20n 40u 0 20n
let vref = v(xtop.vref)
wrdata wake.dat v(vout) vref v(ready) v(enable)
.endc
.end
