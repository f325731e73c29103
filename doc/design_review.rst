Design review
=============

The table holds each finding of the architecture's design review and each case of the second
review of the plan, with the fix taken here and the run that covers it. A run named as
``signoff sim`` is ``signoff sim signoff/elkora.toml BENCH --corner CORNER`` on the
schematic. "Not run" means that no simulation of the case has been made yet.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 1
     - blocker
     - Body bias from the core's own PTAT nodes leaves about 15 mV at zero slope, far below
       the 180 mV that function_typical needs.
     - No body bias. The threshold step comes from geometry (narrow, short M8 against wide,
       2 um long M5), and two output devices are stacked. One step is 126 mV at tt.
     - device_step run at tt, slow and fast (``signoff sim``). function_typical met at tt
       with 186.9 mV (wake). tc_trimmed met at tt and fast, open at slow (listed).
   * - 2
     - serious
     - The buffer's input device throws charge onto VREF at enable, and the core takes
       milliseconds to remove it.
     - A 40 um by 40 um cmim on VREF, a 1 um by 2 um VREF-side input device with its well
       on vdda, and defined power-down levels of the tail and first stage.
     - wake run at tt, slow and fast. The kick is 0.12, 0.10 and 0.10 mV and wake_settling
       is met at all three.
   * - 3
     - serious
     - The start-up budget counted only the linear part of the approach.
     - core_startup runs a 2.5 s record, past the 0.5 s limit, so a slow approach is measured
       rather than assumed.
     - core_startup run at tt, slow and fast. Met at tt and fast, open at slow (listed).
   * - 4
     - serious
     - With vddd absent both pull-downs of a level shifter are off while vdda ramps, and
       the latch may land enabled.
     - Unequal pMOS lengths make the latch power up disabled. The supply bench then showed
       the second latch node floating to mid-rail (50 uA at 3.3 V), and a small nMOS now
       holds it low.
     - idd_no_vddd row, met at tt and 3.3 V with 1.45 nA (supply). The levelshift bench
       prints both outputs and the current with vddd at 0, run at tt, slow and fast.
   * - 5
     - serious
     - A level shifter sized on the locked corners may not flip at ss, 0 C, vdda 3.3 V and
       vddd 1.08 V.
     - Long cross-coupled pMOS, narrow pull-downs.
     - levelshift_flip row (levelshift at 1.5 V and 3.3 V at every corner): at slow, 0 C,
       vdda 3.3 V and vddd 1.08 V it flips in 4.0 ns, and the worst is 8.98 ns at slow and
       1.5 V. The wake bench at that crossing and the sf corner are not run (listed as
       crossing_runs).
   * - 6
     - serious
     - A PTAT pre-regulator output is highest when hot and can leave M3 without headroom at
       1.5 V.
     - The diode stack sets VREG near 0.87 V at tt.
     - core_tc at fast with vdda 1.5 V: 92.5 ppm/C at code 31, met. core_ls at fast and
       70 C: 0.35 %/V.
   * - 7
     - minor
     - Power-down waited for a clock edge.
     - enable low clears the sequencer's flops through their asynchronous reset.
     - The sequencer's own bench is not built (sequencer_bench, listed).
   * - 8
     - minor
     - READY could rise with or before en_buf, and the wake bench put enable on a clock
       edge.
     - Counts below 3 are raised to 3. The wake bench raises enable 250 ns after an edge.
     - wake run at tt, slow and fast: READY 25.75 us after enable. The count cases of the
       sequencer's bench are not built (listed).
   * - 9
     - minor
     - Off-state leakage at ff and 70 C may exceed the 20 nA stretch row.
     - None yet.
     - supply run at fast: 19.96 nA, met with little margin.
   * - 10
     - minor
     - Line-sensitivity budget arithmetic.
     - The figure is (Vmax - Vmin) / (Vmean x 1.8 V), with unit tests of the measurement.
     - core_ls run at tt, slow and fast, open (listed).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 1
     - serious
     - The n-well to substrate diodes of the core's wells were in no netlist, so no TC run
       saw their leakage.
     - Each well now has its diode, drawn as the kit's isolation-box junction with the
       well's area and perimeter. A dummy p+ junction on node A was tried as compensation and
       moved nothing, because the MOS junctions leak orders below the well diode. Still open.
     - well_leakage row (core_tc, output at code 16 and 70 C with and without the diodes):
       tt 0.75 mV, slow 5.7 mV, fast 0.09 mV against 0.5 mV. Listed.
   * - 2
     - serious
     - Start-up time depends on the trim code, because off trim units couple the supply ramp
       onto VREF.
     - core_startup runs codes 0, 16 and 31 and reports the slowest.
     - core_startup run at tt (slowest code 31), fast (code 0) and slow (not settled).
