# crossings_monitor

The crossings sweep at commit 19baa59 left two rows of the charge monitor
missed. The amplify time constant (`monitor_loop.tau_ns`, row
`monitor_time_constant`) read 50.8 ns against 50 ns at `ff_rc_high` (ff,
1.98 V, 70 C, high R and C, VCS 5.5 V). The 3-sigma band of the offset (row
`monitor_offset_3sigma`) read -12.7 to +11.6 mV at `slow_vcs55`,
`fast_162_vcs45` and `fast_162_vcs55`, from the three mismatch samples that
the sweep gives the offset bench.

This record holds the runs made on both. With the row's 30 samples the
offset band at those three crossings is -6.4 to +6.7 mV, so that miss came
from the sample count and the circuit needed no change for it. The time
constant was a real miss. Its step response is a single pole, and it was
mended in `cells/monitor.sch`: the amplifier's tail went from 22 to 26 units
and each folding sink from 14 to 16 units, so each side of the input pair
carries 13 uA instead of 11 uA and the cascodes keep their 3 uA. The
crossing now reads 46.1 ns, and every other row of the six benches still
holds. The active current at typical rises from 107.9 to 111.8 uA.

Every run was made with `signoff sim`, one ngspice thread each and at most
two runs side by side. Runs were recorded by `scripts/record_runs.tcl`,
with each run's folder under `build/monitor_work/runs/`. The commit that the
recorder printed changed while the runs went on (84d73d2 to 9dc14de). The
commits in between change no cell, nothing in `spice/`, and none of the
benches run here (`monitor`, `monitor_loop`, `monitor_rails`, `offset`,
`active`, `pd`). The "before" runs simulate the committed schematics. The
"after" runs add one uncommitted change to `cells/monitor.sch` (MTAIL
mult 22 to 26, MSINK1 and MSINK2 mult 14 to 16) and the netlist that
`make netlist` made from it. `cells/pin_order.tcl` and
`cells/resistor_width.tcl` pass on that netlist. Every cell but the sink
array is simulated from its schematic, and the sink array from its
extracted layout in `active` and `pd`. The `monitor_rails` bench prints its
figures as measures, which the recorder does not read, so those cases say
"no figure was printed". Their row is listed below each case.

Where the recorder says "dirty", the uncommitted files of the tree were
other work (the Makefile, the pulse bench, the sequencer and its bench, the
design review) and, in the "after" runs, the change to `cells/monitor.sch`
and to the design notes.

## Summary

Worst value of each row over each run, before and after the change. The
offset band is mean minus and plus three sigma of 30 samples.

| Row | Limit | Corner | Before | After |
|---|---|---|---|---|
| monitor_time_constant | at most 50 ns | tt | 39.12 | 34.84 |
| monitor_time_constant | at most 50 ns | slow | 40.69 | 35.87 |
| monitor_time_constant | at most 50 ns | fast | 39.84 | 36.06 |
| monitor_time_constant | at most 50 ns | slow_vcs55 | 40.69 | 35.87 |
| monitor_time_constant | at most 50 ns | fast_162_vcs45 | 40.39 | 36.11 |
| monitor_time_constant | at most 50 ns | fast_162_vcs55 | 40.39 | 36.11 |
| monitor_time_constant | at most 50 ns | ss_rc_low | 31.82 | 27.91 |
| monitor_time_constant | at most 50 ns | ff_rc_high | 50.78 (miss) | 46.11 |
| monitor_phase_margin | at least 50 deg | tt | 64.19 | 63.70 |
| monitor_phase_margin | at least 50 deg | slow | 62.20 | 61.71 |
| monitor_phase_margin | at least 50 deg | fast | 64.59 | 64.12 |
| monitor_phase_margin | at least 50 deg | slow_vcs55 | 62.20 | 61.71 |
| monitor_phase_margin | at least 50 deg | fast_162_vcs45 | 63.71 | 63.22 |
| monitor_phase_margin | at least 50 deg | fast_162_vcs55 | 63.71 | 63.22 |
| monitor_phase_margin | at least 50 deg | ss_rc_low | 61.86 | 61.31 |
| monitor_phase_margin | at least 50 deg | ff_rc_high | 65.04 | 64.64 |
| monitor_offset_3sigma | -12 to 12 mV | tt | -6.013 to 5.749 | -5.947 to 5.759 |
| monitor_offset_3sigma | -12 to 12 mV | slow | -6.162 to 6.309 | -6.118 to 6.302 |
| monitor_offset_3sigma | -12 to 12 mV | fast | -5.708 to 5.525 | -6.104 to 5.877 |
| monitor_offset_3sigma | -12 to 12 mV | slow_vcs55 | -6.160 to 6.309 | -6.115 to 6.302 |
| monitor_offset_3sigma | -12 to 12 mV | fast_162_vcs45 | -6.379 to 6.713 | -6.390 to 6.801 |
| monitor_offset_3sigma | -12 to 12 mV | fast_162_vcs55 | -6.350 to 6.720 | -6.392 to 6.801 |
| residual_offset | at most 25 mV | tt | 3.922 | 3.920 |
| residual_offset | at most 25 mV | slow | 3.922 | 3.922 |
| residual_offset | at most 25 mV | fast | 3.920 | 3.920 |
| residual_offset | at most 25 mV | slow_vcs55 | 3.920 | 3.920 |
| residual_offset | at most 25 mV | fast_162_vcs45 | 5.040 | 5.040 |
| residual_offset | at most 25 mV | fast_162_vcs55 | 5.040 | 5.040 |
| comparator_kickback | reported, mV | tt | -1.224 | -1.226 |
| comparator_kickback | reported, mV | slow | -1.226 | -1.226 |
| comparator_kickback | reported, mV | fast | -1.790 | -1.786 |
| comparator_kickback | reported, mV | slow_vcs55 | -1.226 | -1.226 |
| comparator_kickback | reported, mV | fast_162_vcs45 | -1.786 | -1.788 |
| comparator_kickback | reported, mV | fast_162_vcs55 | -1.784 | -1.786 |
| monitor_tail_headroom | at least 0.3 V | tt | 0.923 | 0.913 |
| monitor_tail_headroom | at least 0.3 V | slow | 0.597 | 0.588 |
| monitor_tail_headroom | at least 0.3 V | fast | 1.272 | 1.261 |
| monitor_saturation_margin | at least 50 mV | tt | 177.9 | 178.9 |
| monitor_saturation_margin | at least 50 mV | slow | 180.8 | 180.9 |
| monitor_saturation_margin | at least 50 mV | fast | 182.5 | 184.6 |
| monitor_gain_error | at most 5% | tt | 0.0915 | 0.0718 |
| monitor_gain_error | at most 5% | slow | 0.36 | 0.315 |
| monitor_gain_error | at most 5% | fast | 0.011 | 0.024 |
| monitor_hold_droop | at most 1 mV | tt | 0.067 | 0.066 |
| monitor_hold_droop | at most 1 mV | slow | 0.019 | 0.018 |
| monitor_hold_droop | at most 1 mV | fast | 0.068 | 0.068 |
| monitor_mim_stress | at most 5.0 V | tt | 2.506 | 2.506 |
| monitor_mim_stress | at most 5.0 V | slow | 2.480 | 2.480 |
| monitor_mim_stress | at most 5.0 V | fast | 2.554 | 2.554 |
| monitor_cin_stress_rails | at most 5.0 V | tt | 2.540 | 2.540 |
| monitor_cin_stress_rails | at most 5.0 V | slow | 2.513 | 2.513 |
| monitor_cin_stress_rails | at most 5.0 V | fast | 2.588 | 2.589 |
| monitor_pd_current | at most 70 nA | tt | 0.118 | 0.12 |
| monitor_pd_current | at most 70 nA | slow | 0.0703 | 0.0726 |
| monitor_pd_current | at most 70 nA | fast | 5.234 | 5.239 |
| active_current | at most 160 uA | tt | 107.9 | 111.8 |
| active_current | at most 160 uA | slow | 94.57 | 97.51 |
| active_current | at most 160 uA | fast | 124.6 | 129.2 |
| pd_current | at most 500 nA | tt | 2.013 | 2.016 |
| pd_current | at most 500 nA | slow | 0.408 | 0.411 |
| pd_current | at most 500 nA | fast | 201.3 | 201.3 |
| mim_stress_pd | at most 5.0 V | tt | 2.260 | 2.260 |
| mim_stress_pd | at most 5.0 V | slow | 1.983 | 1.983 |
| mim_stress_pd | at most 5.0 V | fast | 2.556 | 2.556 |

