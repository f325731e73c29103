Design review
=============

The tables hold each finding of the architecture's design review, each case of the second
review of the architecture, each finding of the review of the first circuit and of the revised
core, and the findings of the reviews of the drawn core and the whole specification and of
the clean wake that are fixed so far, with the fix taken here and the run that covers it. A run named as ``signoff sim`` is
``signoff sim signoff/elkora.toml BENCH --corner CORNER``, on the schematic where the row says
so and otherwise on the core's own extracted netlist. "Not run" means that no simulation of
the case has been made yet.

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
     - No body bias. The threshold step comes from channel width (0.175 um by 1 um M8
       fingers against 10 um by 1 um M5 fingers), and two output devices are stacked. The
       stack's step is 203.6 mV at tt.
     - device_step at tt, slow and fast (``signoff sim``). function_typical and tc_trimmed
       on the extracted core, figures in the README.
   * - 2
     - serious
     - The buffer's input device throws charge onto VREF at enable, and the core takes
       milliseconds to remove it.
     - A 1 um by 2 um VREF-side input device with its well on vdda, and defined power-down
       levels of the tail and first stage. The devices on VREF give it about 1.5 pF, so no
       cmim is added there, because the slow corner's start-up cannot take more.
     - wake at tt, slow and fast: vref_kick_mv and wake_settling in the README.
   * - 3
     - serious
     - The start-up budget counted only the linear part of the approach.
     - core_startup runs a 2.5 s record, past the 0.5 s limit, so a slow approach is measured
       rather than assumed.
     - core_startup at tt, slow and fast on the extracted core. Met at tt and fast, missed
       at slow (0.837 s, listed); the schematic gives 0.446 s at slow.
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
       1.5 V. At ss and sf, 0 C, vdda 3.3 V and vddd 1.08 V the wake bench settles within
       0.44 and 0.45 mV with READY 17.3 and 18.8 us to spare (``make crossings``,
       doc/crossings.rst, schematic).
   * - 6
     - serious
     - A PTAT pre-regulator output is highest when hot and can leave M3 without headroom at
       1.5 V.
     - The diode stack sets VREG near 1.04 V at tt. At ff, 70 C and 1.5 V it reaches
       1.238 V, 38 mV above the architecture's bound, which leaves M3 0.26 V, still about 9 VT.
     - Hand operating points at ff, 70 C, 1.5 V. The crossing runs at ff, 70 C, 1.5 V
       (``make crossings``, schematic) meet tc_trimmed, line_sensitivity and core_startup
       there (doc/crossings.rst).
   * - 7
     - minor
     - Power-down waited for a clock edge.
     - enable low clears the sequencer's flops through their asynchronous reset.
     - The sequencer's own bench is not built (sequencer_bench, listed).
   * - 8
     - minor
     - READY could rise with or before en_buf, and the wake bench put enable on a clock
       edge.
     - Counts below 3 were raised to 3, and since finding 21 counts below the floor of 16
       are raised to it. The wake bench raises enable 250 ns after an edge.
     - seq_bench with wake_cycles 0, 1, 2, 3, 15, 16, 17, 25 and 63, on the RTL and the gate
       netlist: 0 failures. wake at tt, slow and fast, READY at the default count and at the
       floor.
   * - 9
     - minor
     - Off-state leakage at ff and 70 C may exceed the 20 nA stretch row.
     - None in the other blocks. The core draws 17.4 nA at ff, 70 C and 3.3 V (hand
       operating point), above the architecture's 12 nA, because M3 carries twice I8 for the
       start-up at slow.
     - supply at fast (idd_power_down_hot, stretch): figure in the README.
   * - 10
     - minor
     - Line-sensitivity budget arithmetic.
     - The figure is (Vmax - Vmin) / (Vmean x 1.8 V), with unit tests of the measurement.
     - core_ls at tt, slow and fast on the extracted core, met.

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
     - Each drawn well has its diode, the kit's isolation-box junction with the well's area
       and perimeter, in the schematic and in the core's own extracted netlist. A replica
       well mirrored into vbot and VREF compensates them (finding 14 below).
     - well_leakage row (core_tc, output at code 16 and 70 C with and without the diodes) on
       the extracted core, met at every corner.
   * - 2
     - serious
     - Start-up time depends on the trim code, because off trim units couple the supply ramp
       onto VREF.
     - core_startup runs codes 0, 16 and 31 and reports the slowest.
     - core_startup at tt, slow and fast on the extracted core (code 0 is slowest at tt
       and fast, code 31 at slow).

