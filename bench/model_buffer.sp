model_buffer: buffer offset and loop gain for the model
.include header.spice
.include cells.spice
.param cload=5p

Vdda vdda 0 {vdd}

* bias on throughout
Vbias_en bias_en_drive 0 {vdd}
Rbias_en bias_en_drive bias_en 1k
Rbias_enb bias_en_b 0 1k
Xbias vdda 0 bias_en bias_en_b nbias elkora_bias

* buffer enabled through the level shifter's output impedance
Ven en_drive 0 {vdd}
Venb en_b_drive 0 0
Ren en_drive en 1k
Renb en_b_drive en_b 1k

* core output: 2.5 pF on a gigaohm node, excited through it
Vcore core 0 0.2 ac 1
Rcore core inp 1g
Ccore inp 0 2.5p

Xbuf vdda 0 bias_en bias_en_b en en_b nbias inp vout elkora_buffer
Cload vout 0 {cload}

* every node at its running level, as in the buffer_pm bench
.include buffer_running.inc
.nodeset v(inp)=0.2 v(vout)=0.2
.option itl1=1000

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(inp) v(vout)

* no transient fallback: a point that the steppings miss writes no record and fails the model bench
optran 1 1 1 0 10u 0
op
if $sim_status ne 0
  echo "Error: operating point not converged"
  quit 1
end
let offset = v(vout) - v(inp)
wrdata buffer_offset offset

* follower loop gain from the closed-loop gain H as T = H / (1 - H)
ac dec 40 0.1 100meg
if $sim_status ne 0
  echo "Error: operating point of the loop gain not converged"
  quit 1
end
let closed = v(vout) / v(inp)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
wrdata buffer_loop loop_db loop_phase
.endc
.end