### Offset of each sample

`offset_mv` of each of the 30 mismatch samples (the seeds are the same in
every run), before the change and then after it. The bench resolves the
trip in steps of 0.56 mV, one strobe step of the anodic window taken as
residual on C_DL. Samples 1 to 3 are the three that the crossings sweep
runs. In the mismatch cases further down, the figure table shows the value
of the last sample that the recorder read, and the rows cover all 30.

Before the change:

| Sample | tt | slow | fast | slow_vcs55 | fast_162_vcs45 | fast_162_vcs55 |
|---|---|---|---|---|---|---|
| 1 | -3.92 | -3.92 | -3.36 | -3.92 | -3.92 | -3.92 |
| 2 | -2.24 | -1.68 | -2.24 | -1.68 | -1.68 | -1.68 |
| 3 | 3.36 | 3.92 | 3.36 | 3.92 | 3.92 | 3.92 |
| 4 | 3.92 | 3.92 | 3.36 | 3.92 | 3.92 | 3.92 |
| 5 | -1.12 | -1.12 | -1.68 | -1.12 | -1.68 | -1.68 |
| 6 | 3.36 | 3.92 | 3.92 | 3.92 | 5.04 | 5.04 |
| 7 | 2.24 | 2.80 | 1.68 | 2.80 | 2.24 | 2.24 |
| 8 | 1.68 | 1.68 | 1.12 | 1.68 | 1.68 | 1.68 |
| 9 | -1.12 | -0.56 | -1.12 | -0.56 | -0.56 | -0.56 |
| 10 | 1.12 | 1.12 | 0.00 | 1.12 | 1.12 | 1.12 |
| 11 | -1.12 | -1.12 | -1.12 | -1.12 | -1.12 | -1.12 |
| 12 | 0.00 | 0.56 | 0.56 | 0.56 | 1.12 | 1.12 |
| 13 | 0.00 | 0.56 | 0.56 | 0.56 | 0.56 | 0.56 |
| 14 | 0.56 | 1.12 | 0.00 | 1.12 | 1.68 | 1.68 |
| 15 | -3.36 | -3.36 | -2.80 | -3.36 | -3.36 | -3.36 |
| 16 | 1.12 | 1.12 | 1.12 | 1.12 | 1.12 | 1.12 |
| 17 | -0.56 | -0.56 | -0.56 | -0.56 | 0.00 | -0.00 |
| 18 | -1.68 | -1.12 | -1.68 | -1.12 | -1.12 | -1.12 |
| 19 | -0.00 | 0.00 | 0.56 | 0.00 | 0.00 | -0.00 |
| 20 | 0.56 | 0.56 | 1.12 | 0.56 | 1.68 | 1.68 |
| 21 | 0.56 | 1.12 | 0.56 | 1.12 | 0.56 | 0.56 |
| 22 | 0.56 | 0.56 | 1.12 | 0.56 | 1.12 | 1.12 |
| 23 | -0.00 | -0.00 | 0.00 | 0.00 | -0.00 | -0.00 |
| 24 | 1.68 | 2.24 | 1.68 | 2.24 | 2.24 | 2.24 |
| 25 | -2.24 | -2.80 | -2.24 | -2.80 | -2.80 | -2.80 |
| 26 | -1.68 | -1.68 | -1.12 | -1.68 | -1.68 | -1.68 |
| 27 | -1.12 | -1.12 | -1.12 | -1.12 | -1.12 | -1.12 |
| 28 | -0.56 | 0.00 | -0.56 | 0.00 | -0.56 | -0.00 |
| 29 | -0.56 | -0.56 | -0.56 | -0.56 | -0.00 | -0.00 |
| 30 | -3.36 | -3.36 | -3.36 | -3.36 | -3.36 | -3.36 |

After the change:

| Sample | tt | slow | fast | slow_vcs55 | fast_162_vcs45 | fast_162_vcs55 |
|---|---|---|---|---|---|---|
| 1 | -3.92 | -3.92 | -3.36 | -3.92 | -3.92 | -3.92 |
| 2 | -2.24 | -1.68 | -2.24 | -1.68 | -1.68 | -1.68 |
| 3 | 3.36 | 3.92 | 3.36 | 3.92 | 3.92 | 3.92 |
| 4 | 3.92 | 3.92 | 3.36 | 3.92 | 3.92 | 3.92 |
| 5 | -1.12 | -1.12 | -1.68 | -1.12 | -1.68 | -1.68 |
| 6 | 3.36 | 3.92 | 3.92 | 3.92 | 5.04 | 5.04 |
| 7 | 2.24 | 2.80 | 1.68 | 2.80 | 2.80 | 2.80 |
| 8 | 1.68 | 1.68 | 1.68 | 1.68 | 1.68 | 1.68 |
| 9 | -0.56 | -0.56 | -1.12 | -0.56 | 0.00 | -0.00 |
| 10 | 1.12 | 1.12 | -0.00 | 1.12 | 1.12 | 1.12 |
| 11 | -1.12 | -0.56 | -1.12 | -0.56 | -1.12 | -1.12 |
| 12 | 0.00 | 0.56 | 0.56 | 0.56 | 1.12 | 1.12 |
| 13 | 0.00 | 0.56 | 0.56 | 0.56 | 0.56 | 0.56 |
| 14 | 0.56 | 1.12 | 0.56 | 1.12 | 1.68 | 1.68 |
| 15 | -3.36 | -3.36 | -2.80 | -3.36 | -3.36 | -3.36 |
| 16 | 1.12 | 1.12 | 1.12 | 1.12 | 1.12 | 1.12 |
| 17 | -0.56 | -0.56 | -0.56 | -0.56 | 0.00 | -0.00 |
| 18 | -1.68 | -1.12 | -1.68 | -1.12 | -1.12 | -1.12 |
| 19 | -0.00 | 0.00 | 0.56 | 0.00 | 0.00 | -0.00 |
| 20 | 0.56 | 0.56 | 1.12 | 0.56 | 1.68 | 1.68 |
| 21 | 0.56 | 1.12 | 0.56 | 1.12 | 0.56 | 0.56 |
| 22 | 0.56 | 0.56 | 1.12 | 0.56 | 1.12 | 1.12 |
| 23 | 0.00 | -0.00 | -0.00 | 0.00 | 0.00 | -0.00 |
| 24 | 1.68 | 2.24 | 2.24 | 2.24 | 2.24 | 2.24 |
| 25 | -2.24 | -2.80 | -2.24 | -2.80 | -2.80 | -2.80 |
| 26 | -1.68 | -1.68 | -3.36 | -1.68 | -1.68 | -1.68 |
| 27 | -1.12 | -1.12 | -1.12 | -1.12 | -1.12 | -1.12 |
| 28 | -0.00 | 0.00 | -0.56 | 0.00 | -0.56 | -0.56 |
| 29 | -0.56 | -0.56 | -0.56 | -0.56 | 0.00 | 0.00 |
| 30 | -3.36 | -3.36 | -3.36 | -3.36 | -3.36 | -3.36 |

