Design notes
============

Each entry gives what failed, its cause and the fix. Figures name the run that made them. A
hand run is a plain ngspice deck with the kit's corner libraries, run outside ``signoff``; a
``signoff sim`` run is ``signoff sim signoff/elkora.toml BENCH --corner CORNER``.

Core
----

Threshold step from channel length alone is too small
   The architecture expected an L = 1 um device about 0.2 V above an L = 2 um device. A single-device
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
   fix is the architecture's fallback. Two output transistors are stacked (M5A from VREF to vbot,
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

Threshold step from a short finger follows the corners
   The first circuit's M8 of 0.15 um by 0.45 um fingers gave a best-code output of 73.5,
   194.3 and 281 mV at slow, tt and fast (``signoff sim`` core_tc). The kit's corners scale
   the threshold's 1/(L W) term with opposite signs at ss and ff, so a short narrow finger
   moves with the corner much more than a long one. Hand look-ups with the deck of
   ``bench/device_step.sp`` and other fingers (M8 of 8000 fingers at vsg = 0 into an M5 of
   84 fingers, and the stack of 84 over 112 fingers, one instance each, 0 to 70 C,
   extrapolated to 0 K) gave:

   ========================  ======================  ======================  ======================
   M8 finger, M5 finger      pair step, mV           pair slope, uV/K        stack step, mV
                             ss / tt / ff            ss / tt / ff            ss / tt / ff
   ========================  ======================  ======================  ======================
   0.15 x 0.45, 10 x 2 um    46.6 / 100.6 / 153.9    +356 / +358 / +362      96.5 / 203.4 / 316.1
   0.15 x 1, 10 x 1 um       108.0 / 123.6 / 136.5   -11 / -20 / -23         215.4 / 247.1 / 273.2
   0.175 x 1, 10 x 1 um      87.5 / 102.0 / 113.5    +33 / +21 / +17         174.2 / 203.6 / 227.0
   0.2 x 1, 10 x 1 um        72.3 / 85.8 / 96.3      +69 / +55 / +49         143.6 / 171.1 / 192.6
   0.2 x 2, 10 x 2 um        97.3 / 106.6 / 111.1    +9 / -16 / -29          193.2 / 211.9 / 221.0
   0.2 x 2, 10 x 4 um        108.0 / 117.0 / 121.8   +87 / +63 / +50         218.2 / 235.4 / 244.5
   ========================  ======================  ======================  ======================

   The 1 um and 2 um channels cut the corner spread of the step by four to eight times. The
   2 um pair spreads least, but it doubles the gate capacitance on vbot for the same
   current, and the slow corner's start-up (below) cannot take that. The 0.175 um by 1 um
   finger puts the stack at 204 mV at tt, so M8 is 8000 such fingers in one instance, and
   M5A, M5B and the trim units use 10 um by 1 um fingers. ``bench/device_step.sp`` now
   holds the chosen pair and the stacked pair at the core's own sizes, and prints the
   0.175 um row above at slow, tt and fast (``signoff sim`` device_step). The lower device
   of the stack keeps 85.6 mV at slow, just under the 3 VT at 70 C that the architecture asks for.

Solver options moved the output at the slow corner
   With abstol and gmin at 1e-15, lowering both ten times moved VREF by 0.123 mV at slow
   (``signoff sim`` core_tc). Lowering abstol alone moved nothing. Each n-well diode of the
   kit is four junction diodes, and ngspice shunts each of them with gmin, so at 0 C the
   nine well diodes carry several femtoamperes of pure shunt current, more than their
   junctions leak. gmin in the ``[spice]`` options is now 1e-16, and the same check moves
   VREF by 0.016 mV at slow (``signoff sim`` core_tc, schematic).

The core's operating points followed the order of the netlist
   When the buffer took its new devices, the core's benches changed their answers although
   no device of the core had changed: the buffer sits powered down beside the core in
   core_tc and in the model's sweep, and its devices moved the core's rows in the matrix.
   At slow the solver_options check (code 16 with abstol and gmin ten times lower) read
   372.85 mV against 165.1 mV, and at tt the model's comparison sweep began at 0 C on a
   second solution of the loop, VREF 0.545 V with VREG 1.47 V, so vref_error_mv read 345
   (``signoff sim`` core_tc and model). ngspice's default Sparse solver chooses its pivots
   in the netlist's order, and the core's loop also balances at zero current. With KLU
   (``option klu``) every first point of core_tc, core_ls and the model's decks lands on
   the working solution, and the points of the solver and well checks are each the end of
   a 50 s transient from a 1 ms supply ramp (``optran``), which the core settles in under a
   second at every corner. solver_shift_mv is then 0.0006, 0.0118 and 0.00001 mV and
   well_shift_mv 0.0072, 0.0102 and 0.0199 mV at tt, slow and fast, tc_trimmed 26.7, 99.3
   and 12.5 ppm/C as before, and vref_error_mv 0.086 at tt (``signoff sim`` core_tc and
   model). ``signoff run`` notes of core_tc that an operating point converged only by
   ngspice's transient fallback; those are these two deliberate long transients. The kit's own ngspice start-up file warns that KLU does not suit every
   simulation, and ngspice 45 runs no .noise under it, so the noise decks keep Sparse with a
   relative pivot threshold of 0.1: with the default, Newton cycled by 0.1 mV on the core's
   replica-well node at one mismatch sample (model records, sample 3). Whether a supply
   step can throw the running core onto the second solution has not been run.

Core figures trusted the solver's choice of solution
   KLU landed every first point on the working solution, but nothing in a run showed that
   it had. A point on the second solution (VREF 0.545 V, VREG 1.47 V) or on the loop's
   zero-current state would still have printed a figure. Every core bench that reads an
   operating point or a DC sweep (core_tc, core_ls, and the model's fit, comparison and
   noise decks) now includes one file of nodesets, ``bench/core_nodesets.inc``. It runs
   a 3 s start-up transient from a 1 ms supply ramp at code 16, at the run's own corner,
   temperature and supply, and sets the nodesets to its end. It then runs the same start-up
   at codes 0 and 31, 0, 35 and 70 C and 1.5 and 3.3 V, and writes their ends and their
   drift over the last 0.5 s. Each bench prints branch_ok, which is 1 when every VREF and
   VREG that it reads lies within the range of those ends, widened by 5 mV on VREF and
   20 mV on VREG. Otherwise it prints no figure, so that its rows fail. A start-up that
   still moves by more than a tenth of that widening stops the bench. The first try
   allowed 0.1 mV of drift on VREF, and one mismatch sample at slow stopped on 0.26 mV at
   code 31, 0 C and 3.3 V (``signoff sim`` core_tc, slow, sample 15).

   The solvers are chosen per bench. core_tc, core_ls and the model's fit and comparison
   sweeps use KLU from the nodesets, because Sparse's pivots follow the netlist's order. The
   solver and well points of core_tc are transient operating points (``optran``, 50 s from
   a 1 ms ramp), since Newton's last step to the lower gmin stalls at 0 C. The noise deck
   keeps Sparse with a pivot threshold of 0.1 and gmin and source stepping only, because
   ngspice 45 runs no .noise under KLU, and a point that the steppings miss must fail
   rather than fall back to a transient. The nodesets first held the supply's ramp in the
   transient operating points as well, which start from each source's value at time zero:
   the solver and well points then read 0 V at vdda 0 V, and branch_ok was 0 at tt
   (``signoff sim`` core_tc). The bench now sets vsup flat at its DC value before those
   points. With the check in place, branch_ok is 1 at tt, slow and fast in core_tc
   (including 20 mismatch samples at tt), core_ls and model. tc_trimmed (26.7, 99.3 and
   12.5 ppm/C) and line_sensitivity (0.045, 0.032 and 0.145 %/V) are those of the runs
   before it, and vref_error_mv is 0.086, 0.197 and 0.514 mV (``signoff sim``, extracted
   core).

