wake: whole circuit from reset, a first wake, a wake dropped during its count and one 5 us later
.include ../spice/elkora_top.sp
.param vdd=1.8 vdd_logic=1.2 cload=5p

Vsup vdda 0 {vdd}
Vlogic vddd 0 {vdd_logic}

.include whole_circuit_drive.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* times near a breakpoint lie closer than the default nine digits can tell apart
set numdgt=15

* Enable rises a quarter cycle after an edge each time. The first wake runs at the default
* count until READY. With enable low, wake_cycles is set to 1, which the floor raises. The
* second wake is dropped 6 us after its rise, with the buffer slewing, and the third rises 5 us
* later and runs at the floor count until READY.
let logic = @vlogic[dc]
set logic_v = "$&logic"
alter @ven[pwl] = [ 0 0 3.75u 0 3.755u $logic_v 31.75u $logic_v 31.755u 0 33.75u 0 33.755u $logic_v 39.75u $logic_v 39.755u 0 44.75u 0 44.755u $logic_v ]
alter @vw0[pwl] = [ 0 0 32u 0 32.005u $logic_v ]

save v(vout) v(xtop.vref) v(ready) v(enable)
* The largest step is the clock's edge time: with 20 ns, the slow corner stopped on a clock
* edge (timestep too small) at one load or another as the buffer changed.
tran 20n 66u 0 5n
let vref = v(xtop.vref)
wrdata wake.dat v(vout) vref v(ready) v(enable)
.endc
.end
