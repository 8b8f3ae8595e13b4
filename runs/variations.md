# variations

Written by scripts/record_runs.tcl from sweeps/variations.cases on 2026-12-22, at commit f4f6690. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## code_40

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/code_40 -j 1 --corner tt --at code=40

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 5.8645000000e-02 |
| residual_signed_mv | -5.864500000e-02 |
| residual_first_mv | 9.2090931597e-01 |
| vdl_gap_mv | 6.5647680000e-01 |
| i_cath_ua | 4.4416700000e+02 |
| charge_ratio | 9.9981153569e-01 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5004600000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.6879700000e+00 |
| mim_max_v | 1.9492776746e+00 |
| trip_to_off_cycles | 2.8000000000e-02 |
| strobe_to_off_cycles | 7.0000000000e-02 |
| hold_droop_mv | 1.4220000000e-01 |
| hold_change_mv | 1.4220000000e-01 |
| tskip_setting | 2.0000000000e+00 |
| cathodic_strobes | 3.5001947466e+02 |
| anodic_strobes | -6.596617939e-02 |
| mv_per_strobe | 8.8833400000e-01 |
| budget_skip | -2.771865087e+00 |
| budget_stop | 7.6547784955e-02 |
| budget_sum | -6.612602917e-02 |
| budget_cs | 2.1289553264e+00 |
| budget_vcs_other | 1.2639604112e-02 |
| budget_hold | 1.6357895100e-01 |
| budget_lag | -1.454006431e-01 |
| budget_quantisation | 4.6941803421e-01 |

- row residual_pulse, met on the schematic: 0.058645 mV (at most 25) at tt code=40.0 vcs=4.5
- row pulse_typical, missed on the schematic: 444.167 uA (at least 665, at most 735) at tt code=40.0 vcs=4.5
- row pulse_balance, met on the schematic: 0.9998115 (at least 0.95, at most 1.05) at tt code=40.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949278 V (at most 5) at tt code=40.0 vcs=4.5
- row decision_to_off, met on the schematic: 0.028 (at most 1.5) at tt code=40.0 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.07 (at most 0.2) at tt code=40.0 vcs=4.5
- row charge_balance, met on the schematic: 0.9998115 (at least 0.995, at most 1.005) at tt code=40.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.68797 mA (at most 5) at tt code=40.0 vcs=4.5

## electrode_1k_20n

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/electrode_1k_20n -j 1 --corner tt --at rs=1000 --at cdl=2e-8

| Figure | Value |
|---|---|
| residual_mv | 5.3218820000e-02 |
| residual_signed_mv | 5.3218820000e-02 |
| residual_first_mv | 1.5915783150e-01 |
| vdl_gap_mv | 3.1297360000e-02 |
| i_cath_ua | 6.9936810000e+02 |
| charge_ratio | 1.0000437109e+00 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5004700000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 4.8136840000e+00 |
| mim_max_v | 1.9494910777e+00 |
| trip_to_off_cycles | 2.5000000000e-02 |
| strobe_to_off_cycles | 6.8000000000e-02 |
| hold_droop_mv | 1.3200000000e-01 |
| hold_change_mv | 1.3200000000e-01 |
| tskip_setting | 3.0000000000e+00 |
| cathodic_strobes | 3.5001610740e+02 |
| anodic_strobes | 1.5299525386e-02 |
| mv_per_strobe | 3.4968405000e+00 |
| budget_skip | -3.767203566e+00 |
| budget_stop | 7.1493109280e-02 |
| budget_sum | 1.5210873930e-02 |
| budget_cs | 3.3215821807e+00 |
| budget_vcs_other | 1.3852003899e-01 |
| budget_hold | 9.7151689115e-02 |
| budget_lag | 5.3720054677e-02 |
| budget_quantisation | 9.9947366773e-02 |

- row residual_pulse, met on the schematic: 0.05321882 mV (at most 25) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row pulse_typical, met on the schematic: 699.3681 uA (at least 665, at most 735) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row pulse_balance, met on the schematic: 1.000044 (at least 0.95, at most 1.05) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949491 V (at most 5) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row decision_to_off, met on the schematic: 0.025 (at most 1.5) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.068 (at most 0.2) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row charge_balance, met on the schematic: 1.000044 (at least 0.995, at most 1.005) at tt cdl=2e-08 rs=1000.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 4.813684 mA (at most 5) at tt cdl=2e-08 rs=1000.0 vcs=4.5