## Runs made while choosing the change

These runs used a scratch configuration under `build/` that points signoff
at netlists edited by hand (not kept in the repository), so they are not
records of the project's files. They are here because they decided the
change. Each ran `monitor_loop`, as
`signoff sim build/monitor_work/scratch_VARIANT.toml monitor_loop --corner CORNER --out build/monitor_work/s_VARIANT_CORNER -j 1`.

| Variant | Corner | tau_ns | pm_deg |
|---|---|---|---|
| as committed (tail 22, sinks 14, pair 60/0.35) | ff_rc_high | 50.775 | 65.044 |
| tail 24, sinks 15 | ff_rc_high | 48.229 | 64.848 |
| tail 24, sinks 15 | slow | 38.099 | 61.942 |
| tail 26, sinks 16 (kept) | ff_rc_high | 46.106 | 64.64 |
| tail 26, sinks 16 (kept) | slow | 35.874 | 61.715 |
| tail 26, sinks 16 (kept) | tt | 34.843 | 63.697 |
| tail 26, sinks 16 (kept) | fast | 36.057 | 64.123 |
| tail 22, sinks 14, pair 90/0.35 in nine fingers | ff_rc_high | 49.023 | 64.779 |
| tail 22, sinks 14, pair 90/0.35 in nine fingers | slow | 38.502 | 61.85 |

A scratch deck made from the `monitor_loop` run at `ff_rc_high` (the same
circuit and models, as committed), with a 0.1 ns step and a 1 ns largest
step where the bench allows 20 ns, read 51.3 ns. Every window of 10 to
100 ns from 10 ns to 400 ns after the step gives 51.3 to 51.6 ns, so the
response is a single pole and the bench's step size does not make the miss.
Its operating point with the reset switch closed gave the input pair
166 uS at 11.1 uA a side (gm/Id of 15 per volt at 70 C).

## Offset with 30 samples at the three crossings, before the change

The cases below were written by scripts/record_runs.tcl from build/monitor_work/offset30_before.cases on 2026-12-21, at commit 84d73d2-dirty. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

### offset30-slow_vcs55

    signoff sim sweeps/crossings.toml offset --out build/monitor_work/runs/offset30-slow_vcs55 -j 1 --corner slow_vcs55 --at vcs=5.5

| Figure | Value |
|---|---|
| systematic_mv | -1.226000000e+00 |
| offset_mv | -5.600000000e-01 |
| residual_mv | 5.6000000000e-01 |

- row residual_offset, met on the schematic: 3.92 mV (at most 25) at slow_vcs55 vcs=5.5 sample 1; 30 values from 0 to 3.92
- row monitor_offset_3sigma, met on the schematic: 6.309536 mV (at least -12, at most 12) at slow_vcs55 vcs=5.5, 3sigma of 30 samples; 2 values from -6.1602 to 6.3095
- row comparator_kickback, measured on the schematic: -1.226 mV (no limit) at slow_vcs55 vcs=5.5

### offset30-fast_162_vcs45

    signoff sim sweeps/crossings.toml offset --out build/monitor_work/runs/offset30-fast_162_vcs45 -j 1 --corner fast_162_vcs45 --at vcs=4.5

| Figure | Value |
|---|---|
| systematic_mv | -1.786000000e+00 |
| offset_mv | -5.600000000e-01 |
| residual_mv | 5.6000000000e-01 |

- row residual_offset, met on the schematic: 5.04 mV (at most 25) at fast_162_vcs45 vcs=4.5 sample 6; 30 values from 0 to 5.04
- row monitor_offset_3sigma, met on the schematic: 6.713208 mV (at least -12, at most 12) at fast_162_vcs45 vcs=4.5, 3sigma of 30 samples; 2 values from -6.3791 to 6.7132
- row comparator_kickback, measured on the schematic: -1.786 mV (no limit) at fast_162_vcs45 vcs=4.5

### offset30-fast_162_vcs55

    signoff sim sweeps/crossings.toml offset --out build/monitor_work/runs/offset30-fast_162_vcs55 -j 1 --corner fast_162_vcs55 --at vcs=5.5

| Figure | Value |
|---|---|
| systematic_mv | -1.784000000e+00 |
| offset_mv | -5.620000000e-01 |
| residual_mv | 5.6200000000e-01 |

- row residual_offset, met on the schematic: 5.04 mV (at most 25) at fast_162_vcs55 vcs=5.5 sample 6; 30 values from 0.002 to 5.04
- row monitor_offset_3sigma, met on the schematic: 6.719537 mV (at least -12, at most 12) at fast_162_vcs55 vcs=5.5, 3sigma of 30 samples; 2 values from -6.3498 to 6.7195
- row comparator_kickback, measured on the schematic: -1.784 mV (no limit) at fast_162_vcs55 vcs=5.5

## Block benches at the sign-off corners and the loop at the crossings, before the change

The cases below were written by scripts/record_runs.tcl from build/monitor_work/before_b.cases on 2026-12-21, at commit 55e2703. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

### before-monitor-tt

    signoff sim signoff/raivel.toml monitor --out build/monitor_work/runs/before-monitor-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| tau_ns | 3.9348940699e+01 |
| gain | 1.9761436735e+00 |
| pedestal_mv | -2.100000000e-02 |
| hold_droop_45us_mv | 5.3000000000e-02 |
| hold_droop_450us_mv | 6.7000000000e-02 |
| kick_hold_mv | 2.5259000000e+01 |
| kick_difference_mv | 4.9890023100e+00 |
| kick_hold_step_mv | 7.8600000000e-01 |
| kick_carried_mv | 1.9657393100e+00 |
| i_active_ua | 2.8982060000e+01 |
| i_pd_na | 1.1784400000e-01 |
| large_droop_mv | 3.5043000000e+02 |
| sat_margin_min_mv | 1.7786700000e+02 |
| gain_start | 1.9759800373e+00 |
| gain_end | 1.9741714286e+00 |
| gain_error_pct | 9.1529708254e-02 |