n-well leakage at 70 C at the slow corner
   With the core rebuilt, the output at 70 C moved 1.34 mV with against without the n-well
   diodes at slow (``signoff sim`` core_tc, well_shift_mv). The M5 and trim wells leak about
   14 pA at 70 C against an I7 of about 640 pA at ss and 70 C. A p+ junction in a higher
   well, as the architecture proposed, cannot balance it, because the kit's p+ to n-well junction
   leaks about a hundredth of the n-well to substrate junction per area (hand run of
   dpantenna against isolbox, 70 C). The fix is a replica. A dummy well of 52 um by 40 um is
   held below VREG by a diode-connected long pMOS (MLD), and two mirrors of it (MLB, MLR)
   feed its current into vbot and VREF. Once the wells took their drawn sizes, node A's well
   (2035 um2 against the 144 um2 first assumed) and the larger M5A well left 1.16 mV at slow
   with the first ratios, and MLR went from once to 2.5 times MLD. well_shift_mv is now
   0.061, 0.068 and 0.018 mV at slow, tt and fast (``signoff sim`` core_tc, schematic).

Off trim units and their companions against the supply
   The off units' gates sit at vdda, and their gate-induced drain leakage pulls vbot down
   steeply above 2.4 V. Companions with their gate on the unit's pin, drain and source on
   vbot and well on VREG push the same kind of current back into vbot. At a tenth of the
   unit's width they overcompensated, so line_sensitivity was 0.673 %/V at fast, code 9
   (``signoff sim`` core_ls). A hand sweep of the companion width at fast, 27 C, gave a
   worst code of 0.56 %/V at half the first width and 0.32 %/V at 0.6 of it, with codes 0
   and 16 pulling in opposite directions because the unit's leakage follows vbot and the
   companion's follows VREG - vbot. At 6.5 % of the unit's width the worst code gives 0.141,
   0.049 and 0.042 %/V at fast, tt and slow (``signoff sim`` core_ls).

Start-up at the slow corner
   The core must come within 1 mV of its final value 0.5 s after a 1 ms supply ramp at
   ss, 0 C and 1.5 V.

   #. With the leakage replica in place, core_startup gave 0.567 s at slow, code 0
      (``signoff sim``). The replica's node started at 0 V and charged through MLD with a
      current that falls as 1/t, and its mirrors fed that tail into VREF for seconds.
   #. A 1.3 pF cmim from vdda onto the replica node lifts it above VREG on the ramp, so the
      mirrors start off. That gave 0.555 s at code 31 (``signoff sim``). The replica node
      also pulled VREG up through MLD's drain junction, and VREG overshot to 1.23 V.
   #. Hand runs of the transient with the replica cmim at 0.6 pF showed the real limit.
      VREF and vbot settle as one pole, with a time constant of about
      (2 C_VREF + C_vbot) n VT / I7, 0.14 s. The off trim units' gate oxide dominates C_vbot
      (6 pF at code 0). The trim span went from 68 to 161 fingers down to 80 to 142, which
      still holds every corner's best code, and C_VREF came out, because the devices on VREF
      already give 1.4 pF. core_startup was then 0.295 s at slow (``signoff sim``).
   #. The drawn wells are much larger than the first estimates, and with their diodes in
      the schematic core_startup rose to 1.06 s at slow, code 31 (``signoff sim``). The M8
      well holds VREG down on the ramp, so VREG charged from I3 - I8 alone. A 1.35 pF cmim
      from vdda onto VREG now lifts it to its final value on the ramp. At code 31 no off
      unit's gate lifts vbot, and a 0.12 pF cmim from vdda onto VREF does it instead.
      core_startup is 0.387 s at slow (code 0), 0.0126 s at tt and 0.0013 s at fast
      (``signoff sim``, schematic).

   #. On the extracted core the same start-up took 1.09 s at slow, code 0 (``signoff
      sim``). The drawn wiring carries VREG far above its final value on the ramp, and VREG
      then settles through MD1 and MD2 on I3 - I8 alone with a time constant of about
      0.3 s, while VREF follows it down. M3 went from 12000 to 16000 fingers, so that
      I3 - I8 equals I8, and M5B from 80 to 86 fingers to bring the slow corner's best code
      back from 30 to 27. The extracted core then gave 0.837 s at slow, code 31, and the
      schematic 0.446 s (``signoff sim``).
   #. Hand runs of the extracted netlist with the VREG cmim at 0, 12, 20 and 30 um all
      came within 1 mV of their final value after 0.55 to 0.65 s at slow, codes 0 and 31.
      The VREF and vbot pole, (2 C_VREF + C_vbot) n VT / I7, is 0.13 s on the extracted
      core, with 1.96 pF on VREF and 5.3 pF on vbot at code 0 (hand AC runs), and the off
      units' gates lift VREF to 440 mV on the ramp at code 0. The row is listed as missed
      at slow with 0.837 s.

   The VREF cmim couples a fast supply step onto VREF by about 8 % of the step, and the
   core removes it with its own time constant (about 0.1 s at slow). The architecture's floors of
   4.5 pA for I7 and 3 pA for I3 - I8 at ss, 0 C and 1.5 V are not met: the core runs on
   2.19 pA and 1.27 pA there (hand operating point). Raising the current alone does not
   shorten the start-up at a fixed output, because the output fixes the current density in
   M5 and so the ratio of its capacitance to its current. A variant with 0.2 um M8 fingers
   and 1.4 times the current raised the output by 50 mV at slow without a faster start-up
   (hand runs), and was dropped.

Steps in the output against temperature at the slow corner
   The output at slow steps by 0.3 to 0.5 mV at one temperature between 10 and 40 C, a
   different one for each code (``signoff sim`` core_tc, and hand sweeps with 0.5 C steps).
   The step comes from the n-well diode on vbot. The kit's diode models are ngspice level 1
   with a recombination current (isr), and ngspice drops that term once the reverse bias
   passes 3 n VT. Below that bias the well leaks about 40 times more (67 fA against 1.7 fA
   for the vbot well at 12.5 C, hand run), and the step disappears when the same model is
   run without isr (hand run). vbot sits at 70 to 100 mV, right where 3 n VT lies between 0
   and 70 C. The step is a property of the model, not of the junction, and
   tc_trimmed at slow is 85.9 ppm/C with it (best code 26). Tying the M5B and trim well to
   VREF instead keeps that diode always in the reverse region and removed the steps (hand
   run), but the body bias raised the output by 55 mV at slow and the tt temperature sweep
   jumped to a second operating point, so it was not taken.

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