## code_and_electrode

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/code_and_electrode -j 1 --corner tt --at code=40 --at rs=1000 --at cdl=2e-8

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.5556570000e-01 |
| residual_signed_mv | -1.555657000e-01 |
| residual_first_mv | -2.132827968e+00 |
| vdl_gap_mv | -4.174916000e-01 |
| i_cath_ua | 4.4419280000e+02 |
| charge_ratio | 9.9979996823e-01 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5004600000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 4.3018480000e+00 |
| mim_max_v | 1.9492745514e+00 |
| trip_to_off_cycles | 2.6000000000e-02 |
| strobe_to_off_cycles | 6.8000000000e-02 |
| hold_droop_mv | 1.4160000000e-01 |
| hold_change_mv | 1.4160000000e-01 |
| tskip_setting | 2.0000000000e+00 |
| cathodic_strobes | 3.5001760497e+02 |
| anodic_strobes | -7.001464229e-02 |
| mv_per_strobe | 2.2209640000e+00 |
| budget_skip | -2.775589789e+00 |
| budget_stop | 7.4292064167e-02 |
| budget_sum | -7.000788847e-02 |
| budget_cs | 2.1290047457e+00 |
| budget_vcs_other | 2.0491428181e-02 |
| budget_hold | 1.6288406014e-01 |
| budget_lag | -1.606119028e-01 |
| budget_quantisation | 4.7952150508e-01 |

- row residual_pulse, met on the schematic: 0.1555657 mV (at most 25) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row pulse_typical, missed on the schematic: 444.1928 uA (at least 665, at most 735) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row pulse_balance, met on the schematic: 0.9998 (at least 0.95, at most 1.05) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949275 V (at most 5) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row decision_to_off, met on the schematic: 0.026 (at most 1.5) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.068 (at most 0.2) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row charge_balance, met on the schematic: 0.9998 (at least 0.995, at most 1.005) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 4.301848 mA (at most 5) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5

## fire_inside_pulse

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/fire_inside_pulse -j 1 --corner tt --at t_refire=1e-4

| Figure | Value |
|---|---|
| residual_mv | 5.4264000000e-02 |
| residual_signed_mv | 5.4264000000e-02 |
| residual_first_mv | 1.4626960160e+00 |
| vdl_gap_mv | 1.0426920000e+00 |
| i_cath_ua | 6.9927070000e+02 |
| charge_ratio | 1.0001107219e+00 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5004600000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7351990000e+00 |
| mim_max_v | 1.9494909713e+00 |
| trip_to_off_cycles | 2.7000000000e-02 |
| strobe_to_off_cycles | 6.9000000000e-02 |
| hold_droop_mv | 1.3300000000e-01 |
| hold_change_mv | 1.3300000000e-01 |
| tskip_setting | 3.0000000000e+00 |
| cathodic_strobes | 3.5001795442e+02 |
| anodic_strobes | 3.8754662536e-02 |
| mv_per_strobe | 1.3985414000e+00 |
| budget_skip | -3.757729303e+00 |
| budget_stop | 7.4077177837e-02 |
| budget_sum | 3.8797564377e-02 |
| budget_cs | 3.3212866982e+00 |
| budget_vcs_other | 1.1041051255e-01 |
| budget_hold | 9.7862477466e-02 |
| budget_lag | 5.3030001340e-02 |
| budget_quantisation | 1.3985999985e-01 |

- row residual_pulse, met on the schematic: 0.054264 mV (at most 25) at tt t_refire=0.0001 vcs=4.5
- row pulse_typical, met on the schematic: 699.2707 uA (at least 665, at most 735) at tt t_refire=0.0001 vcs=4.5
- row pulse_balance, met on the schematic: 1.000111 (at least 0.95, at most 1.05) at tt t_refire=0.0001 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949491 V (at most 5) at tt t_refire=0.0001 vcs=4.5
- row decision_to_off, met on the schematic: 0.027 (at most 1.5) at tt t_refire=0.0001 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.069 (at most 0.2) at tt t_refire=0.0001 vcs=4.5
- row charge_balance, met on the schematic: 1.000111 (at least 0.995, at most 1.005) at tt t_refire=0.0001 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.735199 mA (at most 5) at tt t_refire=0.0001 vcs=4.5

## reset_in_anodic

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/reset_in_anodic -j 1 --corner tt --at t_reset=1.3e-4

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 2.3104569200e+02 |
| residual_signed_mv | -2.310456920e+02 |
| residual_first_mv | 1.4626960160e+00 |
| vdl_gap_mv | 1.0426920000e+00 |
| i_cath_ua | 6.9927070000e+02 |
| charge_ratio | 5.2801080907e-01 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 1.8480500000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7351990000e+00 |
| mim_max_v | 1.9494909713e+00 |

