# Elkora

Elkora is a picowatt voltage reference hard macro on IHP SG13G2 for the always-on domain of
IoT sensor chips. A core built only of sg13_hv_pmos transistors holds VREF near 190 mV on a
few hundred picoamperes. A two-stage Miller buffer, enabled only around a measurement, drives
VOUT into 5 pF and is stable to 10 pF; its first stage is precharged while the bias generator
starts, so VOUT rises to its value without overshoot. A sequencer on the 1.2 V logic supply enables the bias
generator, then the buffer, and raises READY after a count set on pins.

```
 vdda ──┬────────────────┬─────────────────────┬───────────────────────┐
        │                │                     │                       │
   elkora_core      elkora_bias ──nbias──▶ elkora_buffer ──▶ vout (5 pF to 10 pF)
   always on   vref ─────────────────────────▶ inp
   trim_n[4:0]           ▲ en_bias             ▲ en_buf
                         │                     │
               elkora_levelshift      elkora_levelshift        vddd to vdda
                         ▲                     ▲
                  elkora_seq, sg13g2_stdcell cells on vddd
          clk  rst_n  enable  wake_cycles[5:0]  ──▶ ready
```

The core sets VREF from the threshold difference of two pMOS widths. Narrow fingers
(M8, 0.175 um by 1 um) feed two stacked output devices of wide fingers (M5A and M5B, 10 um by
1 um) at zero gate-source voltage, so the output is twice a threshold step. The step comes from
the narrow-channel threshold loss of sg13_hv_pmos, because the kit offers a single oxide for
this supply. Five binary-weighted units beside M5B trim the temperature coefficient, a
replica well cancels the leakage of the output wells, and companions of the trim units cancel
the off units' gate-induced drain leakage.

The core is drawn in Magic from the kit's device generators (`layout/elkora_core.tcl`).
`make layout` writes its GDS and its own extracted netlist, one merged instance a device with
the drawn wells' diodes, under `build/layout/`.

![core layout](doc/layout.png)

The datasheet, with pins, operating conditions, the wake-up sequence and the electrical
characteristics over corners and mismatch, is [doc/datasheet.rst](doc/datasheet.rst).

## Results

The figures come from the last whole run of `.ci/run` in a clean clone, which runs
`signoff run` on `signoff/elkora.toml` (every row of the whole circuit) and on
`signoff/elkora_core.toml` (the drawn core alone). In both, the core is simulated from its own
extracted netlist, and the bias generator, buffer and level shifters from their schematics;
signoff's own table of the first run names the whole run as schematic, although its netlists
folder holds the core's extracted netlist. So every core figure (core_tc, core_ls,
core_startup) is extracted, and the figures of the whole circuit (wake, supply, noise,
vout_tc) carry the extracted core with the other blocks as schematics. bias_start, buffer_pm,
buffer_wake, buffer_drive and levelshift are schematic. The corners are tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, wcs passives) and fast
(ff, 3.3 V, 70 C, bcs passives); a row's own supply or temperature, where it has one, replaces
the corner's. One bench at one corner is rerun with
`signoff sim signoff/elkora.toml BENCH --corner CORNER` (add `--schematic` for the core's
schematic). Open rows are listed with their reasons in `signoff/pending`.