Bias generator stays off when vdda ramps with enable high
   With enable held high while vdda ramped from 0 in 1 us, the generator stayed at zero
   current at ss and 0 C (hand run of the bias bench). Its injector was armed only by
   power-down. The start node was pulled low through en_b only, so with en_b at 0 for the whole
   ramp it followed vdda on the gate capacitance of the pMOS injector. It ended at 1.29 V with
   vdda at 1.5 V, and the injector never turned on (hand run, ss, 0 C).

   The start-up now senses the loop current as a level. The node idle is pulled up by MY, a
   1/24 copy of the mn2 side taken from pgate, and pulled down by MYN, a 1/12 copy of mn1 taken
   from ngate. Near zero current the degeneration resistor drops nothing and the mn2 side carries
   four times mn1, so MY is twice MYN and idle rises. At the working point both sides carry the
   same current, so MYN is twice MY and holds idle low. While idle is high, MS passes current
   from pgate into ngate through MSE, which is gated by en. In power-down MYC holds idle at vdda
   and MSE is open, so injection begins with the enable edge. At disable MSE opens before the
   long MYC lifts idle, and MS then only charges its own source node with at most 1.8 fC,
   against 0.1 to 0.7 pC at an enable (hand runs at the slow and fast corners, at ss, 0 C,
   3.3 V and at tt, 27 C, 3.3 V). A 24 fF kit cmim from vdda to idle keeps idle near vdda
   during a ramp, because the dead loop gives MY too little current to lift it in time.

   Once running, the start-up draws the current of MY, 4 nA at tt, 27 C and 3.3 V (hand run,
   idd_bias_ua of 0.4294 against 0.4254 before). In power-down the bias generator draws
   0.0205 nA at the fast corner, against 0.031 nA before.

   bias_start now also ramps both supplies from 0 in 1 us and in 1 ms with both enables held
   high. ramp_start_us is the time from vdda reaching its final value until the bias current
   is within 5% of final, worst of the two ramps, and must end within 5% of the current after
   an enable. The project's own row bias_start_on_ramp holds it to 5 us at every corner.

   ============  ========  =============  ===========  ==========
   corner        start_us  ramp_start_us  idd_bias_ua  idd_off_na
   ============  ========  =============  ===========  ==========
   slow          2.68      1.43           0.332        0.000023
   tt            2.53      1.58           0.404        0.00020
   fast          2.34      1.51           0.541        0.0205
   ============  ========  =============  ===========  ==========

   These are schematic figures from ``signoff sim signoff/elkora.toml bias_start --corner
   CORNER``. In each, the 1 ms ramp is already within 5% when vdda arrives, so the 1 us ramp
   sets ramp_start_us. Hand runs of the same bench at eleven further crossings of ss, sf, fs, tt
   and ff with 0 C or 70 C and 1.5 V or 3.3 V, and at tt, 27 C, 3.3 V, gave at most 2.06 us
   (ss, 0 C, 3.3 V). Ten fixed-seed mismatch samples at ss and 0 C gave at most 1.53 us at
   1.5 V and 2.47 us at 3.3 V.

A dead bias loop read as started
   bias_start took the start time to 5 % of the current at the end of each enable. With the
   supply at 0.2 V the loop never started, its current settled at 4e-14 A, and start_us read
   2.02 us as met (hand run of the crossing script). The measurement now fails when an
   enable ends below 1 nA, a hundredth of the smallest corner's bias current, and a unit
   test holds a dead enable in either place.

Phase margin without a feedback pin
   The buffer's feedback wire is inside the block, so buffer_pm cannot break the loop at a
   pin. It takes the closed-loop response H of the follower and forms the loop gain as
   T = H / (1 - H). On a private copy of the buffer with the feedback brought out to a pin,
   this agreed with Tian's method within 0.01 degree (hand run, tt).

The buffer overshot at every wake
   In power-down the first-stage output, the Miller node and vout sat at vss. When en_buf
   rose, the second stage's 2 uA class-A source charged the load with MN3 off, and the
   Miller capacitor dragged the first-stage output up behind the output. VOUT peaked at
   469, 519 and 414 mV at tt, slow and fast before it settled near 194 mV, and a second wake
   5 us after a dropped one peaked higher still, at 508 and 532 mV at tt and slow (wake,
   whole circuit with the extracted core). wake_settling passed only because the ringing had
   died by 20 us, and READY at counts of 4 to 9 rose on a wrong output at slow.

   The first stage is now precharged while the bias generator runs and the buffer is still
   off (bias_en high, en low), so the buffer takes bias_en as well. MND, a copy of MN3 with
   10 % less width, is fed by MPP, as many units of the bias line as the output source MP4,
   and MNS passes its level to first. MN3 then sits about 3 mV (n VT ln(60/54)) above the
   level at which it sinks the source's current, so it holds vout at vss when en releases
   the output, and the first stage walks the output up. The clamp on first (MN5) follows
   bias_en, so it lets the precharge act. The tail and the output source take their supply
   through MPS, which en closes, so neither draws current in the precharge window, and MPQ
   cuts the precharge current once en rises. The Miller capacitor is 2 pF, and the Miller
   slew stays under half of what the source gives 10 pF (below), so MN3 conducts through
   the whole rise at 10 pF. In power-down every one of these devices is off.

   The wake bench now runs three wakes: the first at the default count, a second dropped
   6 us after enable, and a third 5 us after the drop at the floor count. overshoot_mv is
   the largest peak of VOUT above its settled value after any en_buf. It is 0.00056,
   0.0011 and 0.093 mV at tt, slow and fast with 5 pF, and 0.0011, 0.00064 and 0.106 mV
   with 10 pF (``signoff sim signoff/elkora.toml wake --corner CORNER``, whole circuit
   with the extracted core). At fast the peak is the core's own approach to its level
   after the kick, not the buffer: the buffer with a fixed VREF (buffer_wake) peaks 0.0009
   and 0.0011 mV at fast.

   In the first 0.3 us after en_buf the output rises by 22 to 27 mV, by the same amount at
   5 and at 10 pF, at up to 0.10, 0.10 and 0.12 V/us at tt, slow and fast with 10 pF,
   against source limits of 0.23, 0.18 and 0.32 V/us into 10 pF (buffer_drive's source
   current over 10 pF), so MN3 still sinks about half the source's current as it takes over
   from the precharge. The rise then pauses for about half a microsecond and goes on at no
   more than 0.055, 0.039 and 0.077 V/us (slopes over 200 ns read from the wake records of
   ``signoff sim`` wake at each corner).

The Miller slew sat just over half the source limit
   With an output source of ten units (2 uA), the Miller slew, the tail's one unit over the
   Miller capacitor, came to 0.52, 0.48 and 0.56 of the slew that the source gives 10 pF at
   tt, slow and fast, against at most half in the budget. The figures are the bias current
   of bias_start (0.201, 0.163 and 0.276 uA) over the kit's cmim capacitance at the corner's
   passives (1.5 fF/um2 on 37 um by 37 um, times 1.1 at wcs and 0.9 at bcs), against
   buffer_drive's source current (1.90, 1.51 and 2.67 uA) over 10 pF. A capacitor large
   enough for the fast corner (about 2.5 pF) would lower the unity-gain frequency by a
   fifth, and the wake at slow already took 13.6 us of the 15 us that the time line allows
   from the edge that sees enable to settling. So the source and the precharge that copies
   it went to twelve units (2.4 uA). The source current is now 2.26,
   1.79 and 3.18 uA, the ratio 0.43, 0.40 and 0.47, and the phase margin at 10 pF rose from
   81.3, 82.0 and 80.8 to 82.5, 83.1 and 82.0 deg (``signoff sim`` buffer_drive and
   buffer_pm). The active current grows by about 0.4 uA, inside the buffer's 3.0 uA budget.

