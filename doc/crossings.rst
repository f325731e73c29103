Crossing runs
=============

CI judges every row at three corners (tt, slow and fast), which pair slow transistors with a
low supply and cold, and fast transistors with a high supply and heat. The crossing runs put
each block's benches once at the corners between them: slow and cold, fast and hot at 1.5 V
(the pre-regulator's headroom), the skewed sf and fs corners, the level shifters and the whole
circuit with vdda at 3.3 V and vddd at 1.08 V, vdda ramps of 10 us and 10 ms, and worst and
best passives against typical transistors. They run outside CI because of their CPU time.

Every figure is from the schematic, made by ``signoff sim`` on ``bench/crossings.toml``, which
adds the crossing corners to the sign-off configuration. A case runs at its corner's supply
and temperature, which replace a row's own (tc_trimmed is held at 1.5 V at fast_hot_low, for
example). The ramp cases set the deck parameter ``ramp``. The supply bench runs its ramp cases
at tt and 3.3 V, where the row with vddd held at 0 binds. A row that the specification binds at
named corners only is not judged at the others, and its figure is printed. A case whose
simulation fails, or that does not print a row's figure, counts as a miss.

The page is written by ``make crossings``, which keeps each run and its log in
``build/crossings``.

These runs were made before the buffer took its precharged first stage, its 2 pF Miller
capacitor, its output source of twelve bias units and its 1 um by 2.75 um input pair, and
before the sequencer's floor of 16 cycles.
The figures of the benches that hold the buffer (buffer_pm, bias_start, supply and wake) are
therefore those of the former buffer, and the crossing runs of the present buffer have not
been made. The core's benches have since moved to ngspice's KLU solver (design notes, Core),
and their crossing runs have not been repeated with it either.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 10 10

   * - corner
     - process
     - vdda
     - temperature
     - vddd
     - passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - 1.2 V
     - typ
   * - slow
     - ss
     - 1.5 V
     - 0 C
     - 1.08 V
     - wcs
   * - fast
     - ff
     - 3.3 V
     - 70 C
     - 1.32 V
     - bcs
   * - slow_cold
     - ss
     - 1.5 V
     - 0 C
     - 1.08 V
     - typ
   * - fast_hot_low
     - ff
     - 1.5 V
     - 70 C
     - 1.32 V
     - typ
   * - sf_cold
     - sf
     - 1.5 V
     - 0 C
     - 1.08 V
     - typ
   * - sf_hot
     - sf
     - 3.3 V
     - 70 C
     - 1.32 V
     - typ
   * - fs_cold
     - fs
     - 1.5 V
     - 0 C
     - 1.08 V
     - typ
   * - fs_hot
     - fs
     - 3.3 V
     - 70 C
     - 1.32 V
     - typ
   * - slow_cold_high
     - ss
     - 3.3 V
     - 0 C
     - 1.08 V
     - typ
   * - sf_cold_high
     - sf
     - 3.3 V
     - 0 C
     - 1.08 V
     - typ
   * - tt_wcs
     - tt
     - 1.8 V
     - 27 C
     - 1.2 V
     - wcs
   * - tt_bcs
     - tt
     - 1.8 V
     - 27 C
     - 1.2 V
     - bcs

Results
-------

All 88 judged figures met their limits.

