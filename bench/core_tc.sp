core_tc: output against temperature at each of the 32 trim codes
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
let supply = v(vdda)
set supply_v = "$&supply"

let code = 0
while code < 32
  let bit = 0
  while bit < 5
    let on = floor(code / 2^bit) % 2
    alter rh$&bit = 10e3 + on * 1e15
    alter rl$&bit = 1e15 - on * (1e15 - 10e3)
    let bit = bit + 1
  end
  set name = core_tc_$&code
  dc temp 0 70 5
  wrdata $name v(vref) v(xcore.vreg)
  destroy dc1
  setplot op1
  let code = code + 1
end

* code 16 again with abstol and gmin ten times lower
* The core's loop also balances at zero current, and at 0 C Newton's last step to the lower
* gmin stalls or passes with the order of the devices in the netlist. So this point and the two
* below are each the end of a 50 s transient from a 1 ms supply ramp, which the core settles in
* under a second. The transient operating point holds vsup at its pwl value at time zero, so the
* start-up ramp of the nodeset include is taken out first.
alter @vsup[pwl] = [ 0 $supply_v 1 $supply_v ]
alter rh4 = 1e15
alter rl4 = 10e3
alter rh3 = 10e3
alter rl3 = 1e15
alter rh2 = 10e3
alter rl2 = 1e15
alter rh1 = 10e3
alter rl1 = 1e15
alter rh0 = 10e3
alter rl0 = 1e15
optran 0 0 0 10m 50 1m
op
wrdata core_tc_coarse v(vref) v(xcore.vreg)
option abstol=1e-16 gmin=1e-17
op
wrdata core_tc_fine v(vref) v(xcore.vreg)

* code 16 at 70 C with and without the n-well to substrate diodes
option abstol=1e-15 gmin=1e-16 temp=70
op
wrdata core_tc_hot v(vref) v(xcore.vreg)
alterparam elkora_core wells=1e-6
reset
alter @vsup[pwl] = [ 0 $supply_v 1 $supply_v ]
optran 0 0 0 10m 50 1m
option klu temp=70
alter rh4 = 1e15
alter rl4 = 10e3
op
wrdata core_tc_bare v(vref) v(xcore.vreg)
.endc
.end
