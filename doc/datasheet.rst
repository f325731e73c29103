Elkora datasheet
================

Elkora is a voltage reference hard macro for the always-on domain of IoT sensor chips on IHP
SG13G2. Its core, built only of sg13_hv_pmos transistors, holds VREF near 200 mV on a few hundred
picoamperes and never turns off. A two-stage Miller buffer drives VOUT into 5 pF (stable to
10 pF) and is powered, with its bias generator, only around a measurement. A sequencer on the
1.2 V logic supply enables the bias generator, then the buffer, and raises READY after a count
set on pins. Five static pins trim the temperature coefficient.

The output is the difference of two threshold voltages. Two stacked output devices of wide
fingers, each diode-connected and carrying the current of a narrow-finger device at zero
gate-source voltage, give one threshold step each. The trim units sit beside the lower device
with their drains at ground, so a code changes only that device's width, and the wells on the
output are the same at every code.

Pins
----

================  =========  ============  ==========================================================
pin               direction  domain        function
================  =========  ============  ==========================================================
vdda              supply     1.5 to 3.3 V  analog supply
vddd              supply     1.2 V         logic supply of the sequencer and the level shifters' inputs
vss               ground                   ground of both domains
vout              output     vdda          buffered reference, pulled to vss in power-down
trim_n[4:0]       input      vdda, static  temperature trim, code N is trim_n = ~N
clk               input      vddd          1 MHz clock
rst_n             input      vddd          asynchronous reset, active low
enable            input      vddd          wake request, held high for the whole measurement
wake_cycles[5:0]  input      vddd, static  READY delay in clock cycles, 0 selects 25, floor 17
ready             output     vddd          output valid
================  =========  ============  ==========================================================

Operating conditions
--------------------

=============================  ====  ====  ====  ====
condition                      min   typ   max   unit
=============================  ====  ====  ====  ====
analog supply vdda             1.5   1.8   3.3   V
logic supply vddd              1.08  1.2   1.32  V
temperature                    0     27    70    C
clock frequency                      1           MHz
load on vout                         5     10    pF
=============================  ====  ====  ====  ====

Enable must rise after vdda is up. rst_n must be low whenever vddd is below its range, as the
system's brown-out reset of the logic domain holds it, so that a sag of vddd clears the
sequencer and the next wake runs the whole sequence. The macro does not detect a sag itself.
Each level shifter holds its enable only while vddd is above its drop-out level, 0.31 to
0.64 V over the corners and vdda (levelshift, dropout_v), and below that level the sequencer's
cells may still hold their state. With vddd absent, from the start or after it falls while the
macro is awake, both level shifters settle disabled and the macro draws its power-down current.

Wake-up sequence
----------------

