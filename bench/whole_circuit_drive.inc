* the whole circuit as the wake and supply benches drive it: the load, code 16,
* the default wake count, clock, reset and enable through 1 kohm, and the logic pins' loads
* (both benches give vdda, vddd and the parameters vdd, vdd_logic and cload)

Xtop vdda vddd 0 vout tn4 tn3 tn2 tn1 tn0 clk rst_n enable wc5 wc4 wc3 wc2 wc1 wc0 ready elkora_top
Cload vout 0 {cload}

* code 16: unit 4 on
Rt4 tn4 0 10k
Rt3 tn3 vdda 10k
Rt2 tn2 vdda 10k
Rt1 tn1 vdda 10k
Rt0 tn0 vdda 10k

* wake_cycles = 0 selects the default count; the wake bench drives wc0 to change it
Rw5 wc5 0 10k
Rw4 wc4 0 10k
Rw3 wc3 0 10k
Rw2 wc2 0 10k
Rw1 wc1 0 10k
Vw0 wc0_src 0 pwl(0 0 1 0)
Rw0 wc0_src wc0 10k

* 1 MHz clock with rising edges at 0.5 us + n us; enable 250 ns after the edge at 3.5 us
Vclk clk_src 0 pulse(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd_logic})
Rrst rst_src rst_n 1k
Ven enable_src 0 pwl(0 0 3.75u 0 3.755u {vdd_logic})
Ren enable_src enable 1k
Cready ready 0 5f

* wire and driver capacitance of the logic inputs and the trim straps
Ct4 tn4 0 50f
Ct3 tn3 0 50f
Ct2 tn2 0 50f
Ct1 tn1 0 50f
Ct0 tn0 0 50f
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
* and the runs stalled at clock and enable edges (timestep too small) until it was lowered to
* 1 aC with a higher iteration limit
.option chgtol=1e-18 itl4=100

