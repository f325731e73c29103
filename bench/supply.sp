supply: analog supply current in power-down, enabled, and with vddd absent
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
save i(vsup)

* power-down after reset, then enabled and settled
tran 20n 40u 0 20n
meas tran idd_pd avg i(vsup) from=1.5u to=3.5u
meas tran idd_active avg i(vsup) from=32u to=40u
let idd_pd_na = -idd_pd * 1e9
let idd_active_ua = -idd_active * 1e6
echo "idd_pd_na = $&idd_pd_na"
echo "idd_active_ua = $&idd_active_ua"

* vddd held at 0 with its inputs low while vdda ramps
* The current is taken 1 ms after the ramp. Before that the core's kick capacitors still carry
* its start-up, several nanoamperes at 100 us.
alter @vlogic[pwl] = [ 0 0 1 0 ]
alter @vclk[pulse] = [ 0 0 0.5u 5n 5n 495n 1u ]
alter @vrst[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vsup[pwl] = [ 0 0 $&ramp $supply_v 1 $supply_v ]
tran 100n $&tstop 0 200n
meas tran idd_off avg i(vsup) from=$&tfrom to=$&tstop
let idd_no_vddd_na = -idd_off * 1e9
echo "idd_no_vddd_na = $&idd_no_vddd_na"
.endc
.end
