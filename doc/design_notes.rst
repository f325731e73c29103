Design notes
============

Each entry gives what failed, its cause and the fix. Figures name the run that made them. A
hand run is a plain ngspice deck with the kit's corner libraries, run outside ``signoff``; a
``signoff sim`` run is ``signoff sim signoff/elkora.toml BENCH --corner CORNER``.

Core
----

Threshold step from channel length alone is too small
   The plan expected an L = 1 um device about 0.2 V above an L = 2 um device. A single-device
   look-up (hand run, tt, VSD = 0.5 V, 10 pA per square) gave VSG of 0.343 V and 0.356 V at
   0 C, a step of 13 mV. Between L = 0.45 um and L = 10 um the step is 56 mV at 0 C and
   45 mV at 70 C. The cause is that sg13_hv_pmos has a weak halo: its threshold is nearly flat
   above L = 1 um. The fix combines both geometry effects. M8 uses 0.15 um wide, 0.45 um long
   fingers (narrow-channel and short-channel threshold loss), and M5 uses 10 um wide, 2 um long
   fingers. ``bench/device_step.sp`` prints the three pairs. At tt the width pair extrapolates
   to 150 mV at 0 K and the length pair to 68 mV. The chosen pair, at the ratio used in the
   core, gives 126 mV with a slope of +60 uV/K (hand run of the bench, tt, ``python3 -m
   elkora.post device_step``).

One output transistor cannot reach 180 mV at zero slope
   With one M5 the zero-slope output was 140 mV (hand run, M8 of 20 narrow short fingers,
   M5 of 10 um by 10 um, tt). The function_typical row needs 180 to 220 mV at code 16. The
   fix is the plan's fallback. Two output transistors are stacked (M5A from VREF to vbot,
   M5B from vbot to ground), each a threshold step, and the trim units sit beside M5B with
   their drains at ground. With 1 um fingers the zero-slope output was 146 mV. With 2 um
   fingers it is about 190 mV, which is the chosen size.

Line sensitivity of 0.87 %/V from drain-induced barrier lowering
   The short-channel M3 and M8 pass more current as their drain voltage rises, so VREG and
   then VREF followed VDDA (hand run, code 31, tt, 2.8 mV from 1.5 to 3.3 V). Longer M3
   fingers starved the core. The fix is a self-cascode on both. M3C and M8C have their gates
   on the source of the device above, so the upper device sits at a few VT and the lower one
   takes the supply change. VREF moved 0.74 mV over the same range in the same hand run.

Trim range missed the fast corner
   With a lsb of two fingers the fast corner's best code was 31 at 312 ppm/C (``signoff sim``
   core_tc, fast). A three-finger lsb and a 40-finger M5B moved the fast corner's best code to
   31 at 65 ppm/C and left the typical corner at code 11 with 47 ppm/C.

Still open
   The slow corner is starved. At ss and 0 C the core draws about 0.6 pA, and the n-well to
   substrate diodes of the 10 um by 2 um M5 fingers take a large share of it at 70 C
   (well_shift_mv of 5.7 at slow, 0.77 at tt and 0.09 at fast). The leakage follows the
   M5 area, and the M5 area follows the core current through the zero-slope ratio. Raising
   the current therefore does not change the ratio. The same holds for the GIDL of the off
   trim units, which sets the line sensitivity at code 0 (5.5 mV drop from 2.4 to 3.3 V at
   tt). Shorter M5B and trim fingers would cut both, at the cost of the threshold step.
   These rows are in the pending list with their figures.

Inline comments on device lines
   The first core netlist put ``* reason`` after each device. ngspice reads ``*`` as a
   comment only at the start of a line, and ``signoff`` read ``corner`` from the comment as a
   subcircuit name. Every reason now sits on its own line above the device.

The kit's n-well diode is not a known device to ``signoff``
   ``ddnwpsub`` from the kit's diode library made ``signoff`` stop with "the schematic of
   elkora_core has no .subckt ddnwpsub". The kit's isolation box ``isolbox`` holds the same
   n-well to substrate diode as its outer junction and is a known device. Each well diode is
   now an ``isolbox`` with isosub tied to its own n-well, which shorts the inner junction.

Bias generator and buffer
-------------------------

Bias generator does not start on a fast supply ramp with enable high
   With enable held high while vdda ramps in 1 us, at ss and 0 C, the generator stays at
   zero current (hand run of the bias bench with a 1 us vdda ramp). The cause is not yet
   separated. With enable raised after vdda is up, as the sequencer does, it starts on
   every enable (bias_start, 2.78 us at slow). The datasheet asks for enable after vdda is
   up, and the case is listed as open.

Phase margin without a feedback pin
   The buffer's feedback wire is inside the block, so buffer_pm cannot break the loop at a
   pin. It takes the closed-loop response H of the follower and forms the loop gain as
   T = H / (1 - H). On a private copy of the buffer with the feedback brought out to a pin,
   this agreed with Tian's method within 0.01 degree (hand run, tt).

Slewing after enable
   In power-down both plates of the Miller capacitor sit at vss. After enable the output
   rises with the second stage off, and the capacitor drags the first-stage output up with
   it, so the output overshoots to about 0.46 V before the capacitor has charged to its
   working voltage (wake, tt). The output is within 1 mV 7.2 us after enable, well inside
   the 20 us limit, so the power-down levels were kept.

Top level
---------

Sequencer ports in the wrong order
   The top level first listed the sequencer's supplies ahead of its signals. The netlist that
   Yosys writes puts vddd and vss last, and the instance now follows it.

Level shifter draws 50 uA with vddd absent
   The first shifter only held its x node. With vddd at 0 both input pull-downs are off, and
   y floated to 1.8 V at vdda 3.3 V, so the out_b inverter conducted (supply, tt, 3.3 V:
   idd_no_vddd_na of 50390). An nMOS of 0.3 um by 1 um, gated by x, now holds y low once x
   is high. The same run gives 1.45 nA.

Timestep too small at a clock edge
   The wake and supply transients stopped at sequencer clock edges ("timestep too small",
   tt at 15.5 us, slow at 22.5 us). The default charge tolerance of ngspice (10 fC) is
   larger than the whole charge of a standard-cell node, so the step control can pass
   over the cells' edges. A tolerance of 0.1 fC with a transient iteration limit of 100
   passed at tt and fast and failed at slow once the level shifter had its extra nMOS.
   0.01 fC with the same limit passed at tt and fast, but the first whole sign-off run
   still stopped at slow, at 24 us. The logic inputs had been driven through 1 kOhm and
   10 kOhm onto bare gates, time constants of a few picoseconds. With the wire and driver
   capacitance of those inputs added to the benches (50 fF on the static straps, 20 fF on
   clk, rst_n and enable), wake and supply pass at tt, slow and fast (``signoff sim``). The
   record was cut to 40 us, with enable at 3.75 us, and the wake bench takes about
   4 minutes a corner.
