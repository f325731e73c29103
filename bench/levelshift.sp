elkora level shifter: delay, power-up state without vddd, static current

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

.control
set num_threads=1
save v(in) v(out) v(vddd) v(vdda) v(out_off) v(out_b_off) vdda#branch vramp#branch
tran 10n $&tstop 0 1u

* the flip time and the static current, each the worse of two, are taken from this record
set wr_vecnames
set wr_singlescale
wrdata levelshift.dat v(in) v(out) v(vddd) v(vdda) i(vdda)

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
