# realtime

Written by scripts/record_runs.tcl from sweeps/realtime.cases on 2026-12-21, at commit 23b7b6d. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## realtime_tt

    signoff sim sweeps/realtime.toml realtime --out /work/sim3/build/runs/realtime_tt -j 1 --corner tt

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.1184564000e+01 |
| residual_signed_mv | 1.1184564000e+01 |
| residual_first_mv | 9.7918030351e+00 |
| vdl_gap_mv | 8.3303760000e+00 |
| i_cath_ua | 6.9888650000e+02 |
| charge_ratio | 1.0228613524e+00 |
| t_cath_us | 3.5000100000e+02 |
| t_anod_us | 3.5800000000e+02 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7358900000e+00 |
| mim_max_v | 1.9492994884e+00 |
| trip_to_off_cycles | 1.0000000000e+00 |
| hold_droop_mv | 2.5170000000e+00 |

- row realtime_residual, met on the schematic: 11.18456 mV (at most 25) at tt scale=10 twake=20 vcs=4.5
- row realtime_hold_droop, missed on the schematic: 2.517 mV (at most 1) at tt scale=10 twake=20 vcs=4.5
- row realtime_decision_to_off, met on the schematic: 1 (at most 1.5) at tt scale=10 twake=20 vcs=4.5

## realtime_fast

    signoff sim sweeps/realtime.toml realtime --out /work/sim3/build/runs/realtime_fast -j 1 --corner fast

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.1152738000e+01 |
| residual_signed_mv | 1.1152738000e+01 |
| residual_first_mv | 9.5683760001e+00 |
| vdl_gap_mv | 8.1294120000e+00 |
| i_cath_ua | 7.9467150000e+02 |
| charge_ratio | 1.0200489972e+00 |
| t_cath_us | 3.5000100000e+02 |
| t_anod_us | 3.5700000000e+02 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7298890000e+00 |
| mim_max_v | 1.9999465119e+00 |
| trip_to_off_cycles | 1.0000000000e+00 |
| hold_droop_mv | 2.2840000000e+00 |

- row realtime_residual, met on the schematic: 11.15274 mV (at most 25) at fast scale=10 twake=20 vcs=4.5
- row realtime_hold_droop, missed on the schematic: 2.284 mV (at most 1) at fast scale=10 twake=20 vcs=4.5
- row realtime_decision_to_off, met on the schematic: 1 (at most 1.5) at fast scale=10 twake=20 vcs=4.5