- row monitor_mim_stress, met on the schematic: 2.506363 V (at most 5) at tt
- row monitor_hold_droop, met on the schematic: 0.067 mV (at most 1) at tt
- row monitor_tail_headroom, met on the schematic: 0.9225987 V (at least 0.3) at tt
- row monitor_saturation_margin, met on the schematic: 177.867 mV (at least 50) at tt
- row monitor_gain_error, met on the schematic: 0.09152971 % (at most 5) at tt
- row monitor_pd_current, met on the schematic: 0.117844 nA (at most 70) at tt

### before-monitor-slow

    signoff sim signoff/raivel.toml monitor --out build/monitor_work/runs/before-monitor-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| tau_ns | 4.0926705728e+01 |
| gain | 1.9666020408e+00 |
| pedestal_mv | -2.100000000e-02 |
| hold_droop_45us_mv | 4.0000000000e-02 |
| hold_droop_450us_mv | 1.9000000000e-02 |
| kick_hold_mv | 2.6663000000e+01 |
| kick_difference_mv | 4.4675454300e+00 |
| kick_hold_step_mv | 5.5300000000e-01 |
| kick_carried_mv | 1.6790044300e+00 |
| i_active_ua | 2.8791620000e+01 |
| i_pd_na | 7.0293540000e-02 |
| large_droop_mv | 3.5042800000e+02 |
| sat_margin_min_mv | 1.8078550000e+02 |
| gain_start | 1.9668914286e+00 |
| gain_end | 1.9598079927e+00 |
| gain_error_pct | 3.6013354795e-01 |

- row monitor_mim_stress, met on the schematic: 2.480014 V (at most 5) at slow
- row monitor_hold_droop, met on the schematic: 0.019 mV (at most 1) at slow
- row monitor_tail_headroom, met on the schematic: 0.5966623 V (at least 0.3) at slow
- row monitor_saturation_margin, met on the schematic: 180.7855 mV (at least 50) at slow
- row monitor_gain_error, met on the schematic: 0.3601335 % (at most 5) at slow
- row monitor_pd_current, met on the schematic: 0.07029354 nA (at most 70) at slow

### before-monitor-fast

    signoff sim signoff/raivel.toml monitor --out build/monitor_work/runs/before-monitor-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| tau_ns | 3.9419390037e+01 |
| gain | 1.9834461224e+00 |
| pedestal_mv | -3.400000000e-02 |
| hold_droop_45us_mv | 5.8000000000e-02 |
| hold_droop_450us_mv | 6.8000000000e-02 |
| kick_hold_mv | 2.3987000000e+01 |
| kick_difference_mv | 5.8865499800e+00 |
| kick_hold_step_mv | 1.0900000000e+00 |
| kick_carried_mv | 2.5107109800e+00 |
| i_active_ua | 2.9256290000e+01 |
| i_pd_na | 5.2341330000e+00 |
| large_droop_mv | 3.5043100000e+02 |
| sat_margin_min_mv | 1.8251730000e+02 |
| gain_start | 1.9827155320e+00 |
| gain_end | 1.9829333333e+00 |
| gain_error_pct | 1.0985000598e-02 |

- row monitor_mim_stress, met on the schematic: 2.553962 V (at most 5) at fast
- row monitor_hold_droop, met on the schematic: 0.068 mV (at most 1) at fast
- row monitor_tail_headroom, met on the schematic: 1.271557 V (at least 0.3) at fast
- row monitor_saturation_margin, met on the schematic: 182.5173 mV (at least 50) at fast
- row monitor_gain_error, met on the schematic: 0.010985 % (at most 5) at fast
- row monitor_pd_current, met on the schematic: 5.234133 nA (at most 70) at fast

### before-monitor_loop-tt

    signoff sim signoff/raivel.toml monitor_loop --out build/monitor_work/runs/before-monitor_loop-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| pmopen | 6.4192300000e+01 |
| ugfopen | 4.5127150000e+00 |
| pmhold | 7.3189800000e+01 |
| ugfhold | 3.2097390000e+00 |
| pm_deg | 6.4192300000e+01 |
| ugf_mhz | 4.5127150000e+00 |
| tau_ns | 3.9119436952e+01 |

- row monitor_phase_margin, met on the schematic: 64.1923 deg (at least 50) at tt
- row monitor_time_constant, met on the schematic: 39.11944 ns (at most 50) at tt

### before-monitor_loop-slow

    signoff sim signoff/raivel.toml monitor_loop --out build/monitor_work/runs/before-monitor_loop-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| pmopen | 6.2198400000e+01 |
| ugfopen | 3.8556450000e+00 |
| pmhold | 7.3401000000e+01 |
| ugfhold | 3.1456750000e+00 |
| pm_deg | 6.2198400000e+01 |
| ugf_mhz | 3.8556450000e+00 |
| tau_ns | 4.0688500711e+01 |

- row monitor_phase_margin, met on the schematic: 62.1984 deg (at least 50) at slow
- row monitor_time_constant, met on the schematic: 40.6885 ns (at most 50) at slow

### before-monitor_loop-fast

    signoff sim signoff/raivel.toml monitor_loop --out build/monitor_work/runs/before-monitor_loop-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| pmopen | 6.4592400000e+01 |
| ugfopen | 4.5459580000e+00 |
| pmhold | 7.2730100000e+01 |
| ugfhold | 3.1872360000e+00 |
| pm_deg | 6.4592400000e+01 |
| ugf_mhz | 4.5459580000e+00 |
| tau_ns | 3.9841313651e+01 |

- row monitor_phase_margin, met on the schematic: 64.5924 deg (at least 50) at fast
- row monitor_time_constant, met on the schematic: 39.84131 ns (at most 50) at fast

### before-monitor_rails-tt

    signoff sim signoff/raivel.toml monitor_rails --out build/monitor_work/runs/before-monitor_rails-tt -j 1 --corner tt

Miss: no figure was printed

- row monitor_cin_stress_rails, met on the schematic: 2.539505 V (at most 5) at tt vcs=5.5 vdd=1.62

### before-monitor_rails-slow

    signoff sim signoff/raivel.toml monitor_rails --out build/monitor_work/runs/before-monitor_rails-slow -j 1 --corner slow

Miss: no figure was printed

- row monitor_cin_stress_rails, met on the schematic: 2.512922 V (at most 5) at slow vcs=5.5 vdd=1.62

### before-monitor_rails-fast

    signoff sim signoff/raivel.toml monitor_rails --out build/monitor_work/runs/before-monitor_rails-fast -j 1 --corner fast

Miss: no figure was printed

- row monitor_cin_stress_rails, met on the schematic: 2.588467 V (at most 5) at fast vcs=5.5 vdd=1.62

### before-active-tt

    signoff sim signoff/raivel.toml active --out build/monitor_work/runs/before-active-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| i_active_ua | 1.0788580000e+02 |