Findings of the review of the first circuit and of the revised core
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 11
     - blocker
     - The threshold step of a narrow, short M8 against a wide M5 follows the kit's corners
       (best-code VREF of 73.5, 194.3 and 281 mV at slow, tt and fast).
     - M8 of 0.175 um by 1 um fingers against M5 fingers of 10 um by 1 um, two stacked
       output devices, looked up at the core's densities with many-finger instances (the
       table of candidates is in the design notes).
     - device_step at tt, slow and fast: stacked step 203.6, 174.2 and 227.0 mV
       (``signoff sim``). core_tc on the extracted core: tc_trimmed 26.7, 99.3 and 12.5
       ppm/C, VREF at the best code 198.9, 165.1 and 222.6 mV.
   * - 12
     - serious
     - The slow corner was starved: start-up over 2.5 s, and VREF moved by 0.74 mV when the
       solver's abstol and gmin were lowered.
     - The core runs on 4.97 pA at ss, 0 C and 1.5 V. The solver's shift came from gmin on the
       four junctions of every well diode, so gmin in the options is 1e-16. The start-up is
       set by the capacitance on VREF and vbot (see finding 16).
     - solver_options 0.014 mV and core_ls 0.031 %/V at slow on the extracted core;
       core_startup as in finding 16.
   * - 13
     - serious
     - The off trim units' leakage from their gates at vdda lands on vbot and set the line
       sensitivity (1.48 %/V at tt, code 0).
     - Long channels in M3 and M8, a trim span of 80 to 142 fingers, and a companion beside
       each unit (gate on the unit's pin, drain and source on vbot, well on VREG) at 6.5 % of
       its width, which pushes back the same kind of current.
     - core_ls at every code on the extracted core: 0.045, 0.031 and 0.145 %/V at tt, slow
       and fast.
   * - 14
     - serious
     - The n-well to substrate diodes were not compensated (0.75 mV at tt and 5.7 mV at slow
       at 70 C).
     - A replica: a dummy well held below VREG by a diode-connected long pMOS, mirrored into
       vbot and VREF. A p+ junction in a higher well cannot balance the well diode, because
       it leaks about a hundredth as much per area.
     - well_leakage on the extracted core, with the drawn wells' diodes: 0.007, 0.010 and
       0.020 mV at tt, slow and fast.
   * - 15
     - serious
     - The bias generator's start-up fired on the enable edge only and stayed off with enable
       held high through a fast vdda ramp.
     - A level-sensitive start-up compares two copies of the loop current and injects while
       the loop sits near zero, for as long as it does.
     - bias_start_on_ramp row (enable high through 1 us and 1 ms vdda ramps): 1.43, 1.58 and
       1.51 us at slow, tt and fast (``signoff sim``).
   * - 16
     - blocker
     - The start-up budget counted only VREF and node A, and the current floors were not
       derived from it.
     - The start-up sum is written beside the devices in the core's netlist: 0.60 s at
       code 0 and 0.52 s at code 31 by the architecture's formula (0.83 s and 0.75 s extracted),
       over the architecture's 0.4 s. VREF and vbot settle as one pole, (2 C_VREF + C_vbot) n VT /
       I7, so the trim span was cut, C_VREF is the devices' own, and small cmims from vdda
       lift VREG and VREF on the ramp. The architecture's floor of 4.5 pA for I7 is not met (2.20
       pA), because at a fixed output more current needs more M5 capacitance; I3 - I8 is
       2.50 pA.
     - core_startup at codes 0, 16 and 31: 0.446 s at slow on the schematic, and 0.837 s
       at slow, 0.025 s at tt and 0.0016 s at fast on the extracted core (missed at slow,
       listed).
   * - 17
     - serious
     - Three stacked output devices would sit in subthreshold triode and give about 145 mV.
     - Two stacked devices. The lower one keeps 85.6 mV at slow, a little under the 3 VT at
       70 C asked for, and the trim takes up its triode term.
     - device_step prints the lower device's smallest VSD (stack_low_vsd_min_mv): 95.9,
       85.6 and 105.9 mV at tt, slow and fast. function_typical 193.8 mV at tt (wake, with
       the extracted core).
   * - 18
     - serious
     - The kit's PSP model adds 1 fS from drain to source in every instance, and an extracted
       netlist with one instance per finger leaks picoamperes that do not follow temperature.
     - M3, M8 and every array are one many-finger instance in the schematic. ``signoff
       extract`` writes one instance per finger (21262 for the core), so the core is signed
       off on its own merged netlist from ``make layout``, one instance per device.
     - Instance counts in the design notes (Core layout). tc_trimmed on the extracted core
       (signoff/elkora_core.toml).
   * - 19
     - serious
     - The sequencer's clear is released by enable at any time against clk.
     - A two-flop reset synchroniser takes the clear from rst_n and enable. Its output is
       en_bias and clears the other flops, so the clear still acts at once and its release
       follows a clock edge. en_bias rises one cycle later than before.
     - seq_bench on the RTL and the gate netlist, with enable rising at 13 offsets within a
       cycle and rst_n released at 3: 0 failures (Icarus runs no timing check, design notes).
       seq_flow at slow and fast with recovery and removal: hold_slack_ns 0.108, worst
       removal 0.15 ns, worst recovery 998.7 ns. wake_ready 18.2 and 15.9 us at tt and slow.
   * - 20
     - serious
     - The narrow hv pMOS fingers lie at the edge of the kit's generators and rules.
     - Single fingers and 16-finger strips of 0.2 um by 2 um and 0.175 um by 1 um pass the
       kit's DRC deck once their pads have minimum area and the gate contact is moved up.
       Magic's generator draws a 0.175 um finger 0.18 um wide, so the layout draws 0.17 um
       with a 5 nm strip of active.
     - ``make layout-fingers`` with the kit's DRC deck (design notes); the core's DRC in
       signoff/elkora_core.toml.

