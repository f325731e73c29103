elkora bias: start-up current on two enables and on supply ramps with enable held high

.param vdd=1.8

* supplies: the load has its own so that vdda carries the bias alone
Vdda vdda 0 PWL(0 {vdd} 1 {vdd})
Vload vdda_load 0 PWL(0 {vdd} 1 {vdd})

* two enables, 10 ns edges through the level shifter's output impedance
Ven en_drive 0 PWL(0 0 2u 0 2.01u {vdd} 12u {vdd} 12.01u 0 22u 0 22.01u {vdd})
Venb en_b_drive 0 PWL(0 {vdd} 2u {vdd} 2.01u 0 12u 0 12.01u {vdd} 22u {vdd} 22.01u 0)
Ren en_drive en 1k
Renb en_b_drive en_b 1k

Xbias vdda 0 en en_b nbias elkora_bias

* buffer as the load, enabled 3 us after the bias as the sequencer does, and disabled with it
* Its enable closes the supply switch of the tail and the output source, whose gates hang on nbias,
* and swings the current from within 1 % of final to 2.0 to 2.8 times final within about 6 ns.
* The precharge's gates on nbias load the start-up from the bias enable on.
* Its disable pulls nbias back up within the enable edge, so the pin current is disturbed before en crosses half supply.
Venbuf en_buf_drive 0 PWL(0 0 5u 0 5.01u {vdd} 12u {vdd} 12.01u 0 25u 0 25.01u {vdd})
Venbufb en_buf_b_drive 0 PWL(0 {vdd} 5u {vdd} 5.01u 0 12u 0 12.01u {vdd} 25u {vdd} 25.01u 0)
Renbuf en_buf_drive en_buf 1k
Renbufb en_buf_b_drive en_buf_b 1k
vibias nbias_load nbias 0

* core output: 2.5 pF on a gigaohm node
Vcore core 0 0.2
Rcore core inp 1g
Ccore inp 0 2.5p

Xbuf vdda_load 0 en en_b en_buf en_buf_b nbias_load inp vout elkora_buffer
Cload vout 0 5p

.control
set num_threads=1
save v(en) v(vdda) vibias#branch vdda#branch
tran 5n 32u

set wr_vecnames
set wr_singlescale
set numdgt=15
wrdata bias_start.dat v(en) i(vibias)

* start at 1 A so that a failed measure stands out
let ibias = 1
let idd = 1
let idd_off = 1
let ibias_off = 1
meas tran ibias avg i(vibias) from=31u to=32u
meas tran idd avg vdda#branch from=31u to=32u
meas tran idd_off avg vdda#branch from=1.7u to=1.9u
meas tran ibias_off avg i(vibias) from=1.7u to=1.9u
let ibias_ua = ibias * 1e6
let idd_bias_ua = (ibias - idd) * 1e6
let idd_off_na = (ibias_off - idd_off) * 1e9

echo "ibias_ua = $&ibias_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_off_na = $&idd_off_na"

* the bias generator's own start: one enable with the buffer's enable held off, so the current
* that it settles to is its own and not the one that the buffer's supply switch later sets
let supply = v(vdda)[0]
set supply_v = "$&supply"
alter @ven[pwl] = [ 0 0 2u 0 2.01u $supply_v ]
alter @venb[pwl] = [ 0 $supply_v 2u $supply_v 2.01u 0 ]
alter @venbuf[pwl] = [ 0 0 1 0 ]
alter @venbufb[pwl] = [ 0 $supply_v 1 $supply_v ]
tran 5n 22u
wrdata bias_start_own.dat v(en) i(vibias)

* enable and the buffer's enable held high while both supplies ramp from 0
alter @venb[pwl] = [ 0 0 1 0 ]
alter @venbufb[pwl] = [ 0 0 1 0 ]
foreach ramp 1u 1m
  alter @vdda[pwl] = [ 0 0 $ramp $supply_v ]
  alter @vload[pwl] = [ 0 0 $ramp $supply_v ]
  alter @ven[pwl] = [ 0 0 $ramp $supply_v ]
  alter @venbuf[pwl] = [ 0 0 $ramp $supply_v ]
  let step = 5n + $ramp / 1e4
  let stop = $ramp + 20u
  tran $&step $&stop
  wrdata bias_start_ramp_$ramp v(vdda) i(vibias)
end
.endc

.end
