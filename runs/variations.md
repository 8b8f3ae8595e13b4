# variations

Written by scripts/record_runs.tcl from sweeps/variations.cases on 2026-12-21, at commit 9e56993. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## code_40

    signoff sim signoff/raivel.toml pulse --out /work/sim6/build/runs/code_40 -j 1 --corner tt --at code=40

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 7.0008520000e+00 |
| residual_signed_mv | 7.0008520000e+00 |
| residual_first_mv | 1.7356510072e+00 |
| vdl_gap_mv | 1.2372700000e+00 |
| i_cath_ua | 4.4416680000e+02 |
| charge_ratio | 1.0225153602e+00 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5800100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.6888860000e+00 |
| mim_max_v | 1.9492938463e+00 |
| trip_to_off_cycles | 9.8200000000e-01 |
| hold_droop_mv | 3.6954000000e+00 |

- row residual_pulse, met on the schematic: 7.000852 mV (at most 25) at tt code=40.0 vcs=4.5
- row pulse_typical, missed on the schematic: 444.1668 uA (at least 665, at most 735) at tt code=40.0 vcs=4.5
- row pulse_balance, met on the schematic: 1.022515 (at least 0.95, at most 1.05) at tt code=40.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949294 V (at most 5) at tt code=40.0 vcs=4.5
- row decision_to_off, met on the schematic: 0.982 (at most 1.5) at tt code=40.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.688886 mA (at most 5) at tt code=40.0 vcs=4.5

## electrode_1k_20n

    signoff sim signoff/raivel.toml pulse --out /work/sim6/build/runs/electrode_1k_20n -j 1 --corner tt --at rs=1000 --at cdl=2e-8

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 2.7843866000e+01 |
| residual_signed_mv | 2.7843866000e+01 |
| residual_first_mv | 6.8814569993e+00 |
| vdl_gap_mv | 1.3594140000e+00 |
| i_cath_ua | 6.9936800000e+02 |
| charge_ratio | 1.0227492674e+00 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5800100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 4.8142900000e+00 |
| mim_max_v | 1.9495123290e+00 |
| trip_to_off_cycles | 9.8100000000e-01 |
| hold_droop_mv | 3.9310000000e+00 |

- row residual_pulse, missed on the schematic: 27.84387 mV (at most 25) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row pulse_typical, met on the schematic: 699.368 uA (at least 665, at most 735) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row pulse_balance, met on the schematic: 1.022749 (at least 0.95, at most 1.05) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949512 V (at most 5) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row decision_to_off, met on the schematic: 0.981 (at most 1.5) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 4.81429 mA (at most 5) at tt cdl=2e-08 rs=1000.0 vcs=4.5

## code_and_electrode

    signoff sim signoff/raivel.toml pulse --out /work/sim6/build/runs/code_and_electrode -j 1 --corner tt --at code=40 --at rs=1000 --at cdl=2e-8

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.7493274600e+01 |
| residual_signed_mv | 1.7493274600e+01 |
| residual_first_mv | 4.3371589993e+00 |
| vdl_gap_mv | 8.5679540000e-01 |
| i_cath_ua | 4.4419260000e+02 |
| charge_ratio | 1.0225025953e+00 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5800100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 4.2977510000e+00 |
| mim_max_v | 1.9492916870e+00 |
| trip_to_off_cycles | 9.8000000000e-01 |
| hold_droop_mv | 3.7161000000e+00 |

- row residual_pulse, met on the schematic: 17.49327 mV (at most 25) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row pulse_typical, missed on the schematic: 444.1926 uA (at least 665, at most 735) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row pulse_balance, met on the schematic: 1.022503 (at least 0.95, at most 1.05) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949292 V (at most 5) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row decision_to_off, met on the schematic: 0.98 (at most 1.5) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 4.297751 mA (at most 5) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5

## fire_inside_pulse

    signoff sim signoff/raivel.toml pulse --out /work/sim6/build/runs/fire_inside_pulse -j 1 --corner tt --at t_refire=1e-4

| Figure | Value |
|---|---|
| residual_mv | 1.1170710000e+01 |
| residual_signed_mv | 1.1170710000e+01 |
| residual_first_mv | 2.7739270072e+00 |
| vdl_gap_mv | 1.9774100000e+00 |
| i_cath_ua | 6.9927050000e+02 |
| charge_ratio | 1.0228197297e+00 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5800100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7373590000e+00 |
| mim_max_v | 1.9495122981e+00 |
| trip_to_off_cycles | 9.8300000000e-01 |
| hold_droop_mv | 3.9430000000e+00 |

- row residual_pulse, met on the schematic: 11.17071 mV (at most 25) at tt t_refire=0.0001 vcs=4.5
- row pulse_typical, met on the schematic: 699.2705 uA (at least 665, at most 735) at tt t_refire=0.0001 vcs=4.5
- row pulse_balance, met on the schematic: 1.02282 (at least 0.95, at most 1.05) at tt t_refire=0.0001 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949512 V (at most 5) at tt t_refire=0.0001 vcs=4.5
- row decision_to_off, met on the schematic: 0.983 (at most 1.5) at tt t_refire=0.0001 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.737359 mA (at most 5) at tt t_refire=0.0001 vcs=4.5

## reset_in_anodic

    signoff sim signoff/raivel.toml pulse --out /work/sim6/build/runs/reset_in_anodic -j 1 --corner tt --at t_reset=1.5e-4

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 2.5899941000e+02 |
| residual_signed_mv | -2.589994100e+02 |
| residual_first_mv | 2.7739270072e+00 |
| vdl_gap_mv | 1.9774100000e+00 |
| i_cath_ua | 6.9927050000e+02 |
| charge_ratio | 4.7090610094e-01 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 1.6480500000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7373590000e+00 |
| mim_max_v | 1.9495122981e+00 |

- row residual_pulse, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00015 vcs=4.5, the measure t_trip, t_bridge_off, vhold_end found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00015_vcs_4.5/run.log
- row pulse_typical, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00015 vcs=4.5, the measure t_trip, t_bridge_off, vhold_end found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00015_vcs_4.5/run.log
- row pulse_balance, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00015 vcs=4.5, the measure t_trip, t_bridge_off, vhold_end found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00015_vcs_4.5/run.log
- row mim_stress_pulse, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00015 vcs=4.5, the measure t_trip, t_bridge_off, vhold_end found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00015_vcs_4.5/run.log
- row decision_to_off, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00015 vcs=4.5, the measure t_trip, t_bridge_off, vhold_end found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00015_vcs_4.5/run.log
- row vcs_edge_current, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00015 vcs=4.5, the measure t_trip, t_bridge_off, vhold_end found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00015_vcs_4.5/run.log