The precharge lifted the held output by 12 mV
   With the precharge in place, VOUT rose by 12.3 mV for about 0.25 us at every en_bias,
   while MN6 held it at vss, by the same amount at 5 and at 10 pF (wake at tt). The
   precharge lifts comp by about 0.6 V within a few tenths of a microsecond, and the Miller
   capacitor carries that current into vout, where the 2 um MN6 held it only through its
   on-resistance. A clamp on the switched supply of the output source did not change it
   (12.5 mV, hand run of buffer_wake at tt), which ruled out the source. MN6 is now 20 um
   wide, and the lift is 1.28, 0.33 and 1.75 mV at tt, slow and fast, and the dip below vss
   after a disable at most 1.46 mV (wake records of ``signoff sim`` wake, 5 pF). At the
   buffer's enable edge VOUT dips to 5.0, 3.9 and 8.5 mV below vss for about 15 ns with
   5 pF (3.0, 2.2 and 5.5 mV with 10 pF; wake records of the last whole CI run). The dip
   was not measured before MN6 was widened, and its cause is not yet found; it is far from
   forward-biasing a junction on vout and ends long before READY.

A pMOS pass switch on the bias line stays open at 1.5 V
   The first cut gated the gate line of the tail and the output source with a pMOS pass
   switch between nbias and a switched line. At ss, 0 C and 1.5 V nbias sits at 0.58 V, so
   the switch, with its gate at vss, had 0.58 V of gate drive against a threshold near
   0.9 V and did not close. The switched line stayed at 0.82 V, the source barely
   conducted, and the output crept to 0.36 V (hand run of the buffer, bias generator and
   level shifters with VREF from a gigaohm source, slow). The switch now sits in the source
   of the tail and the output source, where its gate sees the whole supply.

One bias unit could not precharge the Miller capacitor
   The precharge was first fed by one unit (200 nA). The Miller capacitor hangs on first
   through the nulling resistor with vout held at vss, so the precharge must put
   2 pF x 0.63 V = 1.26 pC on it, 6 us at 200 nA. The bias generator itself needs about
   1 us after en_bias at slow, and en_buf rises 2 us after en_bias, so first had reached
   only 0.12 V of 0.63 V when en_buf rose, and the output overshot by 259 mV at slow (same
   hand run). Ten units (2 uA) charge it within about 0.7 us, and the twelve units of the
   present precharge sooner. The first cut also left these
   units on after en rose, which added 2 uA to the active current until MPQ was put in
   their supply.

The READY floor
   With the wake monotonic, the floor was found by running the wake at each corner and
   load and reading the smallest count at which VOUT is within 1 mV when READY rises
   (settled_count): 12, 14 and 10 at tt, slow and fast, with 5 pF and with 10 pF alike
   (``signoff sim signoff/elkora.toml wake --corner CORNER``). The largest, 14, plus
   two cycles gives the floor of 16, and the RTL raises every count below it (0 still
   selects 25). At the floor READY rises 17.75 us after enable. The wake bench's third wake
   runs at wake_cycles 1, which the floor raises, and seq_bench holds counts 15, 16 and 17.

The wake at slow with 10 pF stopped on a timestep
   With 10 pF the wake bench stopped at slow at 35.5 us, as en_bias rose in the second
   wake ("timestep too small", trouble with node tn4, the strap of trim unit 4). The trim
   straps were driven through 10 kOhm onto the bare gates of the trim units, a time
   constant far below a picosecond, as the logic inputs had been before (Top level,
   timestep too small at a clock edge). A maximum step of 10 ns in place of 20 ns stopped
   earlier, at a clock edge at 15.5 us (hand run). With 50 fF of wire on each trim strap,
   as on the static logic straps, the run completes, and the bench now has it; the other
   corners' figures did not move (``signoff sim`` wake at tt, slow and fast).

   Once MN6 was widened, the same run stopped at a rising clock edge again, at 50.5 us
   (trouble with node xcore.nodea). Hand runs of that deck with a transient iteration limit
   of 500 stopped at 11.5 us and with a charge tolerance of 0.1 fC at 48.5 us, each on a
   rising clock edge, while a charge tolerance of 1 aC and a largest step of 5 ns, the
   clock's own edge time, both completed, with figures alike within 0.1 uV. The
   bench now takes the 5 ns step, which bounds every step to an edge's length and runs in
   about the same time.

Operating points of the buffer benches
   buffer_pm at slow fell back to a transient operating point, and its offset read -1.74 mV
   at 5 pF and -0.84 mV at 10 pF where a converged point gives +0.06 mV. The benches that
   start the buffer from an operating point (buffer_pm, noise, buffer_drive and the model's
   buffer decks) now set a nodeset on every node of the bias generator and the buffer at
   its running level, switch the transient fallback off (``optran 1 1 1 0 10u 0``), test
   ``$sim_status`` after the point, and print op_converged. buffer_pm prints its phase
   margin only when the point converged and the two loads' offsets agree within 0.1 mV.
   Every corner converges, with offsets of 0.082, 0.074 and 0.098 mV at tt, slow and fast
   and no shift between the loads (``signoff sim`` buffer_pm). The noise bench at slow had
   also been taken about the fallback point: converged, it gives 65.0 uV rms at slow
   against 46.8 uV before. The vout_tc bench, which set a nodeset on the bias gate alone,
   lost the first point of one code at two of the 20 mismatch samples once the output
   source had twelve units ("operating point could not be simulated", whole CI run); with
   the same nodesets as the other benches every sample converges (``signoff sim
   signoff/elkora.toml vout_tc --corner tt``).

A halved Miller capacitor no longer fails the margin
   The planted fault of the buffer drew its Miller capacitor at half its area. With 2 pF,
   half leaves 79.5 and 74.0 deg at tt with 5 and 10 pF, 80.4 and 75.3 at slow and 78.7 and
   73.0 at fast, all above the 55 deg row (hand runs of buffer_pm on a patched copy). The
   fault now draws the capacitor at a ninth of its area, 12 um by 12 um, about 0.2 pF: the
   unity-gain frequency meets the output pole, and the margin falls to 47.7 and 35.1 deg at
   tt, 50.1 and 37.5 at slow and 45.5 and 33.0 at fast (same runs).

