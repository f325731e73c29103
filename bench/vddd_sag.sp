vddd_sag: whole circuit awake, vddd sagging to 0.6 V for 10 us with rst_n low through it, and the wake after it
.include ../spice/elkora_top.sp
.param vdd=1.8 vdd_logic=1.2 cload=5p
.csparam logic_high={vdd_logic}

Vsup vdda 0 {vdd}
Vlogic vddd 0 pwl(0 {vdd_logic} 1 {vdd_logic})

.include whole_circuit_drive.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* times near a breakpoint lie closer than the default nine digits can tell apart
set numdgt=15

* sag: vddd leaves its level at 33.25 us, is at 0.6 V from 34.25 to 44.25 us and back at 45.25 us
* rst_n falls with vddd and is released 0.5 us after it is back, a quarter cycle after a clock
* edge as enable is in the wake bench, so the wake's timing matches that bench. Enable follows
* vddd. The sag's corners fall where the clock is low, so the clock's high level, drawn at the
* ends of each high phase, follows vddd exactly.
let high = logic_high
set high_v = "$&high"
let low = 0.6
let fall_start = 33.25u
let rise_start = 44.25u
let edge_time = 1u
alter @vlogic[pwl] = [ 0 $high_v 33.25u $high_v 34.25u 0.6 44.25u 0.6 45.25u $high_v ]
alter @ven[pwl] = [ 0 0 3.75u 0 3.755u $high_v 33.25u $high_v 34.25u 0.6 44.25u 0.6 45.25u $high_v ]
alter @vrst[pwl] = [ 0 0 1u 0 1.005u $high_v 33.25u $high_v 33.255u 0 45.75u 0 45.755u $high_v ]

* clock at vddd's level, rising edges at 0.5 us + n us as in the drive
let edges = 74
let rises = vector(edges) * 1u + 0.5u
let tops = rises + 5n
let ends = rises + 500n
let down = (tops - fall_start) / edge_time
let down = down * (down gt 0) * (down lt 1) + (down ge 1)
let up = (tops - rise_start) / edge_time
let up = up * (up gt 0) * (up lt 1) + (up ge 1)
let top_level = high - (high - low) * (down - up)
let down = (ends - fall_start) / edge_time
let down = down * (down gt 0) * (down lt 1) + (down ge 1)
let up = (ends - rise_start) / edge_time
let up = up * (up gt 0) * (up lt 1) + (up ge 1)
let end_level = high - (high - low) * (down - up)
let clock = vector(8 * edges + 2)
let edge = 0
while edge < edges
  let clock[8 * edge] = rises[edge]
  let clock[8 * edge + 1] = 0
  let clock[8 * edge + 2] = tops[edge]
  let clock[8 * edge + 3] = top_level[edge]
  let clock[8 * edge + 4] = ends[edge]
  let clock[8 * edge + 5] = end_level[edge]
  let clock[8 * edge + 6] = ends[edge] + 5n
  let clock[8 * edge + 7] = 0
  let edge = edge + 1
end
let clock[8 * edges] = 1
let clock[8 * edges + 1] = 0
alter @vclk[pwl] = clock

* READY rises at 30.5 us, before the sag, and at 72.5 us after it; the run ends 1.25 us later,
* as the wake bench's first wake does
save v(vout) v(xtop.vref) v(ready) v(vddd) v(rst_n) v(xtop.en_bias) v(xtop.en_buf)
* The largest step is 2 ns. With the wake bench's 5 ns the slow corner stopped at the clock
* edge that raises en_bias after the sag (timestep too small).
tran 20n 73.75u 0 2n
let vref = v(xtop.vref)
wrdata vddd_sag.dat v(vout) vref v(ready) v(vddd) v(rst_n) v(xtop.en_bias) v(xtop.en_buf)
.endc
.end
