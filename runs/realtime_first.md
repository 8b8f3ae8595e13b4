# realtime

Written by scripts/record_runs.tcl from sweeps/realtime.cases on 2026-12-21, at commit 84d73d2. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## realtime_tt

    signoff sim sweeps/realtime.toml realtime --out /work/sim/build/runs/realtime_tt -j 1 --corner tt

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 9.7858300000e+00 |
| residual_signed_mv | 9.7858300000e+00 |
| residual_first_mv | 8.3942029818e+00 |
| vdl_gap_mv | 7.1345400000e+00 |
| i_cath_ua | 6.9888620000e+02 |
| charge_ratio | 1.0200025755e+00 |
| t_cath_us | 3.5000100000e+02 |
| t_anod_us | 3.5699900000e+02 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7354650000e+00 |
| mim_max_v | 1.9490851547e+00 |
| trip_to_off_cycles | 3.5200400000e+02 |
| hold_droop_mv | 2.6110000000e+00 |

- row realtime_residual, met on the schematic: 9.78583 mV (at most 25) at tt scale=10 twake=20 vcs=4.5
- row realtime_hold_droop, missed on the schematic: 2.611 mV (at most 1) at tt scale=10 twake=20 vcs=4.5
- row realtime_decision_to_off, missed on the schematic: 352.004 (at most 1.5) at tt scale=10 twake=20 vcs=4.5

## realtime_fast

    signoff sim sweeps/realtime.toml realtime --out /work/sim/build/runs/realtime_fast -j 1 --corner fast

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.1152993000e+01 |
| residual_signed_mv | 1.1152993000e+01 |
| residual_first_mv | 9.5684050001e+00 |
| vdl_gap_mv | 8.1294370000e+00 |
| i_cath_ua | 7.9467150000e+02 |
| charge_ratio | 1.0200493567e+00 |
| t_cath_us | 3.5000100000e+02 |
| t_anod_us | 3.5700000000e+02 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7298890000e+00 |
| mim_max_v | 1.9999437355e+00 |
| trip_to_off_cycles | 2.2300400000e+02 |
| hold_droop_mv | 2.4290000000e+00 |

- row realtime_residual, met on the schematic: 11.15299 mV (at most 25) at fast scale=10 twake=20 vcs=4.5
- row realtime_hold_droop, missed on the schematic: 2.429 mV (at most 1) at fast scale=10 twake=20 vcs=4.5
- row realtime_decision_to_off, missed on the schematic: 223.004 (at most 1.5) at fast scale=10 twake=20 vcs=4.5