- row residual_pulse, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00013 vcs=4.5, the measure t_trip, t_bridge_off, t_strobe, vhold_end, q_to_strobe and 5 more found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00013_vcs_4.5/run.log
- row pulse_typical, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00013 vcs=4.5, the measure t_trip, t_bridge_off, t_strobe, vhold_end, q_to_strobe and 5 more found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00013_vcs_4.5/run.log
- row pulse_balance, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00013 vcs=4.5, the measure t_trip, t_bridge_off, t_strobe, vhold_end, q_to_strobe and 5 more found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00013_vcs_4.5/run.log
- row mim_stress_pulse, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00013 vcs=4.5, the measure t_trip, t_bridge_off, t_strobe, vhold_end, q_to_strobe and 5 more found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00013_vcs_4.5/run.log
- row decision_to_off, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00013 vcs=4.5, the measure t_trip, t_bridge_off, t_strobe, vhold_end, q_to_strobe and 5 more found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00013_vcs_4.5/run.log
- row stop_within_strobe, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00013 vcs=4.5, the measure t_trip, t_bridge_off, t_strobe, vhold_end, q_to_strobe and 5 more found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00013_vcs_4.5/run.log
- row charge_balance, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00013 vcs=4.5, the measure t_trip, t_bridge_off, t_strobe, vhold_end, q_to_strobe and 5 more found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00013_vcs_4.5/run.log
- row vcs_edge_current, not measured: 1 of 1 runs gave no value: at tt t_reset=0.00013 vcs=4.5, the measure t_trip, t_bridge_off, t_strobe, vhold_end, q_to_strobe and 5 more found nothing, and other figures rest on it; see build/runs/reset_in_anodic/spec/pulse/tt_t_reset_0.00013_vcs_4.5/run.log

## code_1

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/code_1 -j 1 --corner tt --at code=1

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.6717965000e+00 |
| residual_signed_mv | -1.671796500e+00 |
| residual_first_mv | -9.758222840e-01 |
| vdl_gap_mv | -6.695105000e-01 |
| i_cath_ua | 1.2412090000e+01 |
| charge_ratio | 8.0778134437e-01 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 2.8308000000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.4253110000e+00 |
| mim_max_v | 1.9522788099e+00 |
| trip_to_off_cycles | 4.4000000000e-02 |
| strobe_to_off_cycles | 1.2000000000e-01 |
| hold_droop_mv | 6.6500000000e-02 |
| hold_change_mv | 6.6500000000e-02 |
| tskip_setting | 0.0000000000e+00 |
| cathodic_strobes | 3.5035864226e+02 |
| anodic_strobes | -6.734546720e+01 |
| mv_per_strobe | 2.4824180000e-02 |
| budget_skip | -5.242298436e+00 |
| budget_stop | 4.4891714449e-01 |

- row residual_pulse, met on the schematic: 1.671796 mV (at most 25) at tt code=1.0 vcs=4.5
- row pulse_typical, missed on the schematic: 12.41209 uA (at least 665, at most 735) at tt code=1.0 vcs=4.5
- row pulse_balance, missed on the schematic: 0.8077813 (at least 0.95, at most 1.05) at tt code=1.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.952279 V (at most 5) at tt code=1.0 vcs=4.5
- row decision_to_off, met on the schematic: 0.044 (at most 1.5) at tt code=1.0 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.12 (at most 0.2) at tt code=1.0 vcs=4.5
- row charge_balance, missed on the schematic: 0.8077813 (at least 0.995, at most 1.005) at tt code=1.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.425311 mA (at most 5) at tt code=1.0 vcs=4.5