| row | bench | netlist | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|---|
| tc_trimmed (both configurations) | core_tc | extracted | at most 150 ppm/C | 26.7 (code 9) | 99.3 (code 27) | 12.5 (code 5) | met |
| tc_mismatch | core_tc, 20 samples | extracted | at most 300 ppm/C | 29.5 worst | | | met |
| line_sensitivity | core_ls | extracted | at most 0.5 %/V | 0.045 | 0.031 | 0.145 | met |
| idd_power_down | supply, 3.3 V | whole | at most 2 nA | 0.266 | | | met |
| idd_active | supply, 3.3 V | whole | at most 4 uA | 3.26 | | | met |
| wake_settling | wake | whole | at most 1 mV | 0.358 | 0.108 | 0.226 | met |
| buffer_phase_margin | buffer_pm, 5 pF and 10 pF | schematic | at least 55 deg | 82.5 | 83.1 | 82.0 | met |
| core_startup | core_startup | extracted | at most 0.5 s | 0.025 | 0.838 | 0.0016 | missed at slow, and by more at ss, 0 C, 3.3 V |
| wake_ready | wake | whole | at least 0 us | 12.3 | 10.1 | 14.4 | met |
| function_typical | wake, code 16 | whole | 180 to 220 mV | 193.8 | | | met |
| bias_startup | bias_start | schematic | at most 5 us | 3.01 | 3.01 | 3.01 | met |
| model_agreement | model | extracted and model | at most 1 mV | 0.086 | | | met |
| sequencer_bench | seq_bench | RTL and gates | 0 failures | 0 | | | met |
| sequencer_routing | seq_flow | routed | 0 violations | 0 | | | met |
| sequencer_setup_slack | seq_flow | routed, slow and fast | at least 0 ns | 9.16 | | | met |
| sequencer_hold_slack | seq_flow | routed, slow and fast | at least 0 ns | 0.111 | | | met |
| idd_power_down_hot (stretch) | supply | whole | at most 20 nA | | | 17.6 | met |
| noise (stretch) | noise | whole | at most 60 uV | 52.1 | 65.0 | 54.5 | missed at slow |
| levelshift_flip (own) | levelshift, 1.5 V and 3.3 V | schematic | at most 100 ns | 7.74 | 9.08 | 7.20 | met |
| idd_no_vddd (own) | supply, 3.3 V, vddd at 0 | whole | at most 2 nA | 0.922 | | | met |
| idd_vddd_lost (own) | supply, 3.3 V, vddd lost while awake | whole | at most 2 nA | 0.267 | | | met |
| supply_branch (own) | supply, 3.3 V | whole | 1 | 1 | | 1 | met |
| levelshift_off_no_vddd (own) | levelshift, vddd at 0, 1.5 to 3.3 V | schematic | at most 0.1 V | 1e-9 | 2e-11 | 8e-8 | met |
| levelshift_drop_off (own) | levelshift, 1.5 V and 3.3 V | schematic | at most 100 us | 0.42 | 0.46 | 0.48 | met |
| vddd_sag_ready_low (own) | vddd_sag | whole | at most 0.1 V | 0.00008 | 0.00008 | 0.00007 | met |
| vddd_sag_settling (own) | vddd_sag | whole | at most 1 mV | 0.373 | 0.198 | 0.323 | met |
| vddd_sag_overshoot (own) | vddd_sag | whole | at most 1 mV | 0.0004 | 0 | 0.074 | met |
| vddd_sag_ready (own) | vddd_sag | whole | at least 0 us | 12.9 | 10.8 | 14.7 | met |
| solver_options (own) | core_tc | extracted | at most 0.1 mV | 0.0006 | 0.012 | 0.00001 | met |
| well_leakage (own) | core_tc | extracted | at most 0.5 mV | 0.007 | 0.010 | 0.020 | met |
| bias_start_on_ramp (own) | bias_start, 1 us and 1 ms ramps | schematic | at most 5 us | 1.59 | 1.64 | 1.51 | met |
| wake_overshoot (own) | wake, three wakes, 5 pF | whole | at most 1 mV | 0.00048 | 0.0021 | 0.086 | met |
| wake_overshoot_10p (own) | wake, three wakes, 10 pF | whole | at most 1 mV | 0.00066 | 0.0014 | 0.100 | met |
| buffer_wake_overshoot (own) | buffer_wake, 5 pF and 10 pF | schematic | at most 1 mV | 0.00044 | 0.0020 | 0.0011 | met |
| wake_ready_floor (own) | wake, floor count, 5 pF | whole | at least 0 us | 4.93 | 2.98 | 6.75 | met |
| wake_ready_floor_10p (own) | wake, floor count, 10 pF | whole | at least 0 us | 5.37 | 3.48 | 7.14 | met |
| vout_tc_trimmed (own) | vout_tc | whole | at most 150 ppm/C | 26.9 (code 9) | 89.2 (code 31) | 13.0 (code 5) | met |
| vout_tc_mismatch (own) | vout_tc, 20 samples | whole | at most 300 ppm/C | 29.6 worst | | | met |

