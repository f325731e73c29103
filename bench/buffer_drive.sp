elkora buffer: output drive and slew rate into 10 pF

.param vdd=1.8
.param cload=10p

Vdda vdda 0 {vdd}

* bias and buffer enabled through the level shifter's output impedance
Ven en_drive 0 {vdd}
Venb en_b_drive 0 0
Ren en_drive en 1k
Renb en_b_drive en_b 1k

Xbias vdda 0 en en_b nbias elkora_bias

* input from a stiff source at the core's level, 100 mV up at 2 us and back at 22 us
Vin inp 0 pwl(0 0.2 2u 0.2 2.001u 0.3 22u 0.3 22.001u 0.2)

Xbuf vdda 0 en en_b en en_b nbias inp vout elkora_buffer
Cload vout 0 {cload}

* positive current is drawn from vout
Iload vout 0 0

* every node started at its running level, as in the buffer_pm bench
.include buffer_running.inc
.nodeset v(vout)=0.2
.option itl1=1000

.control
set num_threads=1
save v(vout)

* no transient fallback: a point that the steppings miss stops the bench
optran 1 1 1 0 10u 0

* Each analysis opens its own plot, so the figures are kept in vectors made beforehand.
let converged = 1
let source_ua = 0
let sink_ua = 0
let slew_up = 0
let slew_down = 0

* sourcing: load current at which vout has fallen 10 mV below its unloaded value
dc iload 0 8u 2n
if $sim_status = 0
  let level = v(vout)[0] - 0.01
  let source_a = 0
  meas dc source_a when v(vout)=level fall=1
  let source_ua = source_a * 1e6
else
  let converged = 0
end

* sinking: current pushed into vout at which it has risen 10 mV
dc iload 0 -20m -5u
if $sim_status = 0
  let level = v(vout)[0] + 0.01
  let sink_a = 0
  meas dc sink_a when v(vout)=level rise=1
  let sink_ua = -sink_a * 1e6
else
  let converged = 0
end

* slew: 10 % to 90 % of the output's own swing on each input step
tran 5n 42u 0 5n
if $sim_status = 0
  let low = 0
  let high = 0
  let back = 0
  meas tran low find v(vout) at=1.9u
  meas tran high find v(vout) at=21.9u
  meas tran back find v(vout) at=41.9u
  let rise_10 = low + 0.1 * (high - low)
  let rise_90 = low + 0.9 * (high - low)
  let fall_10 = high - 0.1 * (high - back)
  let fall_90 = high - 0.9 * (high - back)
  let up_10 = 0
  let up_90 = 0
  let down_10 = 0
  let down_90 = 0
  meas tran up_10 when v(vout)=rise_10 rise=1 from=2u
  meas tran up_90 when v(vout)=rise_90 rise=1 from=2u
  meas tran down_10 when v(vout)=fall_10 fall=1 from=22u
  meas tran down_90 when v(vout)=fall_90 fall=1 from=22u
  if high - low > 0.05 and high - back > 0.05 and up_10 > 2u and up_90 > up_10 and down_10 > 22u and down_90 > down_10
    let slew_up = 0.8 * (high - low) / (up_90 - up_10) / 1e6
    let slew_down = 0.8 * (high - back) / (down_90 - down_10) / 1e6
  end
else
  let converged = 0
end

echo "op_converged = $&converged"
if converged = 1 and source_ua > 0 and sink_ua > 0 and slew_up > 0 and slew_down > 0
  echo "source_ua = $&source_ua"
  echo "sink_ua = $&sink_ua"
  echo "slew_up_v_per_us = $&slew_up"
  echo "slew_down_v_per_us = $&slew_down"
else
  echo "drive measurement failed"
end
.endc

.end