## tcath_50

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/tcath_50 -j 1 --corner tt --at tcath2=50

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.4618740000e+00 |
| residual_signed_mv | 1.4618740000e+00 |
| residual_first_mv | 1.4626960160e+00 |
| vdl_gap_mv | 1.0426920000e+00 |
| i_cath_ua | 7.0218160000e+02 |
| charge_ratio | 1.0208121683e+00 |
| t_cath_us | 5.0000300000e+00 |
| t_anod_us | 5.1064200000e+00 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7351990000e+00 |
| mim_max_v | 1.9494909713e+00 |
| trip_to_off_cycles | 2.7000000000e-02 |
| strobe_to_off_cycles | 8.8200000000e-02 |
| hold_droop_mv | 4.9300000000e-02 |
| hold_change_mv | 4.9300000000e-02 |
| tskip_setting | 0.0000000000e+00 |
| cathodic_strobes | 5.0016690839e+01 |
| anodic_strobes | 1.0409557869e+00 |
| mv_per_strobe | 1.4043632000e+00 |
| budget_skip | -6.716338053e-01 |
| budget_stop | 8.9335864113e-02 |
| budget_sum | 1.0409573535e+00 |
| budget_cs | 6.9037870431e-02 |
| budget_vcs_other | -2.085276165e-02 |
| budget_hold | 3.5667517960e-02 |
| budget_lag | 1.0218442471e+00 |
| budget_quantisation | 5.1755842078e-01 |

- row residual_pulse, met on the schematic: 1.461874 mV (at most 25) at tt tcath2=50.0 vcs=4.5
- row pulse_typical, met on the schematic: 702.1816 uA (at least 665, at most 735) at tt tcath2=50.0 vcs=4.5
- row pulse_balance, met on the schematic: 1.020812 (at least 0.95, at most 1.05) at tt tcath2=50.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949491 V (at most 5) at tt tcath2=50.0 vcs=4.5
- row decision_to_off, met on the schematic: 0.027 (at most 1.5) at tt tcath2=50.0 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.0882 (at most 0.2) at tt tcath2=50.0 vcs=4.5
- row charge_balance, missed on the schematic: 1.020812 (at least 0.995, at most 1.005) at tt tcath2=50.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.735199 mA (at most 5) at tt tcath2=50.0 vcs=4.5

## cs_minus_12

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/cs_minus_12 -j 1 --corner tt --at cs_coefficient=-0.12

| Figure | Value |
|---|---|
| residual_mv | 4.9664000000e-02 |
| residual_signed_mv | 4.9664000000e-02 |
| residual_first_mv | 1.4631410160e+00 |
| vdl_gap_mv | 1.0430100000e+00 |
| i_cath_ua | 6.9927100000e+02 |
| charge_ratio | 1.0001013248e+00 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5004200000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7351990000e+00 |
| mim_max_v | 1.9494909712e+00 |
| trip_to_off_cycles | 2.7000000000e-02 |
| strobe_to_off_cycles | 6.5000000000e-02 |
| hold_droop_mv | 1.2600000000e-01 |
| hold_change_mv | 1.2600000000e-01 |
| tskip_setting | 1.0000000000e+01 |
| cathodic_strobes | 3.5001794726e+02 |
| anodic_strobes | 3.5465506220e-02 |
| mv_per_strobe | 1.3985420000e+00 |
| budget_skip | -1.073195514e+01 |
| budget_stop | 6.9929969926e-02 |
| budget_sum | 3.5401153487e-02 |
| budget_cs | 9.3780055868e+00 |
| budget_vcs_other | 3.4748724071e-01 |
| budget_hold | 9.6095179988e-02 |
| budget_lag | 9.6312205760e-02 |
| budget_quantisation | 7.7952610647e-01 |

- row residual_pulse, met on the schematic: 0.049664 mV (at most 25) at tt cs_coefficient=-0.12 vcs=4.5
- row pulse_typical, met on the schematic: 699.271 uA (at least 665, at most 735) at tt cs_coefficient=-0.12 vcs=4.5
- row pulse_balance, met on the schematic: 1.000101 (at least 0.95, at most 1.05) at tt cs_coefficient=-0.12 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949491 V (at most 5) at tt cs_coefficient=-0.12 vcs=4.5
- row decision_to_off, met on the schematic: 0.027 (at most 1.5) at tt cs_coefficient=-0.12 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.065 (at most 0.2) at tt cs_coefficient=-0.12 vcs=4.5
- row charge_balance, met on the schematic: 1.000101 (at least 0.995, at most 1.005) at tt cs_coefficient=-0.12 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.735199 mA (at most 5) at tt cs_coefficient=-0.12 vcs=4.5

