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

Xbuf vdda 0 en en_b nbias inp vout elkora_buffer
Cload vout 0 {cload}

* The bias loop also has a zero-current state in DC. The hint on its nMOS gate line keeps the
* operating point on the running state, and cold at 1.5 V the first Newton run needs the longer limit.
.nodeset v(xbias.ngate)=0.6
.option itl1=1000

.control
set num_threads=1
set units=degrees
save v(inp) v(vout)

op
let offset_mv = (v(vout) - v(inp)) * 1000
echo "offset_mv = $&offset_mv"

* The follower's feedback wire lies inside the cell, so no probe can be put in series with it.
* For a unity-gain follower the loop gain follows from the closed-loop gain H as T = H / (1 - H).
ac dec 40 0.1 100meg
let closed = v(vout) / v(inp)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = cph(loop)

let ugf_hz = 0
let phase_at_ugf = 0
let dc_gain_db = 0
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
meas ac dc_gain_db find loop_db at=0.1

if abs(op1.offset_mv) < 10 and ugf_hz > 0
  let pm_deg = 180 + phase_at_ugf
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "loop measurement failed: offset_mv $&op1.offset_mv, ugf_hz $&ugf_hz"
end
.endc

.end
