* the core's nodes (instance xcore, output vref) started at its working point, for every core bench
* that takes a figure from an operating point or a dc sweep. The core also has a second dc
* solution that Newton can reach from a poor start, so each run first finds its own working point
* by a start-up transient at its own corner and sets the nodesets to its end (alterparam, reset).
* The defaults below are only placeholders: the end of that start-up at tt, 27 C, 1.8 V, code 16.
* The bench must drive the core as core_drive.inc does (trim resistors rh0 to rl4, supply vsup
* with a pwl ramp from 0 to its dc value).
.param core_vreg=1.038 core_vd1=0.519 core_vcas8=0.521 core_nodea=0.384 core_gate=0.288
+ core_vref=0.194 core_vbot=0.090 core_leak=1.173
.nodeset v(xcore.vreg)={core_vreg} v(xcore.vd1)={core_vd1} v(xcore.vcas8)={core_vcas8}
+ v(xcore.nodea)={core_nodea} v(xcore.gate)={core_gate} v(vref)={core_vref}
+ v(xcore.vbot)={core_vbot} v(xcore.leak)={core_leak}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* working point: a 3 s start-up from a 1 ms supply ramp at code 16, the run's own temperature and supply
alter rh4 = 1e15
alter rl4 = 10e3
alter rh3 = 10e3
alter rl3 = 1e15
alter rh2 = 10e3
alter rl2 = 1e15
alter rh1 = 10e3
alter rl1 = 1e15
alter rh0 = 10e3
alter rl0 = 1e15
tran 1m 3 0 5m
let last = length(time) - 1
let start_vreg = v(xcore.vreg)[last]
let start_vd1 = v(xcore.vd1)[last]
let start_vcas8 = v(xcore.vcas8)[last]
let start_nodea = v(xcore.nodea)[last]
let start_gate = v(xcore.gate)[last]
let start_vref = v(vref)[last]
let start_vbot = v(xcore.vbot)[last]
let start_leak = v(xcore.leak)[last]
setplot const
let start_vreg = tran1.start_vreg
let start_vd1 = tran1.start_vd1
let start_vcas8 = tran1.start_vcas8
let start_nodea = tran1.start_nodea
let start_gate = tran1.start_gate
let start_vref = tran1.start_vref
let start_vbot = tran1.start_vbot
let start_leak = tran1.start_leak
destroy all

* reach of the working branch at this corner: the end of the same start-up at codes 0 and 31,
* 0, 35 and 70 C, 1.5 and 3.3 V, with its drift over the last 0.5 s
echo "code temp supply vref vreg vref_drift vreg_drift" > core_reach
foreach code 0 31
  let bit = 0
  while bit < 5
    let on = floor($code / 2^bit) % 2
    alter rh$&bit = 10e3 + on * 1e15
    alter rl$&bit = 1e15 - on * (1e15 - 10e3)
    let bit = bit + 1
  end
  foreach celsius 0 35 70
    option temp=$celsius
    foreach supply 1.5 3.3
      alter @vsup[pwl] = [ 0 0 1m $supply ]
      tran 1m 3 0 5m
      let last = length(time) - 1
      let early = last
      while time[early] > 2.5
        let early = early - 1
      end
      let end_vref = v(vref)[last]
      let end_vreg = v(xcore.vreg)[last]
      let drift_vref = v(vref)[last] - v(vref)[early]
      let drift_vreg = v(xcore.vreg)[last] - v(xcore.vreg)[early]
      echo "$code $celsius $supply $&end_vref $&end_vreg $&drift_vref $&drift_vreg" >> core_reach
      destroy all
    end
  end
end

alterparam core_vreg=$&start_vreg
alterparam core_vd1=$&start_vd1
alterparam core_vcas8=$&start_vcas8
alterparam core_nodea=$&start_nodea
alterparam core_gate=$&start_gate
alterparam core_vref=$&start_vref
alterparam core_vbot=$&start_vbot
alterparam core_leak=$&start_leak
reset
.endc
