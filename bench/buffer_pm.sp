elkora buffer: loop gain and phase margin

.param vdd=1.8
.param cload=5p

Vdda vdda 0 {vdd}

* enables held on through the level shifter's output impedance
Ven en_drive 0 {vdd}
Venb en_b_drive 0 0
Ren en_drive en 1k
Renb en_b_drive en_b 1k

Xbias vdda 0 en en_b nbias elkora_bias

* core output: 2.5 pF on a gigaohm node, excited through it
Vcore core 0 0.2 ac 1
Rcore core inp 1g
Ccore inp 0 2.5p

Xbuf vdda 0 en en_b en en_b nbias inp vout elkora_buffer
Cload vout 0 {cload}

* The bias loop also has a zero-current state in DC, and the PSP models limit no Newton step, so
* from a cold start the buffer's nodes run off to kilovolts at ss and 0 C. Every node of the bias
* generator and the buffer is therefore started at its running level: the start-up comparator
* (idle) low, the mirror gates and the tail a threshold below vdda, and the gigaohm input and the
* output at the core's level. Cold at 1.5 V the first Newton run needs the longer limit.
.include buffer_running.inc
.nodeset v(inp)=0.2 v(vout)=0.2
.option itl1=1000

.control
set num_threads=1
set units=degrees
save v(inp) v(vout)

* A transient operating point would leave the gigaohm input short of the core's level, so the
* fallback is switched off and a point that the steppings miss stops the bench.
optran 1 1 1 0 10u 0
let converged = 1

* operating point at both loads
let row_load = @cload[capacitance]
let offsets = vector(2)
let index = 0
foreach load 5p 10p
  alter cload = $load
  op
  if $sim_status = 0
    let offsets[index] = (v(vout) - v(inp)) * 1000
  else
    let converged = 0
  end
  setplot const
  let index = index + 1
end
alter cload = $&row_load

let offset_mv = offsets[0]
if row_load > 7.5p
  let offset_mv = offsets[1]
end
let offset_shift_mv = abs(offsets[1] - offsets[0])

* The follower's feedback wire lies inside the cell, so no probe can be put in series with it.
* For a unity-gain follower the loop gain follows from the closed-loop gain H as T = H / (1 - H).
ac dec 40 0.1 100meg
if $sim_status ne 0
  let converged = 0
end
echo "op_converged = $&converged"

if converged = 1
  echo "offset_mv = $&offset_mv"
  echo "offset_shift_mv = $&offset_shift_mv"
  let closed = v(vout) / v(inp)
  let loop = closed / (1 - closed)
  let loop_db = db(loop)
  let loop_phase = cph(loop)

  let unity_hz = 0
  let unity_phase = 0
  let low_gain_db = 0
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_phase find loop_phase at=unity_hz
  meas ac low_gain_db find loop_db at=0.1

  if unity_hz > 0 and offset_shift_mv <= 0.1
    let pm_deg = 180 + unity_phase
    echo "pm_deg = $&pm_deg"
    echo "ugf_hz = $&unity_hz"
    echo "dc_gain_db = $&low_gain_db"
  else
    echo "loop measurement failed: offset shift $&offset_shift_mv mV, ugf $&unity_hz Hz"
  end
else
  echo "operating point not converged"
end
.endc

.end