In the netlist column, extracted is the core's own extracted netlist, whole is the whole circuit
with the extracted core and the other blocks as schematics, and schematic is a block's
schematic. model_agreement compares the model, fitted to short runs of the extracted core, with
a sweep of the extracted core at the model's best code. The sequencer's rows are logic
simulation (RTL and the gate netlist in Icarus) and the routed sequencer timed at the slow and
fast Liberty corners, and they sit in the tt column. A blank cell is a corner at which the row
is not judged. The drawn core (`signoff/elkora_core.toml`)
passes DRC with no error in the kit's deck, and its own netlist matches the schematic in the
pex check; its LVS item is open, because the check refuses the schematic's n-well diodes (a
fault of the tool, listed in `signoff/pending`). Other figures of the same run:

| figure | bench | tt | slow | fast |
|---|---|---|---|---|
| VREF at the best code (mV), extracted core | core_tc | 198.9 | 165.1 | 222.6 |
| TC at code 16, untrimmed (ppm/C), extracted core | core_tc | 87.1 | 144.7 | 123.6 |
| buffered output at code 16 (mV) | wake | 193.8 | 172.4 | 213.7 |
| enable kick on VREF (mV) | wake | 0.404 | 0.357 | 0.154 |
| output within 1 mV after enable, 5 pF (us) | wake | 14.4 | 16.7 | 12.4 |
| output error 20 us after enable, 5 pF (mV) | wake | 0.358 | 0.108 | 0.226 |
| smallest count settled at READY, 5 pF and 10 pF | wake | 13, 13 | 15, 15 | 11, 11 |
| buffer source and sink current, 10 pF (uA) | buffer_drive, signoff sim | 2.26, 597 | 1.79, 443 | 3.18, 1216 |
| buffer rise rate, 100 mV step, 10 pF (V/us) | buffer_drive, signoff sim | 0.0227 | 0.0182 | 0.0292 |
| buffer offset without mismatch (mV) | buffer_pm | 0.082 | 0.074 | 0.098 |
| buffer offset, sigma of the 20 samples (mV) | vout_tc | 3.30 | | |
| bias current (uA) | bias_start | 0.201 | 0.163 | 0.276 |
| bias generator's own start, buffer held off (us) | bias_start | 1.89 | 1.98 | 1.73 |
| margin of the own start against the 3 us gap (us) | bias_start | 1.11 | 1.02 | 1.27 |
| drop-out level of vddd, 1.5 V and 3.3 V (V) | levelshift | 0.402, 0.545 | 0.464, 0.636 | 0.312, 0.438 |
| droop and recovery to 1 mV, 1 uA load step, 10 pF (mV, us) | load_step, signoff sim | 18.9, 5.11 | 23.3, 6.35 | 14.7, 3.85 |
| overshoot and recovery at the load's release (mV, us) | load_step, signoff sim | 19.7, 5.40 | 24.7, 7.12 | 15.0, 3.89 |
| output impedance at 10 Hz and 10 kHz, 10 pF (ohm) | buffer_zout, signoff sim | 38, 2081 | 41, 2882 | 36, 1383 |
| VREF's TC at VOUT's best code (ppm/C) | vout_tc | 26.7 | 90.0 | 12.5 |

The core's schematic and its extracted netlist agree within 1.3 ppm/C on tc_trimmed and within
0.1 mV on VREF at the three corners (`signoff sim` with and without `--schematic`); the extracted core starts more slowly, because its wiring
and drawn junctions add capacitance (design notes, Core layout). The runs at the crossing
corners outside CI are in `doc/crossings.rst` (`make crossings`).