Findings of the review of the drawn core and the whole specification
--------------------------------------------------------------------

Findings 21, 22, 24, 26, 31, 32 and 34 concern the buffer and the wake and are fixed below.
Findings 23, 25, 27 to 30, 33, 35 and 36 are not fixed yet; core_startup at slow, the one of
them that a row of the specification judges, stands in ``signoff/pending``. The wake runs
are ``signoff sim signoff/elkora.toml wake --corner CORNER`` on the whole circuit with the
extracted core, at 5 pF and at 10 pF (the bench's cload).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 21
     - serious
     - READY could be programmed into the buffer's overshoot: counts down to 3 were
       accepted, and at slow VOUT at READY was 443 mV at a count of 4.
     - With the wake monotonic (finding 22), the smallest count at which VOUT is within 1 mV
       at READY is 12, 14 and 10 at tt, slow and fast, with 5 pF and with 10 pF alike. The floor is 14 plus two cycles, 16, and the RTL raises counts below it (0
       still selects 25). At the floor READY rises 17.75 us after enable.
     - seq_bench with counts 15, 16 and 17 (the floor and both sides), RTL and gate netlist:
       0 failures. The wake bench's third wake runs wake_cycles 1, raised to the floor: own
       rows wake_ready_floor and wake_ready_floor_10p, at least 0 us at every corner
       (figures in the README).
   * - 22
     - serious
     - The buffer overshot at wake: the output stage's source charged the load while the
       first stage and the Miller node sat at vss, and VOUT peaked at 469, 519 and 414 mV.
     - The first stage and the Miller node are precharged in the bias-only window (finding
       31), and the 2 pF Miller capacitor keeps the Miller slew at half the source limit at
       10 pF (finding 32). The wake bench runs a first wake, a wake dropped during its
       count and one 5 us later, and prints overshoot_mv. Sourcing and sinking limits and
       the slew rate are in the datasheet (buffer_drive). The model's settling time now
       follows the transistors (9.92 against 10.31 us at tt, model bench).
     - Own rows wake_overshoot and wake_overshoot_10p, at most 1 mV: 0.00056, 0.0011 and
       0.093 mV at tt, slow and fast with 5 pF, 0.0011, 0.00064 and 0.106 mV with 10 pF.
       buffer_wake_overshoot, the buffer with its bias and level
       shifters alone, at 5 and 10 pF: at most 0.0020 mV. The planted fault
       precharge_clamped (the clamp on first held by en_b) is caught by it.
   * - 24
     - serious
     - buffer_pm at slow was taken about ngspice's transient fallback point, with an offset
       of -1.74 mV at 5 pF where a converged point gives +0.06 mV.
     - Nodesets at the running levels on every node of the bias generator and the buffer,
       the transient fallback switched off, and ``$sim_status`` tested; the margin is printed
       only for a converged point whose two loads' offsets agree within 0.1 mV. The same
       holds for noise, buffer_drive and the model's buffer decks.
     - buffer_pm at tt, slow and fast: op_converged 1, offset 0.082, 0.074 and 0.098 mV at
       both loads, phase margin 82.5, 83.1 and 82.0 deg at 10 pF (schematic).
   * - 26
     - serious
     - The buffer's offset dominated the output's error (5.5 mV sigma against the core's
       0.69 mV), and VOUT's TC was measured nowhere.
     - The vout_tc bench sweeps VOUT and VREF over 0 to 70 C at the code best for VOUT,
       buffer on, 5 pF. The input pair went from 1 um by 2 um to 1 um by 2.75 um (finding
       34). The output-level trim that the review proposes is not built.
     - Own rows vout_tc_trimmed (26.9, 89.2 and 13.0 ppm/C at tt, slow and fast, against
       VREF's 26.7, 90.0 and 12.5) and vout_tc_mismatch (worst of 20 samples at tt,
       29.6 ppm/C).
   * - 31
     - serious
     - Withholding the second stage's source leaves the first stage without a level at the
       first enable, and a hold in power-down drifts over the corners.
     - Precharge of first and comp from MND, a diode copy of MN3 with 10 % less width,
       while en_bias is high and en_buf low; vout held at vss by MN6 until en_buf. Twelve
       bias units, as many as the output source, feed it rather than one, because one unit
       charges the 2 pF Miller capacitor in 6 us against the 2 us window (design notes).
       Nothing conducts in power-down.
     - wake_overshoot at the first wake and at the wake 5 us after a dropped one, every
       corner; idd_power_down 0.265 nA at tt, 3.3 V (supply).
   * - 32
     - serious
     - At 10 pF the class-A source slewed under the Miller slew, cutting MN3 off during the
       rise.
     - Miller capacitor of 2 pF (37 um by 37 um cmim) and an output source of twelve bias
       units (2.4 uA): the Miller slew is 0.43, 0.40 and 0.47 of the slew that the source
       gives 10 pF at tt, slow and fast (bias current over the cmim at the corner's
       passives, against buffer_drive's source current of 2.26, 1.79 and 3.18 uA). Ten
       units gave 0.52, 0.48 and 0.56 (design notes).
     - buffer_pm at 10 pF: 82.5, 83.1 and 82.0 deg at tt, slow and fast (at least 70 by the
       budget, 55 by the specification); wake_overshoot_10p. At 10 pF the output rises at
       most 0.10, 0.10 and 0.12 V/us at tt, slow and fast, about half the source limit,
       and after its first 22 to 27 mV at most 0.055, 0.039 and 0.077 V/us (wake records,
       design notes).
   * - 34
     - serious
     - The kick bound, the offset budget and a smaller C_VREF cannot all hold.
     - C_VREF stays the devices' own capacitance (about 1.97 pF), since the core's start-up
       at slow cannot take more, and the pair was grown to the largest area whose kick
       stays under 0.5 mV at every corner: 1 um by 2.75 um, offset sigma 4.02 mV over 60
       samples at tt (hand run). The shielding of inp belongs to the buffer's layout, which
       is not drawn yet.
     - wake vref_kick_mv 0.403, 0.357 and 0.149 mV at tt, slow and fast; offset sigma over
       the 20 samples at tt 4.24 mV (model records).

Findings of the review of the clean wake
----------------------------------------

Findings 38 to 43 and 45 are fixed below. Findings 37, 44 and 46 concern a change of the
trim code and the supply steps and are not fixed yet. The start from the second state of
the core in a supply-step bench, which finding 41 also asks for, is not run yet, because
that bench does not exist yet. Runs named ``signoff sim`` use the whole circuit with the
extracted core, and the level shifter, bias generator and buffer as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 38
     - serious
     - The level shifters have no defined state without vddd, so both enables stay high when
       vddd falls while the macro is awake, and the operating point with vddd at 0 is the
       solver's choice.
     - A weak pMOS pull-up on each shifter's x node (MPW, 0.3 um by 200 um, gate on vddd),
       which leaves disabled as the only state without vddd. It draws 0.05 uA while enabled
       at tt and 3.3 V and nothing while disabled (design notes, Top level).
     - levelshift at tt, slow and fast (``signoff sim``, schematic): the highest enable output
       at an operating point with vddd at 0 is 82 nV (fast), both enables are off 0.08 to
       0.48 us after vddd reaches 0, and the pull-up flips in 5.38 ns at slow and 3.3 V.
       supply at tt and 3.3 V: 0.267 nA once vddd has fallen with the macro awake (own row
       idd_vddd_lost). The planted fault levelshift_no_pull_up removes the pull-up.
   * - 39
     - minor
     - VOUT dips 3.9 to 8.5 mV below vss at the buffer's enable edge, cause not found.
     - The cause is stated from two hand runs at tt, 5 pF: MN6 takes 19.2 fC and MP4 5.5 fC
       from vout, 4.97 mV in all, and with MN6 at half its width the dip is 3.74 mV. The
       circuit is unchanged, because a 15 ns dip below vss before the rise costs no
       settling (design notes, Bias generator and buffer).
     - Hand runs of the wake deck at tt, 5 pF, MN6 at 20 um and at 10 um, with a current
       probe in each branch on vout.
   * - 40
     - minor
     - bias_startup reads the bench's buffer edge, not the bias generator's start, and the
       bias current enters its band about 0.1 us before the sequencer's buffer enable at
       slow.
     - bias_start prints own_start_us, the start with the buffer's enable held off. It is
       1.89, 1.98 and 1.73 us, which left 0.11, 0.02 and 0.27 us against a two-cycle gap,
       so the sequencer enables the buffer three cycles after the bias generator (floor
       17). The bench's buffer edge follows at 3 us.
     - bias_start at tt, slow and fast (``signoff sim``, own_start_us and own_margin_us,
       1.11, 1.02 and 1.27 us of margin); seq_bench checks en_buf three cycles after
       en_bias; wake_ready_floor.
   * - 41
     - serious
     - A core figure from an operating point could lie on the second solution of the loop
       and nothing would reject it.
     - One include of nodesets from a start-up transient at the run's own corner, and a
       branch check against the ends of start-ups at codes 0 and 31, 0 to 70 C, 1.5 and
       3.3 V. A bench off the branch prints branch_ok 0 and no figure (design notes, Core).
     - core_tc, core_ls and model at tt, slow and fast, branch_ok 1 (``signoff sim``);
       supply at tt and fast, 3.3 V, and slow, 1.5 V, branch_ok 1; unit tests of the check in tests/test_measure.py.
   * - 42
     - minor
     - No load transient or output impedance is given.
     - A load_step bench and a buffer_zout bench, reported in the datasheet and bound by no
       row.
     - load_step at tt, slow and fast: droop 18.9, 23.3 and 14.7 mV, back within 1 mV in
       5.1, 6.4 and 3.8 us; buffer_zout 38, 41 and 36 ohm at 10 Hz and 2.1, 2.9 and
       1.4 kohm at 10 kHz (``signoff sim``).
   * - 43
     - serious
     - The pull-up sets a drop-out level of vddd, above which the sequencer still holds its
       state, so a sag turns the enables off with READY high.
     - The datasheet states the drop-out level, 0.31 to 0.64 V over the corners and vdda,
       and requires rst_n low whenever vddd is below its range (the system's brown-out
       reset), so that a sag re-runs the whole sequence. A read-back of en_bias into the vddd
       domain was not taken, because it needs a down-shifter from vdda, a synchroniser and a
       further input of the sequencer, with a drop-out level of its own, while the system
       already has the brown-out reset.
     - levelshift, dropout_v at tt, slow and fast; vddd_sag at tt, slow and fast (``signoff
       sim``): READY at most 83 uV during the sag, and after it an error of 0.373, 0.198 and
       0.323 mV 20 us after rst_n's release, a peak of at most 0.074 mV above the settled
       output and READY 12.9, 10.8 and 14.7 us after the output is within 1 mV (own rows
       vddd_sag_ready_low, vddd_sag_settling, vddd_sag_overshoot and vddd_sag_ready).
   * - 45
     - minor
     - Against the current just before the buffer's enable, the own start reads a false
       margin.
     - own_start_us is taken against the current that the case with the buffer's enable
       held off settles to, and its record must be flat over its last 2 us.
     - bias_start at tt, slow and fast (``signoff sim``); unit tests of the own start in
       tests/test_post.py.