## cs_minus_12_slow

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/cs_minus_12_slow -j 1 --corner slow --at cs_coefficient=-0.12

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.2270577700e+00 |
| residual_signed_mv | -1.227057770e+00 |
| residual_first_mv | 8.5185181188e-02 |
| vdl_gap_mv | 6.0839770000e-02 |
| i_cath_ua | 6.2635410000e+02 |
| charge_ratio | 9.9720119469e-01 |
| t_cath_us | 3.5000110000e+01 |
| t_anod_us | 3.4906400000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7089160000e+00 |
| mim_max_v | 1.9510601432e+00 |
| trip_to_off_cycles | 2.9000000000e-02 |
| strobe_to_off_cycles | 8.8000000000e-02 |
| hold_droop_mv | 1.3900000000e-01 |
| hold_change_mv | 1.3900000000e-01 |
| tskip_setting | 1.0000000000e+01 |
| cathodic_strobes | 3.5001990088e+02 |
| anodic_strobes | -9.796375565e-01 |
| mv_per_strobe | 1.2527082000e+00 |
| budget_skip | -1.075396808e+01 |
| budget_stop | 8.4457018801e-02 |
| budget_sum | -9.796247841e-01 |
| budget_cs | 8.4287897832e+00 |
| budget_vcs_other | 2.7033853675e-01 |
| budget_hold | 1.1790902343e-01 |
| budget_lag | 2.9330455432e-01 |
| budget_quantisation | 5.7954438232e-01 |

- row residual_pulse, met on the schematic: 1.227058 mV (at most 25) at slow cs_coefficient=-0.12 vcs=4.5
- row pulse_typical, missed on the schematic: 626.3541 uA (at least 665, at most 735) at slow cs_coefficient=-0.12 vcs=4.5
- row pulse_balance, met on the schematic: 0.9972012 (at least 0.95, at most 1.05) at slow cs_coefficient=-0.12 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.95106 V (at most 5) at slow cs_coefficient=-0.12 vcs=4.5
- row decision_to_off, met on the schematic: 0.029 (at most 1.5) at slow cs_coefficient=-0.12 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.088 (at most 0.2) at slow cs_coefficient=-0.12 vcs=4.5
- row charge_balance, met on the schematic: 0.9972012 (at least 0.995, at most 1.005) at slow cs_coefficient=-0.12 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.708916 mA (at most 5) at slow cs_coefficient=-0.12 vcs=4.5

## cs_minus_12_fast

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/cs_minus_12_fast -j 1 --corner fast --at cs_coefficient=-0.12

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 7.4565160000e-02 |
| residual_signed_mv | 7.4565160000e-02 |
| residual_first_mv | 6.4057530112e-02 |
| vdl_gap_mv | 4.5581640000e-02 |
| i_cath_ua | 7.9504980000e+02 |
| charge_ratio | 1.0001340368e+00 |
| t_cath_us | 3.5000050000e+01 |
| t_anod_us | 3.5003300000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7111380000e+00 |
| mim_max_v | 2.0025718913e+00 |
| trip_to_off_cycles | 2.6000000000e-02 |
| strobe_to_off_cycles | 5.8000000000e-02 |
| hold_droop_mv | 1.2700000000e-01 |
| hold_change_mv | 1.2700000000e-01 |
| tskip_setting | 1.0000000000e+01 |
| cathodic_strobes | 3.5001794856e+02 |
| anodic_strobes | 4.6915300148e-02 |
| mv_per_strobe | 1.5900996000e+00 |
| budget_skip | -1.070057624e+01 |
| budget_stop | 6.1002468021e-02 |
| budget_sum | 4.6926620194e-02 |
| budget_cs | 1.0617362135e+01 |
| budget_vcs_other | 3.1275022971e-01 |
| budget_hold | 8.5565100219e-02 |
| budget_lag | -3.691745664e-01 |
| budget_quantisation | 3.9997494497e-02 |

- row residual_pulse, met on the schematic: 0.07456516 mV (at most 25) at fast cs_coefficient=-0.12 vcs=4.5
- row pulse_typical, missed on the schematic: 795.0498 uA (at least 665, at most 735) at fast cs_coefficient=-0.12 vcs=4.5
- row pulse_balance, met on the schematic: 1.000134 (at least 0.95, at most 1.05) at fast cs_coefficient=-0.12 vcs=4.5
- row mim_stress_pulse, met on the schematic: 2.002572 V (at most 5) at fast cs_coefficient=-0.12 vcs=4.5
- row decision_to_off, met on the schematic: 0.026 (at most 1.5) at fast cs_coefficient=-0.12 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.058 (at most 0.2) at fast cs_coefficient=-0.12 vcs=4.5
- row charge_balance, met on the schematic: 1.000134 (at least 0.995, at most 1.005) at fast cs_coefficient=-0.12 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.711138 mA (at most 5) at fast cs_coefficient=-0.12 vcs=4.5