## Use

| pin | domain | function |
|---|---|---|
| vdda | 1.5 to 3.3 V | analog supply |
| vddd | 1.08 to 1.32 V | logic supply of the sequencer and the level shifters' inputs |
| vss | | ground of both domains |
| vout | vdda | buffered reference, pulled to vss in power-down |
| trim_n[4:0] | vdda, static | temperature trim, code N is trim_n = ~N |
| clk | vddd | 1 MHz clock |
| rst_n | vddd | asynchronous reset, active low |
| enable | vddd | wake request, held high for the whole measurement |
| wake_cycles[5:0] | vddd, static | READY delay in clock cycles from the edge that sees enable, 0 selects 25 and values below 17 count as 17 |
| ready | vddd | output valid |

The edge that sees enable is the second rising edge of clk with rst_n and enable high, because
the release of the sequencer's clear passes a two-flop synchroniser. Enable must rise after vdda
is up, and rst_n must be low whenever vddd is below its range (the system's brown-out reset),
because each level shifter drops its enable once vddd falls below 0.31 to 0.64 V while the
sequencer's cells may still hold their state. With vddd absent, or lost while the macro is
awake, the level shifters settle disabled. The datasheet gives the timing and the electrical
characteristics.

## Build and check

The project needs ngspice 45, Yosys with read_slang, Magic, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 with pytest, NumPy and the klayout
module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. Today the verdict of both
configurations is SIGNOFF OPEN, because the rows in `signoff/pending` are not met.

The main job, the whole circuit waking at the typical corner with the sequencer's cells as
transistors:

    make wake

The tests, the unit tests of the measurements followed by the whole sign-off of every
configuration in `signoff/` (side by side, each printed once all have ended), as CI runs them:

    make test

The last whole run of `.ci/run` from a clean clone, with an empty HOME, took about 29
minutes on 8 cores (1716 s, of which `make test` took 1705 s). Both configurations ended
SIGNOFF OPEN, with the open items listed in `signoff/pending`. Six planted faults were caught: the buffer's Miller capacitor drawn at a
ninth of its area (buffer_phase_margin), the buffer's first-stage clamp held through the
precharge (buffer_wake_overshoot), trim units 3 and 4 exchanged (model_agreement), READY one
cycle early (sequencer_bench), the level shifter's pull-up removed (levelshift_off_no_vddd)
and the packed gate buses of the core (DRC). The seventh, the M5A well on vbot, is not
counted as caught, for the reason given in `signoff/pending`.

`make` alone synthesises `rtl/elkora_seq.sv` onto sg13g2_stdcell and writes its SPICE and
Verilog netlists to `build/`. `make seq-bench` runs the sequencer's self-checking testbench in
Icarus on the RTL and on the gate netlist, and `make seq-flow` takes the sequencer through the
kit's stock OpenROAD flow to a routed GDS under `build/seq_flow/` and times it at the slow and
fast Liberty corners. `make layout` draws the core and writes its GDS and own extracted netlist,
and `make layout-plot` redraws `doc/layout.png`. `make model-records` runs the model bench at
the three corners and over 20 mismatch samples and writes `doc/model_records.rst` with the
model's curves and parameters, and `make plots` redraws the datasheet's curves from them and from
the last whole run. `.ci/run` installs what the checks use and then runs `make test`. The
klayout module and NumPy come from PyPI into CI's own environment, and `PYTHON_EXE` names the
Python that has klayout.

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level |
| rtl/ | the sequencer |
| bench/ | ngspice decks, one a bench, the drive and the buffer's running levels that several share, the model's decks and the sequencer's testbench |
| elkora/ | measurements read from bench records, the model, the sequencer bench's command |
| signoff/ | locked limits, configuration, open items |
| tests/ | unit tests, their cases, planted faults |
| layout/ | the core's Magic script, its extraction and netlist writer, the layout plot script |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| doc/ | datasheet, design notes, the review table, the crossing runs, the model's records and the plots with their script |