Offset against the enable kick
   The offset of the 1 um by 2 um pair is 4.6 to 4.8 mV sigma over 200 fixed-seed samples at
   tt (hand run of the buffer's operating point, seeds 1 to 200). Over 20 or 60 samples the
   estimate moved between 4.1 and 5.7 mV with the order of the devices in the netlist,
   because each seed's draws are handed to the devices in netlist order, so the pair was
   sized on 200 samples. The kick onto VREF grew with the pair's area (0.30, 0.37, 0.40 and
   0.63 mV at tt for channel lengths of 2, 2.5, 2.75 and 4 um, hand runs with VREF from a
   gigaohm source on 1.97 pF), and the offset fell as one over its square root (4.17 mV at 2.5 um,
   4.02 mV at 2.75 um, and 3.15 mV at 4 um over 60 samples). The pair is 1 um by 2.75 um,
   the largest whose kick stays inside the 0.5 mV budget at every corner: vref_kick_mv is
   0.403, 0.357 and 0.149 at tt, slow and fast (wake, 5 pF). C_VREF stays the devices' own
   capacitance, about 1.97 pF, because the core's start-up at the slow corner cannot take
   more. Over the 20 fixed-seed samples at tt the offset's sigma is 4.24 mV in the model's
   buffer deck (model records) and 3.30 mV in the vout_tc bench, whose netlist holds the
   same devices in another order.

bias_startup timed the bench's buffer edge
   bias_startup read 2.01 us at every corner, because the bench enabled the buffer 2 us
   after the bias generator and that edge swings the bias current to about twice its final
   value. A band about the current just before that edge would also mislead, since at slow
   that current is still 4 to 5 % high. The bench now has a first case with the buffer's
   enable held off, and own_start_us is the last exit from 5 % of the current that this
   case settles to: 1.89, 1.98 and 1.73 us at tt, slow and fast (``signoff sim``
   bias_start). Against the sequencer's former two-cycle gap that left 0.11, 0.02 and
   0.27 us, under half a cycle, so the sequencer took a third cycle (Sequencer). The
   bench's buffer edge moved to 3 us with it, and bias_startup now reads 3.01 us at every
   corner, still the edge and not the start.

The dip at the buffer's enable
   At the buffer's enable VOUT dips 5.0 mV below vss at tt with 5 pF for about 15 ns (wake).
   Two hand runs of the wake deck to 20 us at tt, 5 pF, with a zero-volt probe in each
   branch on vout, gave the charge taken from vout. With MN6 at 20 um by 0.5 um the dip is
   4.97 mV (24.9 fC on 5 pF), of which MN6 takes 19.2 fC as en_b falls and MP4 5.5 fC as
   its gate, vbuf, steps from about 1.3 V to vdda when MPS closes. With MN6 at 10 um the dip
   is 3.74 mV, with 12.8 fC from MN6 and 5.5 fC from MP4. MN6's share falls by a third,
   not a half, because the narrower switch returns less of its charge to vss during the
   edge. The circuit is unchanged. A half-size dummy of MN6 switched by en would cancel
   its share if a load needed it, and MP4's 1.1 mV would remain.

Top level
---------

One bench at one corner judges every row of that bench
   ``signoff sim signoff/elkora.toml wake --corner slow`` judges function_typical, which is
   bound at tt only, and exits 1 on its 172.4 mV, because ``--corner`` replaces the corners
   of every row, as ``signoff sim --help`` says. ``signoff run`` judges the row at tt alone.

Sequencer ports in the wrong order
   The top level first listed the sequencer's supplies ahead of its signals. The netlist that
   Yosys writes puts vddd and vss last, and the instance now follows it.

Level shifter draws 50 uA with vddd absent
   The first shifter only held its x node. With vddd at 0 both input pull-downs are off, and
   y floated to 1.8 V at vdda 3.3 V, so the out_b inverter conducted (supply, tt, 3.3 V:
   idd_no_vddd_na of 50390). An nMOS of 0.3 um by 1 um, gated by x, now holds y low once x
   is high. The same run gives 1.45 nA.

Level shifters stay enabled when vddd falls
   With the macro awake and vddd falling to 0 in 10 us, enable, rst_n and clk with it, both
   enables stayed high to the end of a 200 us run, and vdda drew 2.85, 2.26 and 4.01 uA at
   tt, slow and fast (whole circuit, extracted core). With both input pull-downs off, the
   cross-coupled latch keeps whatever state it holds, and MN3 holds only the off state. With
   vddd at 0 from the start, the operating point at tt and 1.8 V had both enables high, so
   idd_no_vddd was met on the solver's choice of state. The fix is a weak pMOS pull-up on x
   (MPW, 0.3 um by 200 um), which leaves disabled as the only state without vddd. Its gate
   is on vddd rather than vss. Both gates hold the off state in the same way once vddd is
   gone, but the vddd gate makes the pull-up weakest while the shifter is enabled (hand
   runs of one shifter, 20 fF loads):

   ==========================================  ============  ============
   pull-up gate                                vss           vddd
   ==========================================  ============  ============
   enabled current, tt, 3.3 V, vddd 1.2 V      0.149 uA      0.049 uA
   enabled current, ff, 0 C, 3.3 V, 1.08 V     0.175 uA      0.068 uA
   enabled current at 1.5 V, any corner        0.014 to      below
                                               0.022 uA      1 nA
   flip, ss, 0 C, 3.3 V, vddd 1.08 V           9.17 ns       5.38 ns
   drop-out of vddd, ss, 0 C, 3.3 V            0.654 V       0.635 V
   drop-out of vddd, ff, 70 C, 1.5 V           0.362 V       0.312 V
   ==========================================  ============  ============

   Over tt, ss, ff, sf and fs at 0 and 70 C and vdda 1.5 and 3.3 V, the vddd-gated pull-up
   left every enable below 82 nV at an operating point with vddd at 0, turned an enabled
   shifter off within 0.81 us of a 10 ns fall of vddd, and drew no more while disabled than
   before. A planted fault removes it, and levelshift_off_no_vddd fails.

   With the macro awake and vddd falling to 0 in 10 us, both enables now drop at vddd of
   about 0.52 V at tt and 0.40 V at fast (3.3 V) and near 0 V at slow (1.5 V), and vdda
   then draws 0.267 nA at tt and 3.3 V, its power-down current (whole CI run, supply,
   idd_vddd_lost_na). As they drop, vdda sees a pulse of about 0.1 us, 240 uA at its peak
   and 2.5 pC at tt and 3.3 V, while the slowly falling x node passes through the output
   inverter's shoot-through. The pull-up also sets a drop-out level of vddd, below which an
   enable falls while the sequencer's cells may still hold their state (0.31 to 0.64 V,
   levelshift, dropout_v). The datasheet therefore requires rst_n low whenever vddd is below
   its range. A read-back of en_bias into the vddd domain that clears the sequencer was not
   taken, because it needs a down-shifter from vdda, a synchroniser and a further input of
   the sequencer, with a drop-out level of its own, while the system's brown-out reset
   already exists. vddd_sag runs a sag to 0.6 V for 10 us with rst_n low through it, and
   READY stays below 83 uV during the sag and the wake after it meets the wake rows' limits
   at tt, slow and fast (``signoff sim`` vddd_sag).