The sequencer's clear comes from rst_n and enable, acts at once and is released by a clock
edge. The edge that sees enable is the second rising edge of clk with rst_n and enable high
(the third if they rose within a flop's recovery or removal window of an edge).

===========  =====================================================================
signal       rises
===========  =====================================================================
en_bias      at the edge that sees enable
en_buf       three cycles later
ready        wake_cycles cycles after en_bias (0 selects 25, counts below 17 count as 17)
===========  =====================================================================

Enable low, or rst_n low, clears all three without a clock, so the system may stop clk
together with enable. At the default count, READY rises 26.75 us after enable when enable
rises a quarter cycle after a clock edge, and with 5 pF the output is within 1 mV 14.4, 16.7
and 12.4 us after enable at tt, slow and fast (wake). Counts below 17 are raised to 17, the
smallest count at which the output is within 1 mV at READY at every corner with 5 and 10 pF
(15, at slow) plus two cycles. At the floor READY rises 18.75 us after enable.

The buffer's first stage is precharged while the bias generator starts and the buffer is
still off, so when the buffer is enabled VOUT rises from vss to its value without passing it.
Over a first wake, a wake dropped during its count and one 5 us after the drop, the largest
peak of VOUT above its settled value is 0.100 mV (fast, 10 pF; wake), so a wake 5 us after
a dropped one is as clean as the first. While the bias generator starts, VOUT is held at vss
within 1.75 mV, and after a disable it dips at most 1.46 mV below vss. At the buffer's enable
edge it dips to 5.0, 3.9 and 8.5 mV below vss at tt, slow and fast for about 15 ns, before
it rises (wake, 5 pF; 3.0, 2.2 and 5.5 mV with 10 pF). The dip is charge taken from vout as
the buffer turns on. At tt with 5 pF, 19.2 fC go into the channel of the hold switch MN6 as
en_b falls and 5.5 fC into the output device MP4 as its gate steps to vdda, 24.9 fC in all.
With MN6 at half its width the dip is 3.7 mV, of which MN6 takes 12.8 fC (hand runs of the
wake deck to 20 us, tt, 5 pF, with a current probe in each branch).

The bias generator starts on its own within 5 % of its final current 1.89, 1.98 and 1.73 us
after en_bias at tt, slow and fast (bias_start, own_start_us, with the buffer held off), so
the three-cycle gap to en_buf leaves 1.11, 1.02 and 1.27 us of margin. At slow the current
overshoots to 1.42 times its final value 0.31 us after enable. At tt and fast the start-up
injector drives a short pulse first, 10 and 94 times the final current at 59 ns and 10 ns,
and the current stays above twice its final value for about 0.7 us.

The sequencer passes its self-checking testbench with no failure on the RTL and on the
synthesised netlist (seq_bench, Icarus). Through the kit's OpenROAD flow it routes with no
violation (the router's count and the kit's KLayout deck), with 9.16 ns of setup slack and
0.111 ns of hold slack, recovery and removal included, at the slow and fast Liberty corners
with a 5 % derate (seq_flow).

Electrical characteristics
--------------------------

Min and max are over the corners tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, worst-case
passives) and fast (ff, 3.3 V, 70 C, best-case passives) unless the conditions name one
corner, and typ is tt. A row's own supply or temperature replaces the corner's. The netlist
column says where a figure comes from: extracted is the core's own extracted netlist, whole
is the whole circuit with the extracted core and the other blocks as schematics, schematic
is a block's schematic, and model is the Python model (``elkora/model.py``) fitted to that
run. Every figure is from ``signoff run signoff/elkora.toml`` in the last whole CI run, or
from ``make model-records`` (written to ``doc/model_records.rst``) where the run column says
records. The buffer_drive, load_step and buffer_zout benches bind no row, so CI does not run
them. Their figures are from ``signoff sim signoff/elkora.toml BENCH --corner CORNER`` on the
same netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 12 14

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - netlist
     - run
   * - VREF at the best code
     - core alone
     - 165.1
     - 198.9
     - 222.6
     - mV
     - extracted
     - core_tc
   * - VOUT at code 16
     - 5 pF
     - 172.4
     - 193.8
     - 213.7
     - mV
     - whole
     - wake
   * - VREF spread at code 16, mismatch
     - tt, 27 C, 20 samples, sigma
     -
     - 0.69
     -
     - mV
     - model
     - records
   * - temperature coefficient, code 16
     - 0 to 70 C, box method
     - 87.1
     - 87.1
     - 144.7
     - ppm/C
     - extracted
     - core_tc
   * - temperature coefficient, best code
     - 0 to 70 C, box method
     - 12.5
     - 26.7
     - 99.3
     - ppm/C
     - extracted
     - core_tc
   * - temperature coefficient, best code, mismatch
     - tt, 1.8 V, worst of 20 samples
     -
     -
     - 29.5
     - ppm/C
     - extracted
     - core_tc
   * - VOUT temperature coefficient, best code
     - 0 to 70 C, box method, buffer on, 5 pF
     - 13.0
     - 26.9
     - 89.2
     - ppm/C
     - whole
     - vout_tc
   * - VOUT temperature coefficient, mismatch
     - tt, 1.8 V, worst of 20 samples
     -
     -
     - 29.6
     - ppm/C
     - whole
     - vout_tc
   * - line sensitivity, worst code
     - 1.5 to 3.3 V, 27 C
     - 0.031
     - 0.045
     - 0.145
     - %/V
     - extracted
     - core_ls
   * - vdda current, power-down
     - tt, 27 C, 3.3 V
     -
     - 0.266
     -
     - nA
     - whole
     - supply
   * - vdda current, power-down, hot
     - fast, 70 C, 3.3 V
     -
     -
     - 17.6
     - nA
     - whole
     - supply
   * - vdda current, vddd absent
     - tt, 27 C, 3.3 V
     -
     - 0.922
     -
     - nA
     - whole
     - supply
   * - vdda current, vddd lost while awake
     - tt, 27 C, 3.3 V, 10 us after vddd reaches 0
     -
     - 0.267
     -
     - nA
     - whole
     - supply
   * - drop-out level of vddd
     - 1.5 to 3.3 V
     - 0.31
     - 0.46
     - 0.64
     - V
     - schematic
     - levelshift
   * - vdda current, active
     - tt, 27 C, 3.3 V
     -
     - 3.26
     -
     - uA
     - whole
     - supply
   * - output error 20 us after enable
     - 5 pF, code 16
     - 0.108
     - 0.358
     - 0.358
     - mV
     - whole
     - wake
   * - output error 20 us after enable
     - 10 pF, code 16
     - 0.186
     - 0.379
     - 0.379
     - mV
     - whole
     - wake
   * - output within 1 mV after enable
     - 5 pF, code 16
     - 12.4
     - 14.4
     - 16.7
     - us
     - whole
     - wake
   * - output within 1 mV after enable
     - 10 pF, code 16
     - 12.0
     - 14.0
     - 16.3
     - us
     - whole
     - wake
   * - READY after the output is within 1 mV
     - wake_cycles 0 (25), 5 pF
     - 10.1
     - 12.3
     - 14.4
     - us
     - whole
     - wake
   * - READY after the output is within 1 mV
     - floor count (17), 5 and 10 pF
     - 2.98
     - 4.93
     - 7.14
     - us
     - whole
     - wake
   * - output peak above its settled value
     - first wake, dropped wake, wake 5 us after, 5 and 10 pF
     - 0.00048
     - 0.00066
     - 0.100
     - mV
     - whole
     - wake
   * - charge kick on VREF at enable
     - code 16
     - 0.154
     - 0.404
     - 0.404
     - mV
     - whole
     - wake
   * - buffer phase margin, 5 pF
     - unity-gain follower
     - 84.9
     - 85.2
     - 85.7
     - deg
     - schematic
     - buffer_pm
   * - buffer phase margin, 10 pF
     - unity-gain follower
     - 82.0
     - 82.5
     - 83.1
     - deg
     - schematic
     - buffer_pm
   * - buffer unity-gain frequency
     - 5 pF
     - 71
     - 86
     - 109
     - kHz
     - schematic
     - buffer_pm
   * - buffer DC loop gain
     - unity-gain follower
     - 86.4
     - 86.5
     - 86.7
     - dB
     - schematic
     - buffer_pm
   * - buffer source current
     - VOUT 10 mV below its unloaded level
     - 1.79
     - 2.26
     - 3.18
     - uA
     - schematic
     - buffer_drive
   * - buffer sink current
     - VOUT 10 mV above its unloaded level
     - 443
     - 597
     - 1216
     - uA
     - schematic
     - buffer_drive
   * - buffer rise rate
     - 10 to 90 % of a 100 mV input step up, 10 pF
     - 0.0182
     - 0.0227
     - 0.0292
     - V/us
     - schematic
     - buffer_drive
   * - buffer fall rate
     - 10 to 90 % of a 100 mV input step down, 10 pF
     - 0.0180
     - 0.0225
     - 0.0288
     - V/us
     - schematic
     - buffer_drive
   * - VOUT droop under a load step
     - 1 uA for 10 us, 10 ns edges, 10 pF, awake
     - 14.7
     - 18.9
     - 23.3
     - mV
     - whole
     - load_step
   * - VOUT back within 1 mV after the load step
     - 1 uA, 10 pF
     - 3.85
     - 5.11
     - 6.35
     - us
     - whole
     - load_step
   * - VOUT overshoot at the load's release
     - 1 uA, 10 pF
     - 15.0
     - 19.7
     - 24.7
     - mV
     - whole
     - load_step
   * - VOUT back within 1 mV after the release
     - 1 uA, 10 pF
     - 3.89
     - 5.40
     - 7.12
     - us
     - whole
     - load_step
   * - closed-loop output impedance
     - 10 Hz, 10 pF
     - 36.0
     - 38.1
     - 40.5
     - ohm
     - schematic
     - buffer_zout
   * - closed-loop output impedance
     - 10 kHz, 10 pF
     - 1383
     - 2081
     - 2882
     - ohm
     - schematic
     - buffer_zout
   * - buffer settling to 1 mV after its enable
     - bias running, step to code 16's output
     - 8.20
     - 9.92
     - 11.65
     - us
     - model
     - records
   * - buffer settling to 1 mV after its enable
     - bias running, tt
     -
     - 10.31
     -
     - us
     - schematic
     - model
   * - buffer offset
     - no mismatch
     - 0.074
     - 0.082
     - 0.098
     - mV
     - schematic
     - buffer_pm
   * - buffer offset, mismatch
     - tt, 20 samples, sigma
     -
     - 4.24
     -
     - mV
     - schematic
     - records
   * - output noise, 0.1 to 10 Hz
     - code 16, 5 pF, estimate from .noise
     - 52.1
     - 52.1
     - 65.0
     - uV rms
     - whole
     - noise
   * - core start-up to within 1 mV
     - 1 ms vdda ramp, codes 0, 16, 31, longer at ss, 0 C, 3.3 V
     - 0.0016
     - 0.025
     - 0.838
     - s
     - extracted
     - core_startup
   * - bias start-up to within 5 %
     - after enable, the buffer enabled 3 us later
     - 3.01
     - 3.01
     - 3.01
     - us
     - schematic
     - bias_start
   * - bias generator's own start to within 5 %
     - after enable, the buffer held off
     - 1.73
     - 1.89
     - 1.98
     - us
     - schematic
     - bias_start
   * - model against transistors
     - tt, best code, 0 to 70 C
     -
     - 0.086
     -
     - mV
     - extracted
     - model

