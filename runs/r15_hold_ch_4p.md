# r15_hold_ch_4p

Written by scripts/record_runs.tcl from /tmp/cases_4p on 2026-12-21, at commit df26321-dirty. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## realtime_fast_ch_4p

    signoff sim sweeps/realtime.toml realtime --out /work/r15_4p/build/runs/realtime_fast_ch_4p -j 1 --corner fast

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.4330150000e+01 |
| residual_signed_mv | 1.4330150000e+01 |
| residual_first_mv | 1.4335980000e+01 |
| vdl_gap_mv | 1.2215110000e+01 |
| i_cath_ua | 7.9467230000e+02 |
| charge_ratio | 1.0257605103e+00 |
| t_cath_us | 3.5000100000e+02 |
| t_anod_us | 3.5900000000e+02 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7322600000e+00 |
| mim_max_v | 1.9999468036e+00 |
| trip_to_off_cycles | 1.0000000000e+00 |
| hold_droop_mv | 1.1830000000e+00 |

- row realtime_residual, met on the schematic: 14.33015 mV (at most 25) at fast scale=10 twake=20 vcs=4.5
- row realtime_hold_droop, missed on the schematic: 1.183 mV (at most 1) at fast scale=10 twake=20 vcs=4.5
- row realtime_decision_to_off, met on the schematic: 1 (at most 1.5) at fast scale=10 twake=20 vcs=4.5