| i_vdd_ua | 1.0788480000e+02 |
| i_vcs_extra_ua | 1.0000000000e-03 |
| i_stim_ua | 7.0120860000e+02 |

- row active_current, met on the schematic: 107.8858 uA (at most 160) at tt

### before-active-slow

    signoff sim signoff/raivel.toml active --out build/monitor_work/runs/before-active-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| i_active_ua | 9.4573820000e+01 |
| i_vdd_ua | 9.4573420000e+01 |
| i_vcs_extra_ua | 4.0000000003e-04 |
| i_stim_ua | 6.2606990000e+02 |

- row active_current, met on the schematic: 94.57382 uA (at most 160) at slow

### before-active-fast

    signoff sim signoff/raivel.toml active --out build/monitor_work/runs/before-active-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| i_active_ua | 1.2462490000e+02 |
| i_vdd_ua | 1.2461300000e+02 |
| i_vcs_extra_ua | 1.1900000000e-02 |
| i_stim_ua | 8.0007290000e+02 |

- row active_current, met on the schematic: 124.6249 uA (at most 160) at fast

### before-pd-tt

    signoff sim signoff/raivel.toml pd --out build/monitor_work/runs/before-pd-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| i_pd_na | 2.0131220000e+00 |
| i_vdd_na | 1.6598680000e+00 |
| i_vcs_na | 3.5325400000e-01 |
| mim_pd_v | 1.8000000000e+00 |
| mim_rail_off_v | 2.2598890000e+00 |
| mim_max_v | 2.2598890000e+00 |

- row pd_current, met on the schematic: 2.013122 nA (at most 500) at tt
- row mim_stress_pd, met on the schematic: 2.259889 V (at most 5) at tt

### before-pd-slow

    signoff sim signoff/raivel.toml pd --out build/monitor_work/runs/before-pd-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| i_pd_na | 4.0840300000e-01 |
| i_vdd_na | 3.0543500000e-01 |
| i_vcs_na | 1.0296800000e-01 |
| mim_pd_v | 1.6200000000e+00 |
| mim_rail_off_v | 1.9834920000e+00 |
| mim_max_v | 1.9834920000e+00 |

- row pd_current, met on the schematic: 0.408403 nA (at most 500) at slow
- row mim_stress_pd, met on the schematic: 1.983492 V (at most 5) at slow

### before-pd-fast

    signoff sim signoff/raivel.toml pd --out build/monitor_work/runs/before-pd-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| i_pd_na | 2.0131688100e+02 |
| i_vdd_na | 1.9847830000e+02 |
| i_vcs_na | 2.8385810000e+00 |
| mim_pd_v | 1.9800000000e+00 |
| mim_rail_off_v | 2.5558670000e+00 |
| mim_max_v | 2.5558670000e+00 |

- row pd_current, met on the schematic: 201.3169 nA (at most 500) at fast
- row mim_stress_pd, met on the schematic: 2.555867 V (at most 5) at fast

### before-monitor_loop-slow_vcs55

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/before-monitor_loop-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| pmopen | 6.2198400000e+01 |
| ugfopen | 3.8556450000e+00 |
| pmhold | 7.3401000000e+01 |
| ugfhold | 3.1456750000e+00 |
| pm_deg | 6.2198400000e+01 |
| ugf_mhz | 3.8556450000e+00 |
| tau_ns | 4.0688500711e+01 |

- row monitor_phase_margin, met on the schematic: 62.1984 deg (at least 50) at slow_vcs55
- row monitor_time_constant, met on the schematic: 40.6885 ns (at most 50) at slow_vcs55

### before-monitor_loop-fast_162_vcs45

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/before-monitor_loop-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| pmopen | 6.3709700000e+01 |
| ugfopen | 4.3017580000e+00 |
| pmhold | 7.2723700000e+01 |
| ugfhold | 3.0787670000e+00 |
| pm_deg | 6.3709700000e+01 |
| ugf_mhz | 4.3017580000e+00 |
| tau_ns | 4.0389129040e+01 |

- row monitor_phase_margin, met on the schematic: 63.7097 deg (at least 50) at fast_162_vcs45
- row monitor_time_constant, met on the schematic: 40.38913 ns (at most 50) at fast_162_vcs45

### before-monitor_loop-fast_162_vcs55

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/before-monitor_loop-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| pmopen | 6.3709700000e+01 |
| ugfopen | 4.3017580000e+00 |
| pmhold | 7.2723700000e+01 |
| ugfhold | 3.0787670000e+00 |
| pm_deg | 6.3709700000e+01 |
| ugf_mhz | 4.3017580000e+00 |
| tau_ns | 4.0389129040e+01 |

- row monitor_phase_margin, met on the schematic: 63.7097 deg (at least 50) at fast_162_vcs55
- row monitor_time_constant, met on the schematic: 40.38913 ns (at most 50) at fast_162_vcs55

### before-monitor_loop-ss_rc_low

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/before-monitor_loop-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| pmopen | 6.1856900000e+01 |
| ugfopen | 4.8895940000e+00 |
| pmhold | 7.3157000000e+01 |
| ugfhold | 3.9853720000e+00 |
| pm_deg | 6.1856900000e+01 |
| ugf_mhz | 4.8895940000e+00 |
| tau_ns | 3.1816150339e+01 |

- row monitor_phase_margin, met on the schematic: 61.8569 deg (at least 50) at ss_rc_low
- row monitor_time_constant, met on the schematic: 31.81615 ns (at most 50) at ss_rc_low

### before-monitor_loop-ff_rc_high

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/before-monitor_loop-ff_rc_high -j 1 --corner ff_rc_high

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| pmopen | 6.5044200000e+01 |
| ugfopen | 3.5848960000e+00 |
| pmhold | 7.3028800000e+01 |
| ugfhold | 2.5185520000e+00 |
| pm_deg | 6.5044200000e+01 |
| ugf_mhz | 3.5848960000e+00 |
| tau_ns | 5.0775491626e+01 |

- row monitor_phase_margin, met on the schematic: 65.0442 deg (at least 50) at ff_rc_high
- row monitor_time_constant, missed on the schematic: 50.77549 ns (at most 50) at ff_rc_high

## Offset at the sign-off corners, before the change

The cases below were written by scripts/record_runs.tcl from build/monitor_work/before_a1.cases on 2026-12-21, at commit 0d60e26. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

### before-offset-tt

    signoff sim signoff/raivel.toml offset --out build/monitor_work/runs/before-offset-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| systematic_mv | -1.224000000e+00 |
| offset_mv | -1.122000000e+00 |
| residual_mv | 1.1220000000e+00 |

- row residual_offset, met on the schematic: 3.922 mV (at most 25) at tt vcs=4.5 sample 1; 30 values from 0 to 3.922
- row monitor_offset_3sigma, met on the schematic: -6.013256 mV (at least -12, at most 12) at tt vcs=4.5, 3sigma of 30 samples; 2 values from -6.0133 to 5.7487
- row comparator_kickback, measured on the schematic: -1.224 mV (no limit) at tt vcs=4.5