.. list-table::
   :header-rows: 1
   :widths: 14 28 12 16 10 16 8

   * - case
     - settings
     - bench
     - figure
     - value
     - limit
     - status
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - best_code
     - 26
     -
     - printed
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - solver_shift_mv
     - 0.01578
     - at most 0.1 mV
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - tc_best_ppm
     - 96.49
     - at most 150 ppm/C
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - vref_mv
     - 165.6
     -
     - printed
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - well_shift_mv
     - 0.01261
     - at most 0.5 mV
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - core_tc
     - best_code
     - 5
     -
     - printed
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - core_tc
     - solver_shift_mv
     - 5.302e-06
     - at most 0.1 mV
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - core_tc
     - tc_best_ppm
     - 13.69
     - at most 150 ppm/C
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - core_tc
     - vref_mv
     - 222.6
     -
     - printed
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - core_tc
     - well_shift_mv
     - 0.01985
     - at most 0.5 mV
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - best_code
     - 6
     -
     - printed
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - solver_shift_mv
     - 0.001789
     - at most 0.1 mV
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - tc_best_ppm
     - 17.17
     - at most 150 ppm/C
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - vref_mv
     - 211.6
     -
     - printed
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - well_shift_mv
     - 0.03975
     - at most 0.5 mV
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - best_code
     - 7
     -
     - printed
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - solver_shift_mv
     - 1.895e-05
     - at most 0.1 mV
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - tc_best_ppm
     - 14.18
     - at most 150 ppm/C
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - vref_mv
     - 210.9
     -
     - printed
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - well_shift_mv
     - 0.04096
     - at most 0.5 mV
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - best_code
     - 13
     -
     - printed
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - solver_shift_mv
     - 0.007555
     - at most 0.1 mV
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - tc_best_ppm
     - 41.39
     - at most 150 ppm/C
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - vref_mv
     - 184.9
     -
     - printed
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - core_tc
     - well_shift_mv
     - 0.007498
     - at most 0.5 mV
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - best_code
     - 14
     -
     - printed
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - solver_shift_mv
     - 5.646e-05
     - at most 0.1 mV
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - tc_best_ppm
     - 43.71
     - at most 150 ppm/C
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - vref_mv
     - 184.3
     -
     - printed
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - core_tc
     - well_shift_mv
     - 0.0005987
     - at most 0.5 mV
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - core_ls
     - ls_pct_per_v
     - 0.02547
     - at most 0.5 %/V
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - core_ls
     - ls_pct_per_v
     - 0.07677
     - at most 0.5 %/V
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - core_ls
     - ls_pct_per_v
     - 0.2316
     - at most 0.5 %/V
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - core_ls
     - ls_pct_per_v
     - 0.05594
     - at most 0.5 %/V
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - core_ls
     - ls_pct_per_v
     - 0.02771
     - at most 0.5 %/V
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - core_ls
     - ls_pct_per_v
     - 0.0541
     - at most 0.5 %/V
     - pass
   * - tt
     - tt, 1.8 V, 27 C, vddd 1.2 V, ramp 10u
     - core_startup
     - settle_s
     - 0.008516
     - at most 0.5 s
     - pass
   * - slow
     - ss, 1.5 V, 0 C, vddd 1.08 V, wcs passives, ramp 10u
     - core_startup
     - settle_s
     - 0.446
     - at most 0.5 s
     - pass
   * - fast
     - ff, 3.3 V, 70 C, vddd 1.32 V, bcs passives, ramp 10u
     - core_startup
     - settle_s
     - 0.0003326
     - at most 0.5 s
     - pass
   * - tt
     - tt, 1.8 V, 27 C, vddd 1.2 V, ramp 10m
     - core_startup
     - settle_s
     - 0.02015
     - at most 0.5 s
     - pass
   * - slow
     - ss, 1.5 V, 0 C, vddd 1.08 V, wcs passives, ramp 10m
     - core_startup
     - settle_s
     - 0.4481
     - at most 0.5 s
     - pass
   * - fast
     - ff, 3.3 V, 70 C, vddd 1.32 V, bcs passives, ramp 10m
     - core_startup
     - settle_s
     - 0.01007
     - at most 0.5 s
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - core_startup
     - settle_s
     - 0.4687
     - at most 0.5 s
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - core_startup
     - settle_s
     - 0.001203
     - at most 0.5 s
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - core_startup
     - settle_s
     - 0.04555
     - at most 0.5 s
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - core_startup
     - settle_s
     - 0.00154
     - at most 0.5 s
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - core_startup
     - settle_s
     - 0.2208
     - at most 0.5 s
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - core_startup
     - settle_s
     - 0.134
     - at most 0.5 s
     - pass
   * - tt_wcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, wcs passives
     - core_startup
     - settle_s
     - 0.008766
     - at most 0.5 s
     - pass
   * - tt_bcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, bcs passives
     - core_startup
     - settle_s
     - 0.009392
     - at most 0.5 s
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - bias_start
     - ibias_ua
     - 0.1817
     -
     - printed
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - bias_start
     - ramp_start_us
     - 1.646
     - at most 5 us
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - bias_start
     - start_us
     - 2.657
     - at most 5 us
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - bias_start
     - ibias_ua
     - 0.2231
     -
     - printed
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - bias_start
     - ramp_start_us
     - 1.432
     - at most 5 us
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - bias_start
     - start_us
     - 2.43
     - at most 5 us
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - bias_start
     - ibias_ua
     - 0.1827
     -
     - printed
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - bias_start
     - ramp_start_us
     - 0.8334
     - at most 5 us
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - bias_start
     - start_us
     - 2.589
     - at most 5 us
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - bias_start
     - ibias_ua
     - 0.2444
     -
     - printed
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - bias_start
     - ramp_start_us
     - 1.722
     - at most 5 us
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - bias_start
     - start_us
     - 2.338
     - at most 5 us
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - bias_start
     - ibias_ua
     - 0.1812
     -
     - printed
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - bias_start
     - ramp_start_us
     - 1.306
     - at most 5 us
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - bias_start
     - start_us
     - 2.594
     - at most 5 us
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - bias_start
     - ibias_ua
     - 0.2429
     -
     - printed
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - bias_start
     - ramp_start_us
     - 1.718
     - at most 5 us
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - bias_start
     - start_us
     - 2.391
     - at most 5 us
     - pass
   * - tt_wcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, wcs passives
     - bias_start
     - ibias_ua
     - 0.1805
     -
     - printed
   * - tt_wcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, wcs passives
     - bias_start
     - ramp_start_us
     - 1.821
     - at most 5 us
     - pass
   * - tt_wcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, wcs passives
     - bias_start
     - start_us
     - 2.51
     - at most 5 us
     - pass
   * - tt_bcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, bcs passives
     - bias_start
     - ibias_ua
     - 0.2284
     -
     - printed
   * - tt_bcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, bcs passives
     - bias_start
     - ramp_start_us
     - 1.355
     - at most 5 us
     - pass
   * - tt_bcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, bcs passives
     - bias_start
     - start_us
     - 2.508
     - at most 5 us
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V, cload 5p
     - buffer_pm
     - pm_deg
     - 77.32
     - at least 55 deg
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V, cload 10p
     - buffer_pm
     - pm_deg
     - 70.51
     - at least 55 deg
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V, cload 5p
     - buffer_pm
     - pm_deg
     - 77.03
     - at least 55 deg
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V, cload 10p
     - buffer_pm
     - pm_deg
     - 70.1
     - at least 55 deg
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V, cload 5p
     - buffer_pm
     - pm_deg
     - 90.38
     - at least 55 deg
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V, cload 10p
     - buffer_pm
     - pm_deg
     - 89.96
     - at least 55 deg
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V, cload 5p
     - buffer_pm
     - pm_deg
     - 77.43
     - at least 55 deg
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V, cload 10p
     - buffer_pm
     - pm_deg
     - 70.61
     - at least 55 deg
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V, cload 5p
     - buffer_pm
     - pm_deg
     - 77.26
     - at least 55 deg
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V, cload 10p
     - buffer_pm
     - pm_deg
     - 70.46
     - at least 55 deg
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V, cload 5p
     - buffer_pm
     - pm_deg
     - 77.66
     - at least 55 deg
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V, cload 10p
     - buffer_pm
     - pm_deg
     - 70.97
     - at least 55 deg
     - pass
   * - tt_wcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, wcs passives, cload 5p
     - buffer_pm
     - pm_deg
     - 78.29
     - at least 55 deg
     - pass
   * - tt_wcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, wcs passives, cload 10p
     - buffer_pm
     - pm_deg
     - 71.83
     - at least 55 deg
     - pass
   * - tt_bcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, bcs passives, cload 5p
     - buffer_pm
     - pm_deg
     - 75.98
     - at least 55 deg
     - pass
   * - tt_bcs
     - tt, 1.8 V, 27 C, vddd 1.2 V, bcs passives, cload 10p
     - buffer_pm
     - pm_deg
     - 68.67
     - at least 55 deg
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - levelshift
     - flip_ns
     - 8.982
     - at most 100 ns
     - pass
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - levelshift
     - flip_ns
     - 7.128
     - at most 100 ns
     - pass
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - levelshift
     - flip_ns
     - 7.27
     - at most 100 ns
     - pass
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - levelshift
     - flip_ns
     - 3.107
     - at most 100 ns
     - pass
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - levelshift
     - flip_ns
     - 7.667
     - at most 100 ns
     - pass
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - levelshift
     - flip_ns
     - 3.076
     - at most 100 ns
     - pass
   * - slow_cold_high
     - ss, 3.3 V, 0 C, vddd 1.08 V
     - levelshift
     - flip_ns
     - 4.004
     - at most 100 ns
     - pass
   * - sf_cold_high
     - sf, 3.3 V, 0 C, vddd 1.08 V
     - levelshift
     - flip_ns
     - 3.305
     - at most 100 ns
     - pass
   * - tt
     - tt, 3.3 V, 27 C, vddd 1.2 V, ramp 10m
     - supply
     - idd_active_ua
     - 2.85
     - at most 4 uA
     - pass
   * - tt
     - tt, 3.3 V, 27 C, vddd 1.2 V, ramp 10m
     - supply
     - idd_no_vddd_na
     - 0.4484
     - at most 2 nA
     - pass
   * - tt
     - tt, 3.3 V, 27 C, vddd 1.2 V, ramp 10m
     - supply
     - idd_pd_na
     - 0.2631
     - at most 2 nA
     - pass
   * - tt
     - tt, 3.3 V, 27 C, vddd 1.2 V, ramp 10u
     - supply
     - idd_active_ua
     - 2.85
     - at most 4 uA
     - pass
   * - tt
     - tt, 3.3 V, 27 C, vddd 1.2 V, ramp 10u
     - supply
     - idd_no_vddd_na
     - 0.5743
     - at most 2 nA
     - pass
   * - tt
     - tt, 3.3 V, 27 C, vddd 1.2 V, ramp 10u
     - supply
     - idd_pd_na
     - 0.2631
     - at most 2 nA
     - pass
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - supply
     - idd_active_ua
     - 2.369
     -
     - printed
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - supply
     - idd_no_vddd_na
     - 0.0652
     -
     - printed
   * - slow_cold
     - ss, 1.5 V, 0 C, vddd 1.08 V
     - supply
     - idd_pd_na
     - 0.005073
     -
     - printed
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - supply
     - idd_active_ua
     - 2.922
     -
     - printed
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - supply
     - idd_no_vddd_na
     - 15.25
     -
     - printed
   * - fast_hot_low
     - ff, 1.5 V, 70 C, vddd 1.32 V
     - supply
     - idd_pd_na
     - 15.25
     -
     - printed
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - supply
     - idd_active_ua
     - 2.382
     -
     - printed
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - supply
     - idd_no_vddd_na
     - 0.09105
     -
     - printed
   * - sf_cold
     - sf, 1.5 V, 0 C, vddd 1.08 V
     - supply
     - idd_pd_na
     - 0.04955
     -
     - printed
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - supply
     - idd_active_ua
     - 3.191
     -
     - printed
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - supply
     - idd_no_vddd_na
     - 9.395
     -
     - printed
   * - sf_hot
     - sf, 3.3 V, 70 C, vddd 1.32 V
     - supply
     - idd_pd_na
     - 9.358
     -
     - printed
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - supply
     - idd_active_ua
     - 2.365
     -
     - printed
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - supply
     - idd_no_vddd_na
     - 0.06957
     -
     - printed
   * - fs_cold
     - fs, 1.5 V, 0 C, vddd 1.08 V
     - supply
     - idd_pd_na
     - 0.01069
     -
     - printed
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - supply
     - idd_active_ua
     - 3.165
     -
     - printed
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - supply
     - idd_no_vddd_na
     - 3.036
     -
     - printed
   * - fs_hot
     - fs, 3.3 V, 70 C, vddd 1.32 V
     - supply
     - idd_pd_na
     - 2.925
     -
     - printed
   * - slow_cold_high
     - ss, 3.3 V, 0 C, vddd 1.08 V
     - wake
     - ready_margin_us
     - 17.27
     - at least 0 us
     - pass
   * - slow_cold_high
     - ss, 3.3 V, 0 C, vddd 1.08 V
     - wake
     - settle_error_mv
     - 0.44
     - at most 1 mV
     - pass
   * - slow_cold_high
     - ss, 3.3 V, 0 C, vddd 1.08 V
     - wake
     - vout_mv
     - 172.4
     -
     - printed
   * - slow_cold_high
     - ss, 3.3 V, 0 C, vddd 1.08 V
     - wake
     - vref_kick_mv
     - 0.4398
     -
     - printed
   * - sf_cold_high
     - sf, 3.3 V, 0 C, vddd 1.08 V
     - wake
     - ready_margin_us
     - 18.76
     - at least 0 us
     - pass
   * - sf_cold_high
     - sf, 3.3 V, 0 C, vddd 1.08 V
     - wake
     - settle_error_mv
     - 0.4502
     - at most 1 mV
     - pass
   * - sf_cold_high
     - sf, 3.3 V, 0 C, vddd 1.08 V
     - wake
     - vout_mv
     - 205.4
     -
     - printed
   * - sf_cold_high
     - sf, 3.3 V, 0 C, vddd 1.08 V
     - wake
     - vref_kick_mv
     - 0.4479
     -
     - printed
