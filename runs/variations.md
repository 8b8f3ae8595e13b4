# variations

Written by scripts/record_runs.tcl from sweeps/variations.cases on 2026-12-21, at commit d54256b. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## code_40

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/code_40 -j 1 --corner tt --at code=40

Miss: signoff sim exited with an error (child process exited abnormally)

Miss: no figure was printed

- row residual_pulse, not measured: 1 of 1 runs gave no value: at tt code=40.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/code_40/spec/pulse/tt_code_40.0_vcs_4.5/run.log
- row pulse_typical, not measured: 1 of 1 runs gave no value: at tt code=40.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/code_40/spec/pulse/tt_code_40.0_vcs_4.5/run.log
- row pulse_balance, not measured: 1 of 1 runs gave no value: at tt code=40.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/code_40/spec/pulse/tt_code_40.0_vcs_4.5/run.log
- row mim_stress_pulse, not measured: 1 of 1 runs gave no value: at tt code=40.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/code_40/spec/pulse/tt_code_40.0_vcs_4.5/run.log
- row vcs_edge_current, not measured: 1 of 1 runs gave no value: at tt code=40.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/code_40/spec/pulse/tt_code_40.0_vcs_4.5/run.log

## electrode_1k_20n

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/electrode_1k_20n -j 1 --corner tt --at rs=1000 --at cdl=2e-8

Miss: signoff sim exited with an error (child process exited abnormally)

Miss: no figure was printed

- row residual_pulse, not measured: 1 of 1 runs gave no value: at tt cdl=2e-08 rs=1000.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/electrode_1k_20n/spec/pulse/tt_cdl_2e-08_rs_1000.0_vcs_4.5/run.log
- row pulse_typical, not measured: 1 of 1 runs gave no value: at tt cdl=2e-08 rs=1000.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/electrode_1k_20n/spec/pulse/tt_cdl_2e-08_rs_1000.0_vcs_4.5/run.log
- row pulse_balance, not measured: 1 of 1 runs gave no value: at tt cdl=2e-08 rs=1000.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/electrode_1k_20n/spec/pulse/tt_cdl_2e-08_rs_1000.0_vcs_4.5/run.log
- row mim_stress_pulse, not measured: 1 of 1 runs gave no value: at tt cdl=2e-08 rs=1000.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/electrode_1k_20n/spec/pulse/tt_cdl_2e-08_rs_1000.0_vcs_4.5/run.log
- row vcs_edge_current, not measured: 1 of 1 runs gave no value: at tt cdl=2e-08 rs=1000.0 vcs=4.5, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/runs/electrode_1k_20n/spec/pulse/tt_cdl_2e-08_rs_1000.0_vcs_4.5/run.log

## code_and_electrode

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/code_and_electrode -j 1 --corner tt --at code=40 --at rs=1000 --at cdl=2e-8

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 3.0805035000e+01 |
| residual_signed_mv | 3.0805035000e+01 |
| residual_first_mv | 2.6367960013e+01 |
| vdl_gap_mv | 5.4532550000e+00 |
| i_cath_ua | 2.2209520000e+02 |
| charge_ratio | 1.0396269458e+00 |
| t_cath_us | 3.5000100000e+01 |
| t_anod_us | 3.6400100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 4.2967310000e+00 |
| mim_max_v | 1.9489337131e+00 |

- row residual_pulse, missed on the schematic: 30.80504 mV (at most 25) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row pulse_typical, missed on the schematic: 222.0952 uA (at least 665, at most 735) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row pulse_balance, met on the schematic: 1.039627 (at least 0.95, at most 1.05) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.948934 V (at most 5) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5
- row vcs_edge_current, met on the schematic: 4.296731 mA (at most 5) at tt cdl=2e-08 code=40.0 rs=1000.0 vcs=4.5

## fire_inside_pulse

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/fire_inside_pulse -j 1 --corner tt --at t_refire=1.5e-4

| Figure | Value |
|---|---|
| residual_mv | 1.2565855000e+01 |
| residual_signed_mv | 1.2565855000e+01 |
| residual_first_mv | 1.2568909985e+01 |
| vdl_gap_mv | 9.0199750000e+00 |
| i_cath_ua | 6.9926880000e+02 |
| charge_ratio | 1.0256698139e+00 |
| t_cath_us | 3.5000100000e+01 |
| t_anod_us | 3.5900100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7351760000e+00 |
| mim_max_v | 1.9490081273e+00 |

- row residual_pulse, met on the schematic: 12.56586 mV (at most 25) at tt t_refire=0.00015 vcs=4.5
- row pulse_typical, met on the schematic: 699.2688 uA (at least 665, at most 735) at tt t_refire=0.00015 vcs=4.5
- row pulse_balance, met on the schematic: 1.02567 (at least 0.95, at most 1.05) at tt t_refire=0.00015 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949008 V (at most 5) at tt t_refire=0.00015 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.735176 mA (at most 5) at tt t_refire=0.00015 vcs=4.5

## reset_in_anodic

    signoff sim signoff/raivel.toml pulse --out /work/main/build/runs/reset_in_anodic -j 1 --corner tt --at t_reset=2e-4

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 2.5900137500e+02 |
| residual_signed_mv | -2.590013750e+02 |
| residual_first_mv | 1.2568909985e+01 |
| vdl_gap_mv | 9.0199750000e+00 |
| i_cath_ua | 6.9926880000e+02 |
| charge_ratio | 4.7090374463e-01 |
| t_cath_us | 3.5000100000e+01 |
| t_anod_us | 1.6480500000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7351760000e+00 |
| mim_max_v | 1.9490081273e+00 |

- row residual_pulse, missed on the schematic: 259.0014 mV (at most 25) at tt t_reset=0.0002 vcs=4.5
- row pulse_typical, met on the schematic: 699.2688 uA (at least 665, at most 735) at tt t_reset=0.0002 vcs=4.5
- row pulse_balance, missed on the schematic: 0.4709037 (at least 0.95, at most 1.05) at tt t_reset=0.0002 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949008 V (at most 5) at tt t_reset=0.0002 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.735176 mA (at most 5) at tt t_reset=0.0002 vcs=4.5

