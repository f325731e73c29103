# Elkora

Elkora is a picowatt voltage reference hard macro on IHP SG13G2 for the always-on domain of
IoT sensor chips. A core built only of sg13_hv_pmos transistors holds VREF near 190 mV on a
few hundred picoamperes. A two-stage Miller buffer, enabled only around a measurement, drives
VOUT into 5 pF and is stable to 10 pF. A sequencer on the 1.2 V logic supply enables the bias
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

The core sets VREF from the threshold difference of two pMOS geometries. A narrow, short
device (M8) feeds two stacked wide, long output devices (M5A and M5B) at zero gate-source
voltage, so the output is twice a threshold step. The step comes from the narrow-channel and
short-channel threshold loss of sg13_hv_pmos, because the kit offers a single oxide for this
supply. Five binary-weighted units beside M5B trim the temperature coefficient.

## Results

Every figure below is from the schematic (no block is drawn yet), made by
`signoff sim signoff/elkora.toml BENCH --corner CORNER` on the bench named in the row. The
corners are tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, wcs passives) and fast (ff, 3.3 V, 70 C,
bcs passives). A row's own supply or temperature, where it has one, replaces the corner's.
Open rows are listed with their reasons in `signoff/pending`.

| row | bench | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| tc_trimmed | core_tc | at most 150 ppm/C | 47.0 (code 11) | 296 (code 29) | 65.1 (code 31) | open at slow |
| tc_mismatch | core_tc, 20 samples | at most 300 ppm/C | 51.2 worst | | | met |
| line_sensitivity | core_ls | at most 0.5 %/V | 1.48 | 1.10 | 1.43 | open |
| idd_power_down | supply, 3.3 V | at most 2 nA | 0.112 | | | met |
| idd_active | supply, 3.3 V | at most 4 uA | 2.85 | | | met |
| wake_settling | wake | at most 1 mV | 0.120 | 0.100 | 0.129 | met |
| buffer_phase_margin | buffer_pm, 5 pF and 10 pF | at least 55 deg | 70.4 | 72.0 | 68.9 | met |
| core_startup | core_startup | at most 0.5 s | 0.069 | over 2.5 | 0.0013 | open at slow |
| wake_ready | wake | at least 0 us | 18.5 | 14.0 | 19.4 | met |
| function_typical | wake, code 16 | 180 to 220 mV | 186.9 | | | met |
| bias_startup | bias_start | at most 5 us | 2.62 | 2.78 | 2.43 | met |
| model_agreement | model | at most 1 mV | | | | not built |
| sequencer_bench | seq_bench | 0 failures | | | | not built |
| sequencer_routing | seq_flow | 0 violations | | | | not built |
| sequencer_setup_slack | seq_flow | at least 0 ns | | | | not built |
| sequencer_hold_slack | seq_flow | at least 0 ns | | | | not built |
| idd_power_down_hot (stretch) | supply | at most 20 nA | | | 19.96 | met |
| noise (stretch) | noise | at most 60 uV | 61.8 | 60.1 | 61.5 | missed |
| levelshift_flip (own) | levelshift, 1.5 V and 3.3 V | at most 100 ns | 7.66 | 8.98 | 7.13 | met |
| idd_no_vddd (own) | supply, 3.3 V, vddd at 0 | at most 2 nA | 1.45 | | | met |
| solver_options (own) | core_tc | at most 0.1 mV | 0.009 | 0.74 | 0.0001 | open at slow |
| well_leakage (own) | core_tc | at most 0.5 mV | 0.75 | 5.7 | 0.09 | open at tt and slow |

A blank cell is a corner at which the row is not judged. Other figures the benches print:

| figure | bench | tt | slow | fast |
|---|---|---|---|---|
| VREF at the best code (mV) | core_tc | 194.3 | 73.5 | 281.0 |
| buffered output at code 16 (mV) | wake | 186.9 | 82.5 | 300.5 |
| enable kick on VREF (mV) | wake | 0.119 | 0.100 | 0.100 |
| output settled after enable (us) | wake | 7.2 | 11.8 | 6.4 |
| bias current (uA) | bias_start | 0.202 | 0.163 | 0.276 |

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
| wake_cycles[5:0] | vddd, static | READY delay in clock cycles from the edge that sees enable, 0 selects 25 and values below 3 count as 3 |
| ready | vddd | output valid |

Enable must rise after vdda is up, and must fall before vddd is removed. With vddd absent the
level shifters settle disabled.

## Build and check

The project needs ngspice 45, Yosys with read_slang, GNU make, Python 3 with pytest, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. Today the verdict is SIGNOFF OPEN, because
the rows in `signoff/pending` are not met or not built.

The main job, the whole circuit waking at the typical corner with the sequencer's cells as
transistors:

    make wake

The tests, the unit tests of the measurements followed by the whole sign-off, as CI runs them:

    make test

The last whole run of `.ci/run` from a clean clone took about 10 minutes on 8 cores (570 s, of
which `make test` took 559 s and the sign-off's spec check 554 s; earlier runs of the same
benches on the same machine took 349 s and 494 s); it ended SIGNOFF OPEN, with 10 of the 20
spec items passed, the planted fault caught, and the rest listed in `signoff/pending`.

`make` alone synthesises `rtl/elkora_seq.sv` onto sg13g2_stdcell and writes the SPICE netlist
to `build/`. `.ci/run` installs what the checks use and then runs `make test`.

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level |
| rtl/ | the sequencer |
| bench/ | ngspice decks, one a bench, and the drive that several share |
| elkora/ | measurements read from bench records |
| signoff/ | locked limits, configuration, open items |
| tests/ | unit tests, their cases, planted faults |
| doc/ | design notes and the review table |
