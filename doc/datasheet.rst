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
wake_cycles[5:0]  input      vddd, static  READY delay in clock cycles, 0 selects 25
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

Enable must rise after vdda is up and must fall before vddd is removed. With vddd absent the
level shifters settle disabled and the macro draws its power-down current.

Wake-up sequence
----------------

The sequencer's clear comes from rst_n and enable, acts at once and is released by a clock
edge. The edge that sees enable is the second rising edge of clk with rst_n and enable high
(the third if they rose within a flop's recovery or removal window of an edge).

===========  =====================================================================
signal       rises
===========  =====================================================================
en_bias      at the edge that sees enable
en_buf       two cycles later
ready        wake_cycles cycles after en_bias (0 selects 25, 1 and 2 count as 3)
===========  =====================================================================

Enable low, or rst_n low, clears all three without a clock, so the system may stop clk
together with enable. At the default count, READY rises 26.75 us after enable when enable
rises a quarter cycle after a clock edge, and the output is within 1 mV 8.5 to 10.8 us after
enable (wake, tt, slow and fast). When the buffer is enabled, VOUT first overshoots, to a peak
of 469, 519 and 414 mV at tt, slow and fast, and stays above 250 mV for 2.0, 3.0 and 1.3 us
(wake), before it settles. A load should therefore wait for READY.

The sequencer passes its self-checking testbench with no failure on the RTL and on the
synthesised netlist (seq_bench, Icarus). Through the kit's OpenROAD flow it routes with no
violation (the router's count and the kit's KLayout deck), with 9.18 ns of setup slack and
0.108 ns of hold slack, recovery and removal included, at the slow and fast Liberty corners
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
records.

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
     - 0.263
     -
     - nA
     - whole
     - supply
   * - vdda current, power-down, hot
     - fast, 70 C, 3.3 V
     -
     -
     - 17.5
     - nA
     - whole
     - supply
   * - vdda current, vddd absent
     - tt, 27 C, 3.3 V
     -
     - 0.919
     -
     - nA
     - whole
     - supply
   * - vdda current, active
     - tt, 27 C, 3.3 V
     -
     - 2.85
     -
     - uA
     - whole
     - supply
   * - output error 20 us after enable
     - 5 pF, code 16
     - 0.148
     - 0.305
     - 0.305
     - mV
     - whole
     - wake
   * - READY after the output is within 1 mV
     - wake_cycles 0 (25)
     - 15.9
     - 18.2
     - 19.4
     - us
     - whole
     - wake
   * - output within 1 mV after enable
     - 5 pF, code 16
     - 7.4
     - 8.5
     - 10.8
     - us
     - whole
     - wake
   * - charge kick on VREF at enable
     - code 16
     - 0.082
     - 0.299
     - 0.299
     - mV
     - whole
     - wake
   * - buffer phase margin, 5 pF
     - unity-gain follower
     - 76.1
     - 77.2
     - 78.4
     - deg
     - schematic
     - buffer_pm
   * - buffer phase margin, 10 pF
     - unity-gain follower
     - 68.9
     - 70.4
     - 72.0
     - deg
     - schematic
     - buffer_pm
   * - buffer unity-gain frequency
     - 5 pF
     - 166
     - 201
     - 249
     - kHz
     - schematic
     - model
   * - buffer settling to 1 mV after its enable
     - bias running, step to code 16's output
     - 1.91
     - 2.73
     - 3.50
     - us
     - model
     - records
   * - buffer settling to 1 mV after its enable
     - bias running, tt
     -
     - 4.73
     -
     - us
     - schematic
     - model
   * - buffer offset
     - no mismatch
     - 0.06
     - 0.07
     - 0.08
     - mV
     - schematic
     - model
   * - buffer offset, mismatch
     - tt, 20 samples, sigma
     -
     - 5.5
     -
     - mV
     - schematic
     - records
   * - output noise, 0.1 to 10 Hz
     - code 16, 5 pF, estimate from .noise
     - 58.3
     - 58.3
     - 69.9
     - uV rms
     - whole
     - noise
   * - core start-up to within 1 mV
     - 1 ms vdda ramp, codes 0, 16, 31
     - 0.0016
     - 0.025
     - 0.837
     - s
     - extracted
     - core_startup
   * - bias start-up to within 5 %
     - after enable
     - 2.34
     - 2.53
     - 2.68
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
start-up misses its 0.5 s at the slow corner on the extracted core (0.446 s on the schematic),
and the noise misses the stretch goal of 60 uV at the slow and fast corners. Both are listed
in ``signoff/pending`` with their reasons.

The untrimmed output and the buffer's offset are reported and not bound, because the trim
serves the drift only. The buffer's input devices are 1 um by 2 um, small because the
VREF-side device's charge lands on VREF at enable, and the buffer's offset spread (5.5 mV
sigma) is eight times the core's (0.69 mV sigma at code 16). The buffer's own
enable transient overshoots before it settles, which the model's settling estimate from the
loop and the slew rate does not hold (design notes, Model).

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

   The whole circuit waking from reset (wake, tt, 5 pF, code 16).

.. figure:: layout.png

   The core's layout (``make layout-plot``).

The plots are written by ``make plots`` (``doc/plots.py``), which reads the model's records and
the figures of the last whole run, and reruns the core_ls and wake benches at tt.
