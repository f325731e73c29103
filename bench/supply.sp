supply: analog supply current in power-down, enabled, and with vddd absent
.include ../spice/elkora_top.sp
.param vdd=1.8 vdd_logic=1.2

Vsup vdda 0 pwl(0 {vdd} 1 {vdd})
Vlogic vddd 0 pwl(0 {vdd_logic} 1 {vdd_logic})

Xtop vdda vddd 0 vout tn4 tn3 tn2 tn1 tn0 clk rst_n enable wc5 wc4 wc3 wc2 wc1 wc0 ready elkora_top
Cload vout 0 5p

* code 16: unit 4 on
Rt4 tn4 0 10k
Rt3 tn3 vdda 10k
Rt2 tn2 vdda 10k
Rt1 tn1 vdda 10k
Rt0 tn0 vdda 10k

* wake_cycles = 0 selects the default count
Rw5 wc5 0 10k
Rw4 wc4 0 10k
Rw3 wc3 0 10k
Rw2 wc2 0 10k
Rw1 wc1 0 10k
Rw0 wc0 0 10k

* 1 MHz clock with rising edges at 0.5 us + n us; enable 250 ns after the edge at 3.5 us
Vclk clk_src 0 pulse(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd_logic})
Rrst rst_src rst_n 1k
Ven enable_src 0 pwl(0 0 3.75u 0 3.755u {vdd_logic})
Ren enable_src enable 1k
Cready ready 0 5f

* wire and driver capacitance of the logic inputs
Cw5 wc5 0 50f
Cw4 wc4 0 50f
Cw3 wc3 0 50f
Cw2 wc2 0 50f
Cw1 wc1 0 50f
Cw0 wc0 0 50f
Cclk clk 0 20f
Crst rst_n 0 20f
Cen enable 0 20f

* the default charge tolerance (10 fC) is larger than the whole charge of a standard-cell node,
* and the runs stalled at clock edges (timestep too small) until it was lowered to 0.01 fC
* with a higher iteration limit
.option chgtol=1e-17 itl4=100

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

* vddd held at 0 with its inputs low while vdda ramps in 100 us
alter @vlogic[pwl] = [ 0 0 1 0 ]
alter @vclk[pulse] = [ 0 0 0.5u 5n 5n 495n 1u ]
alter @vrst[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vsup[pwl] = [ 0 0 100u $supply_v 1 $supply_v ]
tran 100n 250u 0 200n
meas tran idd_off avg i(vsup) from=200u to=250u
let idd_no_vddd_na = -idd_off * 1e9
echo "idd_no_vddd_na = $&idd_no_vddd_na"
.endc
.end