Supply current with vddd absent caught the core's start-up
   With the rebuilt core, idd_no_vddd_na was 4.03 nA at tt and 3.3 V (``signoff sim``
   supply), against 2 nA. The bench took the current 100 us after the 100 us vdda ramp, and
   the core was still starting: the kick capacitors from vdda onto VREG and VREF carry the
   fall of those nodes back to their final values. A hand run of the same deck read
   2.16 nA at 100 us, 0.63 nA at 450 us, 0.30 nA at 1.45 ms and 0.24 nA at 2.85 ms after the
   ramp, with an earlier core of the same kind. The window now starts 1 ms after the ramp,
   where the final core reads 0.50 nA (hand run), and the bench takes about 3 minutes
   longer.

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

The wake stalled again at slow after the sequencer's third cycle
   With the two-flop buffer delay and the level shifters' pull-up, the wake at slow stopped
   at 35.0 us with 5 pF (a clock edge, trouble with node vlogic#branch) and at 31.75 us with
   10 pF (enable's fall, node xtop.xseq.2), while tt completed (``signoff sim`` wake and hand
   runs of its deck). Without the pull-up the same deck still stopped at 31.75 us, inside
   the tie-high cell, so the pull-up is not the cause. Hand runs of the slow deck compared
   three remedies. A transient iteration limit of 500 stopped at 31.75 us in the shifter's
   x node. A shunt of 1e15 ohm on every node completed, but moved VOUT by 0.16 mV at slow,
   where the core runs on picoamperes (172.59 mV against 172.43 mV). A charge tolerance of
   1 aC completed at both loads and takes about 13 minutes a load at slow against 11. The
   whole-circuit benches now take 1 aC. With it the wake completed at tt, slow and fast with
   5 and 10 pF (hand runs of the signoff decks, 12.5 to 13.7 minutes each).

Supply and sag benches stopped at slow with the lower charge tolerance
   With 1 aC and a largest step of 20 ns, the supply run stopped at slow at 2.005 us, a
   clock edge (vsup#branch), and the deck from before the vddd-loss case stopped at the
   same point (hand run). It now takes 5 ns steps at most, as the wake bench does, and
   completes at tt, slow and fast in about 11 minutes. vddd_sag with 5 ns steps stopped at
   slow at 46.5 us, as en_bias rose after the sag (vlogic#branch). With 2 ns it completes,
   and its settle error agrees within 0.001 mV with a run at 10 aC (hand run), so the bench
   takes 2 ns and about 16 minutes a corner. In the supply bench's runs without vddd, the
   clock was a pulse of zero height, which still sets a breakpoint at every edge, and its
   1.5 s start-up for the branch check ran at about 0.3 ms of circuit time a minute. The
   clock is now a flat pwl there, and the start-up takes under a minute.

The whole CI run took more than 30 minutes
   With vddd_sag, the longer supply record and the lower charge tolerance, the whole run of
   ``.ci/run`` from a clean clone took 1919 s. The whole circuit's sign-off holds eleven
   transients of 8 to 17 minutes (six wakes, three sags, two supply runs) on 8 cores, so
   three of them start only when the first ones end. The supply_branch row at fast and
   3.3 V had also added a third supply run beside the stretch row's run at fast, and the
   supply record ran 150 us past vddd's loss. In that run the current from 60 to 80 us was
   within 0.3 % of the current from 170 to 200 us at tt and fast, so the record now ends at
   80 us, and the branch check at fast shares the stretch row's run. That gave 1831 s. The
   two configurations now run side by side in ``make test``, because the drawn core's run
   fits beside the long transients. The whole run then took 1716 s, with both
   configurations SIGNOFF OPEN on their listed items.

Wake records with repeated times
   A completed wake at tt failed its post with "0 enables in the record". ngspice had taken
   steps of 0.04 ps at a breakpoint, and wrdata printed both times as 2.75000000e-05, so the
   record's time did not rise and every crossing search refused it. The benches that write
   transient records now print 15 digits (``set numdgt=15``).

Sequencer
---------

The clear was released by enable at any time against clk
   The sequencer's flops were cleared from rst_n and enable, and enable also released that
   clear. Enable rises at any time against clk, so a release inside the flops' recovery or
   removal window could leave some flops cleared and others counting (design review,
   finding 19). The clear now drives only a two-flop reset synchroniser. Its second flop is
   en_bias and clears the other flops, so dropping rst_n or enable still clears every output
   without a clock, while the release follows a clock edge. The edge that sees enable is now
   the second rising edge with rst_n and enable high (the third if they rose inside the first
   flop's recovery or removal window), one cycle later than before, and en_buf and READY keep
   their 2 and wake_cycles cycles from that edge. The wake bench moves by exactly 1 us and
   keeps 0.305 mV and 18.2 us of READY margin at tt, 0.279 mV and 15.9 us at slow
   (``signoff sim`` wake). The counter now counts up from zero, because a load of a
   pin-dependent value on an asynchronous clear does not map onto the kit's flops.

A two-cycle gap left the bias generator's start no margin
   The buffer was enabled two cycles after the bias generator, and the bias generator's own
   start takes 1.89, 1.98 and 1.73 us at tt, slow and fast (``signoff sim`` bias_start,
   own_start_us), so the gap left 0.02 us at slow. The buffer's delay is now a two-flop
   shift, and en_buf follows en_bias by three cycles. The floor of the ready count went
   from 16 to 17 with it, because the buffer's settling, counted from the edge that sees
   enable, starts one cycle later. seq_bench checks the three cycles and the new floor on
   the RTL and on the gate netlist. The smallest count settled at READY is now 13, 15 and
   11 at tt, slow and fast, and at the floor READY comes 4.93, 2.98 and 6.75 us after the
   output is within 1 mV with 5 pF, and 5.37, 3.48 and 7.14 us with 10 pF (hand runs of the
   wake's signoff decks with the charge tolerance of 1 aC).

Icarus runs no timing check of the cells
   ``python3 -m elkora.seq_bench`` runs the same bench on the RTL and on the synthesised
   netlist with the kit's cell models (``-gspecify``). Icarus 13 warns that it runs none of the
   cells' $setuphold, $recrem and $width checks, and every path delay in the kit's models is
   zero, so the gate run is a functional one. The bench shows consistent outputs and a latency
   within one edge when enable rises within 1 ns of an edge, at 13 offsets across the cycle.
   Recovery and removal of the flops that the synchroniser clears are timed by the flow.
   Icarus 13 also gives $isunknown of any concatenation as 1, so the bench tests the
   reduction of the bits for an unknown value.

The setup figure of the flow is the bound on the asynchronous inputs
   ``python3 -m flow.seq_flow`` runs the kit's stock OpenROAD flow on ``rtl/elkora_seq.sv`` to
   ``6_final.gds`` under ``build/seq_flow/``, then times the routed design with its extracted
   parasitics once with the slow and once with the fast Liberty, with 5 % derates. It printed
   0 violations, 9.18 ns of setup slack (slow) and 0.108 ns of hold slack (fast), and the flow
   itself took under a minute on two cores. The setup figure comes from the 10 ns ``set_max_delay`` on rst_n and
   enable into the synchroniser's clears, where OpenSTA still counts the 0.32 ns latency of
   the reference pin despite ``-ignore_clock_latency``. The worst clocked setup slack is
   798 ns, recovery 998.7 ns and removal 0.15 ns. The stock flow places its fillers after
   detailed routing, where the router's count does not see them, so ``flow/fill.tcl`` places
   them before it, as ``signoff help closing`` advises for fillers. The router skips the LEF58_ENCLOSURE via rules (DRT-0349), so the GDS
   also goes through the kit's KLayout deck (maximal set without density, one thread, about
   70 s), and drc_violations is the sum of the router's final count and the deck's items.
   Both were 0, and the whole script took about 2 minutes. OpenSTA leaves the arcs from a clear
   to a flop's output untimed by default, so the assertion of the clear is not timed.

The flow stopped in CI on a missing Python package
   The first whole CI run with seq_flow stopped in synthesis: the flow's own
   ``scripts/defaults.py`` imports PyYAML, and CI runs it with the python3 of its own
   environment, which had only pytest, klayout and NumPy (``.ci/run`` in a clean clone, flow
   log ``ModuleNotFoundError: No module named 'yaml'``). The machine's python3 has PyYAML, so
   hand runs had passed. ``.ci/run`` now installs PyYAML into that environment, and the script
   passed there (hand run in the clean clone, 0 violations, 9.18 ns and 0.108 ns).

Core layout
-----------

The core is drawn by ``layout/elkora_core.tcl`` from the kit's Magic generators, with the row
and block helpers in ``layout/strips.tcl``, and ``make layout`` writes
``build/layout/elkora_core.gds`` and the core's own extracted netlist
``build/layout/elkora_core.spice``. Each narrow-finger device is a stack of rows mirrored in
pairs, so that two neighbouring rows share a well-tie stripe on the source net and a drain
bus. Every block sits in its own n-well, tied to the source of its devices, inside a
substrate ring on vss. The buses leave each row at its ends for metal3 columns beside the
block, and metal4 joins the columns of different blocks. The sizes are a table of variables
at the top of the script. ``doc/layout.png`` is drawn from the GDS by ``make layout-plot``.

===============  ==========================================================================
band, top first  blocks, left to right
===============  ==========================================================================
pre-regulator    M3, 64 rows of 250 fingers, with the 30 um VREG cmim over it
line regulator   M8, 32 rows of 250 fingers; the dummy well on leak (52 by 40 um) with the
                 21 um cmim over it
bias             M6 with M7, 6 rows of 150 fingers; M4, 2 rows of 50 fingers; M8C; MD2;
                 MD1; the 9 um VREF cmim over the band
output stack     M5A, 84 fingers and two dummies at each end; M5B with the trim units, 148
                 fingers and two dummies at each end; MQ1 to MQ4 in one row; MQ0
replica          MLR in two parts with MLD between them; MLB
===============  ==========================================================================

M6 takes whole drain contacts of the M6 and M7 rows, 8 or 9 in each row, spread evenly along
the row and placed symmetrically about the middle row. M5B and the trim units share one strip
of 10 um fingers, and each finger's gate goes to its own bus above the well. The fingers are
ordered mirror-symmetrically about the middle of the strip, so every unit has its centroid
there. Every dummy has its drain, source and gate on one net.

=========  =========  ===================================================
port       layer      place
=========  =========  ===================================================
vdda       Metal3     top of the column on the right of M3
vss        Metal1     substrate ring, lower left corner
vref       Metal4     left end of the vref line in the bias band
trim_n4-0  Metal2     gate buses of M5B at the right edge, trim_n4 on top
=========  =========  ===================================================

=======================================================  ===============================  ======
check                                                    result                           time
=======================================================  ===============================  ======
``make layout``, GDS and own netlist                     written                          45 s
kit DRC deck, maximal set without density                0 errors                         85 s
pex, own netlist against the schematic                   match, 5.6 pF of wiring          28 s
LVS against the schematic                                refused, see below (listed)      1 s
LVS against a copy without the isolbox lines             match (hand run)                 32 s
``signoff extract``                                      21262 MOS instances              30 s
=======================================================  ===============================  ======

The checks are ``signoff run signoff/elkora_core.toml --only`` with the check's name, on one
or two cores. The latch-up tie distance (LU.b) and the spaces beside wide lines (M1.e and M1.f
to M5.e and M5.f, TM2.bR) are rules of the kit's deck that this DRC runs: its reports declare
each of them and hold no item (``--only drc``, front.lyrdb and back.lyrdb under
``build/signoff/elkora_core/drc``), so the project keeps no rule script of its own. The layout covers 64,640 um2 before the larger M3 (signoff figure
elkora_core.area_um2).

Narrow fingers from Magic's generator
   Single fingers of 0.2 by 2 um and 0.175 by 1 um, and strips of 16 of each with their well
   tie, n-well and substrate ring, pass the kit's DRC deck (``make layout-fingers``, then the
   kit's ``run_drc.py`` with one thread and no density). The generator's bare fingers break
   M1.b, because the gate contact's metal1 comes within 0.164 um of the narrow source and
   drain contacts, and M1.d and M2.d on the unwired contacts. The row helper moves the gate
   contact up and gives each source and drain pad its minimum area.

Finger width rounded to the grid
   The generator rounds half the width to the 5 nm grid, so it draws a 0.175 um finger
   0.18 um wide, and extraction gives w=0.18u, 2.9 % off and outside the 1 % that LVS allows.
   The row helper draws the finger 0.17 um wide and adds a 5 nm strip of active along the upper
   edge of the channel. The gate in the GDS is then 0.175 um and extraction gives w=0.175u.

One extracted instance per finger
   ``signoff extract`` writes one instance for every finger: 16 for a 16-finger strip, and
   21262 for the first drawn core, of which 12000 were M3 and 8000 M8. Each instance carries
   the PSP model's fixed 1 fS, so M3 and M8 together would add about 20 pS, or 10 pA at
   0.5 V, more than the whole core draws at the slow corner. Magic merges parallel fingers
   only on a flattened layout (``flatten``, ``extract all``, ``ext2spice merge``). So
   ``layout/extract.tcl`` extracts a flat copy with capacitance only, and
   ``layout/netlist.py`` writes each merged device in the schematic's form (the width of all
   fingers and ng), with the name, line order and source side of the schematic device on the
   same nets, the ports and ``wells`` parameter of the schematic's .subckt line, and one
   isolbox with mf={wells} for each drawn n-well. A well's net is traced from its ties to the
   labels with KLayout, and its w and l are the sides of the rectangle with its area and
   perimeter. ``signoff/elkora.toml`` and ``signoff/elkora_core.toml`` name this netlist as
   the core's ``extracted`` one. Written with m instead of ng (w=0.175u m=12000), the same
   devices gave no operating point at any corner, and ngspice fell back to a transient
   operating point with VREF near 0 (``signoff sim`` core_tc, tt).

Diffusion of vbot on one terminal
   Both extractions first put 471 um2 and 3.7 mm of P+ diffusion on the source of MQ0, a
   junction from vbot to VREG that the layout does not have. Magic gives no diffusion of its
   own to a device whose source and drain are one net (MQ0 to MQ4 and the dummies), and
   ext2spice charges the whole diffusion of that net to the first such device it writes.
   Such devices are now written without areas, so the kit computes their junctions from w
   and ng as in the schematic. Every other device keeps Magic's drawn areas. The drawn narrow
   fingers have 0.057 um2 of diffusion on each side, against 0.033 um2 in the kit's estimate
   from ng, so the extracted M3, M8, M6, M7 and M4 carry 1.7 times the schematic's junction
   area.

Floating metal and the operating point
   Magic found five metal nets that no device touched (unused buses of the MLR, MQ and MQ0
   rows). A net of capacitors alone leaves the matrix singular, and the extracted core's
   operating point failed ("check node xcore.m2_72004_3320#"). The buses are no longer
   drawn, and ``layout/netlist.py`` refuses such a net. The operating point of core_tc also
   depends on the order of the netlist's lines: three of six random orders of the
   schematic's own lines lost it at tt at some temperatures (hand runs at codes 0, 16 and
   31). The M5B dummies, whose four terminals are all on vbot, tipped the extracted core the
   same way at tt. They carry no current and are left out of the own netlist.

Wire estimates and well diodes against LVS
   LVS refuses ideal capacitors, so the schematic's wire estimates (CWREG, CWC, CWA, CWG and
   CWB) came out once the core was drawn, and the extracted wiring replaces them. LVS also
   refuses the schematic's isolbox well diodes ("XDW3 uses isolbox, which is neither a
   defined subcircuit nor a device of the kit"). For such a schematic ``signoff`` extracts
   the layout with the kit's KLayout deck, which finds an isolbox only in a drawn isolation
   box, so plain n-wells cannot match them. Without the isolbox lines no netlist would carry
   the wells' leakage, and the pex check, which compares the own netlist with the schematic,
   then fails on the own netlist's wells. The schematic therefore keeps one isolbox for each
   drawn well, pex passes, and the LVS item is listed as a fault of the tool, with pex and a
   hand LVS run on a copy without the isolbox lines standing in.

Planted layout faults
   The first layout fault ties M5A's well into the vbot column (``tests/faults/m5a_well_on_vbot.patch``).
   LVS catches it on a copy of the schematic without its isolbox lines ("port vref lacks 1
   sg13_hv_pmos body", hand run), and pex reports it as a mismatch of the own netlist. pex
   reports a mismatch as an error rather than a failed item, and the fault runner counts no
   error as a catch (``signoff run signoff/elkora_core.toml``, faults: "no item of pex went
   from pass to fail"). The case stays planted and listed. A second fault packs the output
   stack's gate buses at 0.5 um instead of 0.6 um (``tests/faults/gate_buses_packed.patch``),
   which the kit's DRC deck catches as six M2.b spaces of 0.2 um (hand run of ``--only
   drc,pex`` on a patched copy; pex still passes).

Wiring of the drawn core
   The largest couplings that ``signoff extract`` finds lie between the source and drain
   buses of the long arrays (vdda to VREG 3.0 pF once M3 grew to 16000 fingers, vcas8 to
   VREG 1.5 pF), and between the gate straps of M6 and M7 and the sources that cross them on
   metal2 (gate to node A 0.55 pF). They carry VREG up on the supply ramp and add about
   40 % to the capacitance of VREF, vbot and VREG, which is why the extracted core starts
   more slowly than the schematic (start-up at the slow corner, above).

Extracted core against the schematic
   The figures are ``signoff sim signoff/elkora.toml core_tc core_ls core_startup --corner
   CORNER --samples 0``, on the own extracted netlist and with ``--schematic``.

   ======  =========  ===========  =========  =======  ==========  ===========  ==========
   corner  netlist    tc, ppm/C    best code  VREF mV  LS, %/V     start-up, s  wells, mV
   ======  =========  ===========  =========  =======  ==========  ===========  ==========
   tt      layout     26.7         9          198.85   0.045       0.0245       0.0072
   tt      schematic  28.0         9          198.83   0.045       0.0091       0.0070
   slow    layout     99.3         27         165.11   0.031       0.837        0.0102
   slow    schematic  98.2         27         165.01   0.030       0.446        0.0082
   fast    layout     12.5         5          222.61   0.145       0.0016       0.0199
   fast    schematic  12.1         5          222.60   0.145       0.0013       0.0200
   ======  =========  ===========  =========  =======  ==========  ===========  ==========

   The solver shift is under 0.02 mV on both netlists at every corner.

Model
-----

``elkora/model.py`` writes each stacked output device as a diode-connected subthreshold device
carrying I7, in the form of the threshold-step reference (the pMOS-only picowatt reference,
Sections 2.3 to 2.5):

   VSG = step + slope T + m VT ln(T / T0) + n VT ln(W0 / W) - n VT ln(1 - exp(-VSG / VT))

The step and slope stand for the threshold pair's difference with the constant part of the
current ratio. W is the lower device's width with the trim units that the code turns on, so the
trim acts through ln(W). The supply acts through the pre-regulator's gain dVREG/dVDDA and the
second stage's dVREF/dVREG. The model bench fits these at the corner from six operating points
of the core (codes 0 and 31 at 0, 35 and 70 C) and one supply sweep at code 16 and 27 C, picks
its own best code, and sweeps the transistors at that code from 0 to 70 C in 5 C steps. The
buffer's offset, unity-gain frequency, phase margin and slew rate come from the buffer's own
operating point, loop gain and enable transient in the same run. The settling time follows
from a slew phase and a two-pole decay, and the noise is the .noise density of the core and the
buffer integrated over 0.1 to 10 Hz.

A model linear in temperature misses the curvature
   With step and slope alone, the model's output at the best code was 0.13 mV from the
   transistors at tt and 0.55 mV at slow, and 0.68 mV at the worst code at slow (hand run of
   the fit against a sweep of all 32 codes, extracted core, 1.8 V). The cause is the
   specific current of the device, mu Cd VT^2 in the subthreshold law, whose power of T does
   not cancel between the narrow M8 fingers and the wide M5 fingers. The fix is the term
   m VT ln(T / T0), with its own exponent for each device (0.4 at tt, 1.9 and 2.9 at slow).
   The model bench then gives vref_error_mv of 0.086, 0.195 and 0.513 at tt, slow and fast
   (``signoff sim`` model). The fast corner runs at 3.3 V, and the same fit at 1.8 V is
   0.12 mV from the transistors (hand run), so the gap grows with the supply.

A layout slip in the trim units is refused before it is simulated
   The planted fault for the model first exchanged the gate buses of trim units 3 and 4 in
   the layout alone. The model bench gave vref_error_mv of 6.6 on that netlist (hand run at
   tt), but ``signoff run`` refuses an extracted netlist whose devices differ from the
   schematic before it simulates, and the fault runner counts that error as no catch. The
   fault (``tests/faults/trim_weights_swapped.patch``) now exchanges the two units in the
   schematic and in the layout drawn from it, and model_agreement catches it
   (``signoff run signoff/elkora.toml --only faults``).

The buffer's enable transient overshot
   Before the first stage was precharged, the model's settling time at tt was 2.73 us and
   the buffer's own enable transient in the same run settled within 1 mV in 4.73 us, after
   rising to about 440 mV at 2 us (model bench, tt, buffer_settle_us). The first stage and
   the Miller capacitor started from their power-down levels, which a small-signal model
   with a slew limit does not hold. With the precharged first stage and the 2 pF Miller
   capacitor the output rises without passing its final value, and the model's slew phase
   and two-pole decay give 9.92 us against the transistors' 10.31 us at tt (``signoff sim
   signoff/elkora.toml model --corner tt``).