### before-offset-slow

    signoff sim signoff/raivel.toml offset --out build/monitor_work/runs/before-offset-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| systematic_mv | -1.226000000e+00 |
| offset_mv | -5.620000000e-01 |
| residual_mv | 5.6200000000e-01 |

- row residual_offset, met on the schematic: 3.922 mV (at most 25) at slow vcs=4.5 sample 1; 30 values from 0 to 3.922
- row monitor_offset_3sigma, met on the schematic: 6.309535 mV (at least -12, at most 12) at slow vcs=4.5, 3sigma of 30 samples; 2 values from -6.1623 to 6.3095
- row comparator_kickback, measured on the schematic: -1.226 mV (no limit) at slow vcs=4.5

The cases below were written by scripts/record_runs.tcl from build/monitor_work/before_a2.cases on 2026-12-21, at commit 0d60e26. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

### before-offset-fast

    signoff sim signoff/raivel.toml offset --out build/monitor_work/runs/before-offset-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| systematic_mv | -1.790000000e+00 |
| offset_mv | -1.118000000e+00 |
| residual_mv | 1.1180000000e+00 |

- row residual_offset, met on the schematic: 3.92 mV (at most 25) at fast vcs=4.5 sample 6; 30 values from 0.002 to 3.92
- row monitor_offset_3sigma, met on the schematic: -5.707834 mV (at least -12, at most 12) at fast vcs=4.5, 3sigma of 30 samples; 2 values from -5.7078 to 5.5252
- row comparator_kickback, measured on the schematic: -1.79 mV (no limit) at fast vcs=4.5

## Block benches at the sign-off corners and the loop at the crossings, after the change

The cases below were written by scripts/record_runs.tcl from build/monitor_work/after_b.cases on 2026-12-21, at commit 01a35df-dirty. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

### after-monitor-tt

    signoff sim signoff/raivel.toml monitor --out build/monitor_work/runs/after-monitor-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| tau_ns | 3.4447290372e+01 |
| gain | 1.9784126531e+00 |
| pedestal_mv | -2.200000000e-02 |
| hold_droop_45us_mv | 5.3000000000e-02 |
| hold_droop_450us_mv | 6.6000000000e-02 |
| kick_hold_mv | 2.5303000000e+01 |
| kick_difference_mv | 5.0359806600e+00 |
| kick_hold_step_mv | 7.8400000000e-01 |
| kick_carried_mv | 1.9267636600e+00 |
| i_active_ua | 3.2837370000e+01 |
| i_pd_na | 1.2049210000e-01 |
| large_droop_mv | 3.5043000000e+02 |
| sat_margin_min_mv | 1.7891120000e+02 |
| gain_start | 1.9781820260e+00 |
| gain_end | 1.9767619048e+00 |
| gain_error_pct | 7.1789208546e-02 |

- row monitor_mim_stress, met on the schematic: 2.506189 V (at most 5) at tt
- row monitor_hold_droop, met on the schematic: 0.066 mV (at most 1) at tt
- row monitor_tail_headroom, met on the schematic: 0.9130764 V (at least 0.3) at tt
- row monitor_saturation_margin, met on the schematic: 178.9112 mV (at least 50) at tt
- row monitor_gain_error, met on the schematic: 0.07178921 % (at most 5) at tt
- row monitor_pd_current, met on the schematic: 0.1204921 nA (at most 70) at tt

### after-monitor-slow

    signoff sim signoff/raivel.toml monitor --out build/monitor_work/runs/after-monitor-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| tau_ns | 3.5577557935e+01 |
| gain | 1.9690208163e+00 |
| pedestal_mv | -2.200000000e-02 |
| hold_droop_45us_mv | 4.0000000000e-02 |
| hold_droop_450us_mv | 1.8000000000e-02 |
| kick_hold_mv | 2.6753000000e+01 |
| kick_difference_mv | 4.5658511500e+00 |
| kick_hold_step_mv | 5.5500000000e-01 |
| kick_carried_mv | 1.6350351500e+00 |
| i_active_ua | 3.2622930000e+01 |
| i_pd_na | 7.2569250000e-02 |
| large_droop_mv | 3.5042800000e+02 |
| sat_margin_min_mv | 1.8090390000e+02 |
| gain_start | 1.9692076190e+00 |
| gain_end | 1.9630081146e+00 |
| gain_error_pct | 3.1482228653e-01 |

- row monitor_mim_stress, met on the schematic: 2.479932 V (at most 5) at slow
- row monitor_hold_droop, met on the schematic: 0.018 mV (at most 1) at slow
- row monitor_tail_headroom, met on the schematic: 0.5877347 V (at least 0.3) at slow
- row monitor_saturation_margin, met on the schematic: 180.9039 mV (at least 50) at slow
- row monitor_gain_error, met on the schematic: 0.3148223 % (at most 5) at slow
- row monitor_pd_current, met on the schematic: 0.07256925 nA (at most 70) at slow

### after-monitor-fast

    signoff sim signoff/raivel.toml monitor --out build/monitor_work/runs/after-monitor-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| tau_ns | 3.5835456488e+01 |
| gain | 1.9856702041e+00 |
| pedestal_mv | -3.300000000e-02 |
| hold_droop_45us_mv | 5.8000000000e-02 |
| hold_droop_450us_mv | 6.8000000000e-02 |
| kick_hold_mv | 2.4006000000e+01 |
| kick_difference_mv | 5.8654838700e+00 |
| kick_hold_step_mv | 1.0900000000e+00 |
| kick_carried_mv | 2.4791378700e+00 |
| i_active_ua | 3.3144800000e+01 |
| i_pd_na | 5.2387150000e+00 |
| large_droop_mv | 3.5043100000e+02 |
| sat_margin_min_mv | 1.8464460000e+02 |
| gain_start | 1.9848946627e+00 |
| gain_end | 1.9853714286e+00 |
| gain_error_pct | 2.4019708782e-02 |

- row monitor_mim_stress, met on the schematic: 2.553766 V (at most 5) at fast
- row monitor_hold_droop, met on the schematic: 0.068 mV (at most 1) at fast
- row monitor_tail_headroom, met on the schematic: 1.261266 V (at least 0.3) at fast
- row monitor_saturation_margin, met on the schematic: 184.6446 mV (at least 50) at fast
- row monitor_gain_error, met on the schematic: 0.02401971 % (at most 5) at fast
- row monitor_pd_current, met on the schematic: 5.238715 nA (at most 70) at fast

### after-monitor_loop-tt

    signoff sim signoff/raivel.toml monitor_loop --out build/monitor_work/runs/after-monitor_loop-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| pmopen | 6.3696500000e+01 |
| ugfopen | 4.9933210000e+00 |
| pmhold | 7.2962100000e+01 |
| ugfhold | 3.5592020000e+00 |
| pm_deg | 6.3696500000e+01 |
| ugf_mhz | 4.9933210000e+00 |
| tau_ns | 3.4843434940e+01 |

- row monitor_phase_margin, met on the schematic: 63.6965 deg (at least 50) at tt
- row monitor_time_constant, met on the schematic: 34.84343 ns (at most 50) at tt

