elkora buffer: closed-loop output impedance at 10 pF

.param vdd=1.8
.param cload=10p

Vdda vdda 0 {vdd}

* enables held on through the level shifter's output impedance
Ven en_drive 0 {vdd}
Venb en_b_drive 0 0
Ren en_drive en 1k
Renb en_b_drive en_b 1k

Xbias vdda 0 en en_b nbias elkora_bias

* core output: 2.5 pF on a gigaohm node, held at the core's level
Vcore core 0 0.2
Rcore core inp 1g
Ccore inp 0 2.5p

Xbuf vdda 0 en en_b en en_b nbias inp vout elkora_buffer
Cload vout 0 {cload}

* 1 A pushed into vout, so the output's ac voltage reads as its impedance in ohms
Iprobe 0 vout dc 0 ac 1

* every node started at its running level, as in the buffer_pm bench
.include buffer_running.inc
.nodeset v(inp)=0.2 v(vout)=0.2
.option itl1=1000

.control
set num_threads=1
save v(inp) v(vout)

* no transient fallback: a point that the steppings miss stops the bench
optran 1 1 1 0 10u 0

let converged = 0
let offset_mv = 0
op
if $sim_status = 0
  let converged = 1
  let offset_mv = (v(vout) - v(inp)) * 1000
end

* a follower whose loop is not running leaves vout far from the core's level
if converged = 1 and abs(offset_mv) < 50
  ac dec 20 1 1meg
  if $sim_status ne 0
    let converged = 0
  end
else
  let converged = 0
end
echo "op_converged = $&converged"

if converged = 1
  let zout = mag(v(vout))
  let zout_10hz_ohm = -1
  let zout_10khz_ohm = -1
  meas ac zout_10hz_ohm find zout at=10
  meas ac zout_10khz_ohm find zout at=10k
  if zout_10hz_ohm <= 0 or zout_10khz_ohm <= 0
    echo "output impedance measurement failed"
  end
else
  echo "operating point not converged or buffer not running"
end
.endc

.end