The limits of the specification are 150 ppm/C for the trimmed temperature coefficient at every
corner and 300 ppm/C for the worst mismatch sample, 0.5 %/V, 2 nA in power-down and 4 uA
active at tt and 3.3 V, 1 mV at 20 us after enable and 55 deg of phase margin. The core's
start-up misses its 0.5 s at the slow corner on the extracted core, and by more at ss, 0 C
with vdda at 3.3 V (0.446 s on the schematic at the slow corner), and the noise misses the
stretch goal of 60 uV at the slow corner. Both are listed in ``signoff/pending`` with their
reasons. The overshoot, the READY floor and VOUT's temperature
coefficient are the project's own rows (at most 1 mV, at least 0 us, and 150 and 300 ppm/C),
as are the level shifters without vddd (at most 0.1 V at an operating point, off within
100 us of vddd's loss), the current after vddd is lost (at most 2 nA) and the wake after a
vddd sag (READY at most 0.1 V during it, and the wake's limits after it). The bias start-up
row is met at the bench's buffer edge, 3 us after the bias enable, and the bias generator's
own start is the figure that describes it.

The untrimmed output and the buffer's offset are reported and not bound, because the trim
serves the drift only. The buffer's input devices are 1 um by 2.75 um, the largest whose
charge, which lands on VREF at enable, keeps the kick under 0.5 mV at every corner, and the
buffer's offset spread (4.24 mV sigma) is six times the core's (0.69 mV sigma at code 16).
VOUT's temperature coefficient lies within 0.8 ppm/C of VREF's at every corner (vout_tc, at
the code best for VOUT), so the buffer adds an offset but little drift. The rise
and fall rates are those of the loop's own bandwidth on a 100 mV step: the Miller slew
limit, the 200 nA tail into 2 pF, is 0.1 V/us, and the source limit into 10 pF is 0.18 to
0.32 V/us.

A sampling load sees the load step's droop and recovery. After 10 us of a 1 uA load VOUT
sits 0.08, 0.14 and 0.07 mV below its unloaded level at tt, slow and fast (load_step), and
the output impedance of 36 to 41 ohm at 10 Hz rises to 1.4 to 2.9 kohm at 10 kHz, where the
loop gain has fallen. A load that samples again before the recovery sees the droop.

Trim
----

A code is chosen once, at test, and held on the trim pins. The output's temperature slope falls
as the code widens the lower output device and crosses zero at the best code, which is 9, 27
and 5 at tt, slow and fast (core_tc, extracted). The model needs only codes 0 and 31 at 0, 35
and 70 C to pick a code. At tt it picks code 8, where the transistors drift by 30.96 ppm/C
(hand run of the fit against a sweep of all codes, extracted core). Over the 20 mismatch
samples at tt, every sample meets 150 ppm/C and 50 ppm/C at its own best code in the model
(records), and the transistors' worst sample is 29.5 ppm/C at its own best code (core_tc).

Curves
------

.. figure:: vref_codes.png

   Model output over temperature at every code, with the best code drawn heavy (records).

.. figure:: vref_supply.png

   Core output against vdda at codes 0, 16 and 31 (core_ls, tt, extracted).

.. figure:: wake.png

   The whole circuit waking from reset, a wake dropped during its count and one 5 us later at
   the floor count (wake, tt, 5 pF and 10 pF, code 16).

.. figure:: layout.png

   The core's layout (``make layout-plot``).

The plots are written by ``make plots`` (``doc/plots.py``), which reads the model's records and
the figures of the last whole run, and reruns the core_ls and wake benches at tt.