### after-monitor_loop-slow

    signoff sim signoff/raivel.toml monitor_loop --out build/monitor_work/runs/after-monitor_loop-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| pmopen | 6.1714800000e+01 |
| ugfopen | 4.2520500000e+00 |
| pmhold | 7.2575200000e+01 |
| ugfhold | 3.5263290000e+00 |
| pm_deg | 6.1714800000e+01 |
| ugf_mhz | 4.2520500000e+00 |
| tau_ns | 3.5873724019e+01 |

- row monitor_phase_margin, met on the schematic: 61.7148 deg (at least 50) at slow
- row monitor_time_constant, met on the schematic: 35.87372 ns (at most 50) at slow

### after-monitor_loop-fast

    signoff sim signoff/raivel.toml monitor_loop --out build/monitor_work/runs/after-monitor_loop-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| pmopen | 6.4122500000e+01 |
| ugfopen | 4.9688140000e+00 |
| pmhold | 7.2448500000e+01 |
| ugfhold | 3.4865920000e+00 |
| pm_deg | 6.4122500000e+01 |
| ugf_mhz | 4.9688140000e+00 |
| tau_ns | 3.6056778656e+01 |

- row monitor_phase_margin, met on the schematic: 64.1225 deg (at least 50) at fast
- row monitor_time_constant, met on the schematic: 36.05678 ns (at most 50) at fast

### after-monitor_rails-tt

    signoff sim signoff/raivel.toml monitor_rails --out build/monitor_work/runs/after-monitor_rails-tt -j 1 --corner tt

Miss: no figure was printed

- row monitor_cin_stress_rails, met on the schematic: 2.539532 V (at most 5) at tt vcs=5.5 vdd=1.62

### after-monitor_rails-slow

    signoff sim signoff/raivel.toml monitor_rails --out build/monitor_work/runs/after-monitor_rails-slow -j 1 --corner slow

Miss: no figure was printed

- row monitor_cin_stress_rails, met on the schematic: 2.512837 V (at most 5) at slow vcs=5.5 vdd=1.62

### after-monitor_rails-fast

    signoff sim signoff/raivel.toml monitor_rails --out build/monitor_work/runs/after-monitor_rails-fast -j 1 --corner fast

Miss: no figure was printed

- row monitor_cin_stress_rails, met on the schematic: 2.588508 V (at most 5) at fast vcs=5.5 vdd=1.62

### after-active-tt

    signoff sim signoff/raivel.toml active --out build/monitor_work/runs/after-active-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| i_active_ua | 1.1175990000e+02 |
| i_vdd_ua | 1.1175890000e+02 |
| i_vcs_extra_ua | 1.0000000000e-03 |
| i_stim_ua | 7.0120860000e+02 |

- row active_current, met on the schematic: 111.7599 uA (at most 160) at tt

### after-active-slow

    signoff sim signoff/raivel.toml active --out build/monitor_work/runs/after-active-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| i_active_ua | 9.7509690000e+01 |
| i_vdd_ua | 9.7509290000e+01 |
| i_vcs_extra_ua | 4.0000000003e-04 |
| i_stim_ua | 6.2606990000e+02 |

- row active_current, met on the schematic: 97.50969 uA (at most 160) at slow

### after-active-fast

    signoff sim signoff/raivel.toml active --out build/monitor_work/runs/after-active-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| i_active_ua | 1.2919630000e+02 |
| i_vdd_ua | 1.2918440000e+02 |
| i_vcs_extra_ua | 1.1900000000e-02 |
| i_stim_ua | 8.0007290000e+02 |

- row active_current, met on the schematic: 129.1963 uA (at most 160) at fast

### after-pd-tt

    signoff sim signoff/raivel.toml pd --out build/monitor_work/runs/after-pd-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| i_pd_na | 2.0156691000e+00 |
| i_vdd_na | 1.6624150000e+00 |
| i_vcs_na | 3.5325410000e-01 |
| mim_pd_v | 1.8000000000e+00 |
| mim_rail_off_v | 2.2599560000e+00 |
| mim_max_v | 2.2599560000e+00 |

- row pd_current, met on the schematic: 2.015669 nA (at most 500) at tt
- row mim_stress_pd, met on the schematic: 2.259956 V (at most 5) at tt

### after-pd-slow

    signoff sim signoff/raivel.toml pd --out build/monitor_work/runs/after-pd-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| i_pd_na | 4.1064560000e-01 |
| i_vdd_na | 3.0767760000e-01 |
| i_vcs_na | 1.0296800000e-01 |
| mim_pd_v | 1.6200000000e+00 |
| mim_rail_off_v | 1.9834990000e+00 |
| mim_max_v | 1.9834990000e+00 |

- row pd_current, met on the schematic: 0.4106456 nA (at most 500) at slow
- row mim_stress_pd, met on the schematic: 1.983499 V (at most 5) at slow

### after-pd-fast

    signoff sim signoff/raivel.toml pd --out build/monitor_work/runs/after-pd-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| i_pd_na | 2.0132148000e+02 |
| i_vdd_na | 1.9848290000e+02 |
| i_vcs_na | 2.8385800000e+00 |
| mim_pd_v | 1.9800000000e+00 |
| mim_rail_off_v | 2.5559180000e+00 |
| mim_max_v | 2.5559180000e+00 |

- row pd_current, met on the schematic: 201.3215 nA (at most 500) at fast
- row mim_stress_pd, met on the schematic: 2.555918 V (at most 5) at fast

### after-monitor_loop-slow_vcs55

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/after-monitor_loop-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| pmopen | 6.1714800000e+01 |
| ugfopen | 4.2520500000e+00 |
| pmhold | 7.2575200000e+01 |
| ugfhold | 3.5263290000e+00 |
| pm_deg | 6.1714800000e+01 |
| ugf_mhz | 4.2520500000e+00 |
| tau_ns | 3.5873724019e+01 |

- row monitor_phase_margin, met on the schematic: 61.7148 deg (at least 50) at slow_vcs55
- row monitor_time_constant, met on the schematic: 35.87372 ns (at most 50) at slow_vcs55

### after-monitor_loop-fast_162_vcs45

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/after-monitor_loop-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| pmopen | 6.3221600000e+01 |
| ugfopen | 4.7359730000e+00 |
| pmhold | 7.2459000000e+01 |
| ugfhold | 3.4013880000e+00 |
| pm_deg | 6.3221600000e+01 |
| ugf_mhz | 4.7359730000e+00 |
| tau_ns | 3.6107467432e+01 |

- row monitor_phase_margin, met on the schematic: 63.2216 deg (at least 50) at fast_162_vcs45
- row monitor_time_constant, met on the schematic: 36.10747 ns (at most 50) at fast_162_vcs45

### after-monitor_loop-fast_162_vcs55

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/after-monitor_loop-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| pmopen | 6.3221600000e+01 |
| ugfopen | 4.7359730000e+00 |
| pmhold | 7.2459000000e+01 |
| ugfhold | 3.4013880000e+00 |
| pm_deg | 6.3221600000e+01 |
| ugf_mhz | 4.7359730000e+00 |
| tau_ns | 3.6107467432e+01 |

