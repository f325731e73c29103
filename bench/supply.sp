supply: analog supply current in power-down, enabled, after vddd is lost while awake, and with vddd absent
.include ../spice/elkora_top.sp
.param vdd=1.8 vdd_logic=1.2 cload=5p ramp=100u
.csparam ramp={ramp}
.csparam tstop={ramp + 1.1m}
.csparam tfrom={ramp + 1m}

Vsup vdda 0 pwl(0 {vdd} 1 {vdd})
Vlogic vddd 0 pwl(0 {vdd_logic} 1 {vdd_logic})

.include whole_circuit_drive.inc

.control
set num_threads=1
op
let supply = v(vdda)
set supply_v = "$&supply"
let logic = v(vddd)
set logic_v = "$&logic"

* power-down after reset, enabled and settled, then vddd falls to 0 from 40 to 50 us with clk,
* rst_n and enable
* The clock stops low after its edge at 31.5 us, with READY high from 30.5 us, because a
* whole-circuit record with the clock running would take hours.
alter @vclk[pulse] = [ 0 $logic_v 0.5u 5n 5n 495n 1u 32 ]
alter @vlogic[pwl] = [ 0 $logic_v 40u $logic_v 50u 0 ]
alter @vrst[pwl] = [ 0 0 1u 0 1.005u $logic_v 40u $logic_v 50u 0 ]
alter @ven[pwl] = [ 0 0 3.75u 0 3.755u $logic_v 40u $logic_v 50u 0 ]
save i(vsup) v(ready) v(xtop.en_bias) v(xtop.en_buf) v(vddd) v(xtop.xcore.vreg) v(xtop.vref)
* The largest step is 5 ns, as in the wake bench. With 20 ns the slow corner stopped at the
* clock's fall at 2 us (timestep too small).
tran 20n 80u 0 5n
wrdata lost.dat i(vsup) v(ready) v(xtop.en_bias) v(xtop.en_buf) v(vddd)
let vreg_high = vecmax(v(xtop.xcore.vreg))
set vreg_high = "$&vreg_high"
let vreg_low = vecmin(v(xtop.xcore.vreg))
set vreg_low = "$&vreg_low"
let vref_high = vecmax(v(xtop.vref))
set vref_high = "$&vref_high"
let vref_low = vecmin(v(xtop.vref))
set vref_low = "$&vref_low"

* Each meas goes to /dev/null. It prints its result as a figure would be printed, and no current
* may stand in the log before the branch check has passed.
meas tran idd_pd avg i(vsup) from=1.5u to=3.5u > /dev/null
meas tran idd_active avg i(vsup) from=32u to=40u > /dev/null
let idd_pd_na = -idd_pd * 1e9
set idd_pd_na = "$&idd_pd_na"
let idd_active_ua = -idd_active * 1e6
set idd_active_ua = "$&idd_active_ua"

* vddd lost: the current counts only with both enables below 10 % of vdda over its window
* In a 200 us record the current from 60 to 80 us was within 0.3 % of the one from 170 to
* 200 us at tt and fast (3.3 V), so the record ends at 80 us.
meas tran idd_lost avg i(vsup) from=60u to=80u > /dev/null
meas tran bias_left max v(xtop.en_bias) from=60u to=80u > /dev/null
meas tran buf_left max v(xtop.en_buf) from=60u to=80u > /dev/null
let enables_left = (bias_left ge 0.1 * $supply_v) + (buf_left ge 0.1 * $supply_v)
set enables_left = "$&enables_left"
set bias_left = "$&bias_left"
set buf_left = "$&buf_left"
let idd_vddd_lost_na = -idd_lost * 1e9
set idd_vddd_lost_na = "$&idd_vddd_lost_na"

* vddd held at 0 with its inputs low while vdda ramps
* The current is taken 1 ms after the ramp. Before that the core's kick capacitors still carry
* its start-up, several nanoamperes at 100 us.
* The clock is held at 0 by a flat pwl, because a pulse of zero height still sets a breakpoint at
* every edge and the start-up below would run in steps of 0.5 us.
alter @vlogic[pwl] = [ 0 0 1 0 ]
alter @vclk[pwl] = [ 0 0 1 0 ]
alter @vrst[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vsup[pwl] = [ 0 0 $&ramp $supply_v 1 $supply_v ]
tran 100n $&tstop 0 200n
meas tran idd_off avg i(vsup) from=$&tfrom to=$&tstop > /dev/null
let idd_no_vddd_na = -idd_off * 1e9
set idd_no_vddd_na = "$&idd_no_vddd_na"

* branch check
* The first run starts from the operating point, which must hold the core on its working branch.
* Its VREG and VREF, from the operating point to the end of the run, must lie within 20 mV and
* 5 mV of the end of a 1.5 s start-up of the same circuit from a 1 ms vdda ramp with vddd still
* at 0. At slow, VREF still moves 0.3 mV over the start-up's last 0.5 s.
alter @vsup[pwl] = [ 0 0 1m $supply_v 2 $supply_v ]
tran 1m 1.5 0 5m
let last = length(time) - 1
let vreg_end = v(xtop.xcore.vreg)[last]
let vref_end = v(xtop.vref)[last]
let branch_ok = (abs($vreg_high - vreg_end) le 0.02) * (abs($vreg_low - vreg_end) le 0.02)
let branch_ok = branch_ok * (abs($vref_high - vref_end) le 0.005) * (abs($vref_low - vref_end) le 0.005)
let early = last
while time[early] > 1
  let early = early - 1
end
let vref_drift = vref_end - v(xtop.vref)[early]
echo "branch_ok = $&branch_ok"
echo "first run: vreg $vreg_low to $vreg_high V, vref $vref_low to $vref_high V"
echo "start-up's end: vreg $&vreg_end V, vref $&vref_end V, vref moved $&vref_drift V over its last 0.5 s"
if branch_ok eq 1
  echo "idd_pd_na = $idd_pd_na"
  echo "idd_active_ua = $idd_active_ua"
  echo "idd_no_vddd_na = $idd_no_vddd_na"
  if $enables_left eq 0
    echo "idd_vddd_lost_na = $idd_vddd_lost_na"
  else
    echo "enables still on 10 us after vddd reached 0: en_bias $bias_left V, en_buf $buf_left V"
  end
end
.endc
.end
