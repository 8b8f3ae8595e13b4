# realtime

Written by scripts/record_runs.tcl from sweeps/realtime.cases on 2026-12-21, at commit 9e56993. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## realtime_tt

    signoff sim sweeps/realtime.toml realtime --out /work/sim6/build/runs/realtime_tt -j 1 --corner tt

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 9.7897930000e+00 |
| residual_signed_mv | 9.7897930000e+00 |
| residual_first_mv | 2.7981370084e+00 |
| vdl_gap_mv | 2.3691570000e+00 |
| i_cath_ua | 6.9888840000e+02 |
| charge_ratio | 1.0200108416e+00 |
| t_cath_us | 3.5000010000e+02 |
| t_anod_us | 3.5699980000e+02 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7337430000e+00 |
| mim_max_v | 1.9495855876e+00 |
| trip_to_off_cycles | 9.9800000000e-01 |
| hold_droop_mv | 3.5440000000e+00 |

- row realtime_residual, met on the schematic: 9.789793 mV (at most 25) at tt scale=10 twake=20 vcs=4.5
- row realtime_hold_droop, missed on the schematic: 3.544 mV (at most 1) at tt scale=10 twake=20 vcs=4.5
- row realtime_decision_to_off, met on the schematic: 0.998 (at most 1.5) at tt scale=10 twake=20 vcs=4.5

## realtime_fast

    signoff sim sweeps/realtime.toml realtime --out /work/sim6/build/runs/realtime_fast -j 1 --corner fast

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 7.9780290000e+00 |
| residual_signed_mv | 7.9780290000e+00 |
| residual_first_mv | 1.5938470001e+00 |
| vdl_gap_mv | 1.3476770000e+00 |
| i_cath_ua | 7.9467430000e+02 |
| charge_ratio | 1.0143418273e+00 |
| t_cath_us | 3.5000000000e+02 |
| t_anod_us | 3.5499980000e+02 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7270860000e+00 |
| mim_max_v | 1.9996820740e+00 |
| trip_to_off_cycles | 1.0000000000e+00 |
| hold_droop_mv | 1.0410000000e+00 |

- row realtime_residual, met on the schematic: 7.978029 mV (at most 25) at fast scale=10 twake=20 vcs=4.5
- row realtime_hold_droop, missed on the schematic: 1.041 mV (at most 1) at fast scale=10 twake=20 vcs=4.5
- row realtime_decision_to_off, met on the schematic: 1 (at most 1.5) at fast scale=10 twake=20 vcs=4.5

## hold_fast

    signoff sim signoff/raivel.toml hold --out /work/sim6/build/runs/hold_fast -j 1 --corner fast

| Figure | Value |
|---|---|
| droop_mv | 2.0000000000e-02 |
| droop_signed_mv | 2.0000000000e-02 |
| gap_mv | 1.9400000000e-01 |
| anodic_us | 3.5004080000e+02 |

- row hold_strobed, met on the schematic: 0.02 mV (at most 1) at fast vcs=4.5

