elkora level shifter: delay, state without vddd, drop-off and drop-out, static current

.param vdd=1.8 vdd_logic=1.2 ramp=1m
.csparam tstop={ramp + 100u}
.csparam tsettled={ramp + 90u}

* flip case
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd_logic}
Vin drive 0 PULSE(0 {vdd_logic} 1u 1n 1n 2u 20u)
Rin drive in 1k
Xshift vddd vdda 0 in out out_b elkora_levelshift
* gate loads of the bias and buffer enables
Cout out 0 20f
Coutb out_b 0 20f

* power-up case: vdda ramps while vddd is held at 0
Vramp vdda_ramp 0 PWL(0 0 {ramp} {vdd})
Vddd_off vddd_off 0 0
Rin_off in_off 0 1k
Xramp vddd_off vdda_ramp 0 in_off out_off out_b_off elkora_levelshift
Cout_off out_off 0 20f
Coutb_off out_b_off 0 20f

* no vddd at the ends and the middle of the vdda range, each started enabled
Vdda15 vdda15 0 1.5
Vdda18 vdda18 0 1.8
Vdda33 vdda33 0 3.3
Xoff15 vddd_off vdda15 0 in_off off15 off15_b elkora_levelshift
Xoff18 vddd_off vdda18 0 in_off off18 off18_b elkora_levelshift
Xoff33 vddd_off vdda33 0 in_off off33 off33_b elkora_levelshift
.nodeset v(xoff15.x)=0 v(xoff15.y)=1.5 v(off15)=1.5 v(off15_b)=0
.nodeset v(xoff18.x)=0 v(xoff18.y)=1.8 v(off18)=1.8 v(off18_b)=0
.nodeset v(xoff33.x)=0 v(xoff33.y)=3.3 v(off33)=3.3 v(off33_b)=0

* drop-off: both enables on, then vddd falls to 0 in 100 ns with the inputs following it
* own vdda source, so that the flip case's supply current is the flip instance's alone
Vdda_drop vdda_drop 0 {vdd}
Vddd_drop vddd_drop 0 PWL(0 {vdd_logic} 10u {vdd_logic} 10.1u 0)
Xdrop_bias vddd_drop vdda_drop 0 vddd_drop drop_bias drop_bias_b elkora_levelshift
Xdrop_buf vddd_drop vdda_drop 0 vddd_drop drop_buf drop_buf_b elkora_levelshift
Cdrop_bias drop_bias 0 20f
Cdrop_buf drop_buf 0 20f

* drop-out: enabled, vddd falls slowly to 0 over 100 us
Vddd_slow vddd_slow 0 PWL(0 {vdd_logic} 20u {vdd_logic} 120u 0)
Xslow vddd_slow vdda_drop 0 vddd_slow out_slow out_slow_b elkora_levelshift
Cslow out_slow 0 20f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

op
wrdata levelshift_off.dat v(off15) v(off18) v(off33)

save v(in) v(out) v(vddd) v(vdda) v(out_off) v(out_b_off) vdda#branch vramp#branch
save v(vdda_drop) v(vddd_drop) v(drop_bias) v(drop_buf) v(vddd_slow) v(out_slow)
tran 10n $&tstop 0 1u

* the flip time and the static current, each the worse of two, are taken from this record
wrdata levelshift.dat v(in) v(out) v(vddd) v(vdda) i(vdda)
wrdata levelshift_drop.dat v(vdda_drop) v(vddd_drop) v(drop_bias) v(drop_buf) v(vddd_slow) v(out_slow)

let out_end = -1
let out_b_end = -1
meas tran out_end find v(out_off) at=$&tsettled
meas tran out_b_end find v(out_b_off) at=$&tsettled
echo "out_off_v = $&out_end"
echo "out_b_off_v = $&out_b_end"

* supply current of the shifter without vddd, both outputs settled
let idd_off = 1
meas tran idd_off find vramp#branch at=$&tsettled
let idd_off_pa = abs(idd_off) * 1e12
echo "idd_off_pa = $&idd_off_pa"
.endc

.end