- row monitor_phase_margin, met on the schematic: 63.2216 deg (at least 50) at fast_162_vcs55
- row monitor_time_constant, met on the schematic: 36.10747 ns (at most 50) at fast_162_vcs55

### after-monitor_loop-ss_rc_low

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/after-monitor_loop-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| pmopen | 6.1312700000e+01 |
| ugfopen | 5.3957130000e+00 |
| pmhold | 7.2279700000e+01 |
| ugfhold | 4.4689550000e+00 |
| pm_deg | 6.1312700000e+01 |
| ugf_mhz | 5.3957130000e+00 |
| tau_ns | 2.7908113268e+01 |

- row monitor_phase_margin, met on the schematic: 61.3127 deg (at least 50) at ss_rc_low
- row monitor_time_constant, met on the schematic: 27.90811 ns (at most 50) at ss_rc_low

### after-monitor_loop-ff_rc_high

    signoff sim sweeps/crossings.toml monitor_loop --out build/monitor_work/runs/after-monitor_loop-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| pmopen | 6.4639900000e+01 |
| ugfopen | 3.9189630000e+00 |
| pmhold | 7.2795200000e+01 |
| ugfhold | 2.7555820000e+00 |
| pm_deg | 6.4639900000e+01 |
| ugf_mhz | 3.9189630000e+00 |
| tau_ns | 4.6106242355e+01 |

- row monitor_phase_margin, met on the schematic: 64.6399 deg (at least 50) at ff_rc_high
- row monitor_time_constant, met on the schematic: 46.10624 ns (at most 50) at ff_rc_high

## Offset at the sign-off corners and at the three crossings, after the change

The cases below were written by scripts/record_runs.tcl from build/monitor_work/after_a1.cases on 2026-12-21, at commit 01a35df-dirty. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

### after-offset-tt

    signoff sim signoff/raivel.toml offset --out build/monitor_work/runs/after-offset-tt -j 1 --corner tt

| Figure | Value |
|---|---|
| systematic_mv | -1.226000000e+00 |
| offset_mv | -5.620000000e-01 |
| residual_mv | 5.6200000000e-01 |

- row residual_offset, met on the schematic: 3.92 mV (at most 25) at tt vcs=4.5 sample 1; 30 values from 0 to 3.92
- row monitor_offset_3sigma, met on the schematic: -5.947147 mV (at least -12, at most 12) at tt vcs=4.5, 3sigma of 30 samples; 2 values from -5.9471 to 5.7594
- row comparator_kickback, measured on the schematic: -1.226 mV (no limit) at tt vcs=4.5

### after-offset-slow

    signoff sim signoff/raivel.toml offset --out build/monitor_work/runs/after-offset-slow -j 1 --corner slow

| Figure | Value |
|---|---|
| systematic_mv | -1.226000000e+00 |
| offset_mv | -5.620000000e-01 |
| residual_mv | 5.6200000000e-01 |

- row residual_offset, met on the schematic: 3.922 mV (at most 25) at slow vcs=4.5 sample 1; 30 values from 0 to 3.922
- row monitor_offset_3sigma, met on the schematic: 6.302427 mV (at least -12, at most 12) at slow vcs=4.5, 3sigma of 30 samples; 2 values from -6.1179 to 6.3024
- row comparator_kickback, measured on the schematic: -1.226 mV (no limit) at slow vcs=4.5

### after-offset-fast

    signoff sim signoff/raivel.toml offset --out build/monitor_work/runs/after-offset-fast -j 1 --corner fast

| Figure | Value |
|---|---|
| systematic_mv | -1.786000000e+00 |
| offset_mv | -1.120000000e+00 |
| residual_mv | 1.1200000000e+00 |

- row residual_offset, met on the schematic: 3.92 mV (at most 25) at fast vcs=4.5 sample 6; 30 values from 0.002 to 3.92
- row monitor_offset_3sigma, met on the schematic: -6.103562 mV (at least -12, at most 12) at fast vcs=4.5, 3sigma of 30 samples; 2 values from -6.1036 to 5.8773
- row comparator_kickback, measured on the schematic: -1.786 mV (no limit) at fast vcs=4.5

The cases below were written by scripts/record_runs.tcl from build/monitor_work/after_a2.cases on 2026-12-21, at commit 9dc14de-dirty. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

### after-offset30-slow_vcs55

    signoff sim sweeps/crossings.toml offset --out build/monitor_work/runs/after-offset30-slow_vcs55 -j 1 --corner slow_vcs55 --at vcs=5.5

| Figure | Value |
|---|---|
| systematic_mv | -1.226000000e+00 |
| offset_mv | -5.600000000e-01 |
| residual_mv | 5.6000000000e-01 |

- row residual_offset, met on the schematic: 3.92 mV (at most 25) at slow_vcs55 vcs=5.5 sample 1; 30 values from 0 to 3.92
- row monitor_offset_3sigma, met on the schematic: 6.302056 mV (at least -12, at most 12) at slow_vcs55 vcs=5.5, 3sigma of 30 samples; 2 values from -6.1155 to 6.3021
- row comparator_kickback, measured on the schematic: -1.226 mV (no limit) at slow_vcs55 vcs=5.5

### after-offset30-fast_162_vcs45

    signoff sim sweeps/crossings.toml offset --out build/monitor_work/runs/after-offset30-fast_162_vcs45 -j 1 --corner fast_162_vcs45 --at vcs=4.5

| Figure | Value |
|---|---|
| systematic_mv | -1.788000000e+00 |
| offset_mv | 0.0000000000e+00 |
| residual_mv | 0.0000000000e+00 |

- row residual_offset, met on the schematic: 5.04 mV (at most 25) at fast_162_vcs45 vcs=4.5 sample 6; 30 values from 0 to 5.04
- row monitor_offset_3sigma, met on the schematic: 6.801136 mV (at least -12, at most 12) at fast_162_vcs45 vcs=4.5, 3sigma of 30 samples; 2 values from -6.3901 to 6.8011
- row comparator_kickback, measured on the schematic: -1.788 mV (no limit) at fast_162_vcs45 vcs=4.5

### after-offset30-fast_162_vcs55

    signoff sim sweeps/crossings.toml offset --out build/monitor_work/runs/after-offset30-fast_162_vcs55 -j 1 --corner fast_162_vcs55 --at vcs=5.5

| Figure | Value |
|---|---|
| systematic_mv | -1.786000000e+00 |
| offset_mv | -2.000000000e-03 |
| residual_mv | 2.0000000003e-03 |

- row residual_offset, met on the schematic: 5.04 mV (at most 25) at fast_162_vcs55 vcs=5.5 sample 6; 30 values from 0.002 to 5.04
- row monitor_offset_3sigma, met on the schematic: 6.801148 mV (at least -12, at most 12) at fast_162_vcs55 vcs=5.5, 3sigma of 30 samples; 2 values from -6.3917 to 6.8011
- row comparator_kickback, measured on the schematic: -1.786 mV (no limit) at fast_162_vcs55 vcs=5.5

