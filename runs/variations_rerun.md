# variations_rerun

Written by scripts/record_runs.tcl from build/variations_timed_out.cases on 2026-12-21, at commit 19baa59-dirty. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## code_40

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/code_40 -j 1 --corner tt --at code=40

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.0549984000e+01 |
| residual_signed_mv | 1.0549984000e+01 |
| residual_first_mv | 1.0550809985e+01 |
| vdl_gap_mv | 7.5934760000e+00 |
| i_cath_ua | 4.4416490000e+02 |
| charge_ratio | 1.0339299429e+00 |
| t_cath_us | 3.5000100000e+01 |
| t_anod_us | 3.6200100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.6880830000e+00 |
| mim_max_v | 1.9489521791e+00 |

- row residual_pulse, met on the schematic: 10.54998 mV (at most 25) at tt code=40.0 vcs=4.5
- row pulse_typical, missed on the schematic: 444.1649 uA (at least 665, at most 735) at tt code=40.0 vcs=4.5
- row pulse_balance, met on the schematic: 1.03393 (at least 0.95, at most 1.05) at tt code=40.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.948952 V (at most 5) at tt code=40.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.688083 mA (at most 5) at tt code=40.0 vcs=4.5

## electrode_1k_20n

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/electrode_1k_20n -j 1 --corner tt --at rs=1000 --at cdl=2e-8

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 3.1334444000e+01 |
| residual_signed_mv | 3.1334444000e+01 |
| residual_first_mv | 3.1338930013e+01 |
| vdl_gap_mv | 6.3927660000e+00 |
| i_cath_ua | 3.4968250000e+02 |
| charge_ratio | 1.0256006353e+00 |
| t_cath_us | 3.5000100000e+01 |
| t_anod_us | 3.5900100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 4.8132930000e+00 |
| mim_max_v | 1.9489652310e+00 |

- row residual_pulse, missed on the schematic: 31.33444 mV (at most 25) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row pulse_typical, missed on the schematic: 349.6825 uA (at least 665, at most 735) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row pulse_balance, met on the schematic: 1.025601 (at least 0.95, at most 1.05) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.948965 V (at most 5) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 4.813293 mA (at most 5) at tt cdl=2e-08 rs=1000.0 vcs=4.5

