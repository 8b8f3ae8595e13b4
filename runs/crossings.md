# crossings

Written by scripts/record_runs.tcl from build/crossings.cases on 2026-12-22, at commit f4f6690-dirty. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## pulse-slow_vcs55

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-slow_vcs55 -j 1 --corner slow_vcs55 --at vcs=5.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.8874285000e-01 |
| residual_signed_mv | -1.887428500e-01 |
| residual_first_mv | 4.8036428576e-02 |
| vdl_gap_mv | 3.4310450000e-02 |
| i_cath_ua | 6.3384860000e+02 |
| charge_ratio | 9.9957450434e-01 |
| t_cath_us | 3.5000110000e+01 |
| t_anod_us | 3.5107000000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 3.5080250000e+00 |
| mim_max_v | 2.4510596348e+00 |
| trip_to_off_cycles | 2.8000000000e-02 |
| strobe_to_off_cycles | 9.3000000000e-02 |
| hold_droop_mv | 1.4700000000e-01 |
| hold_change_mv | 1.4700000000e-01 |
| tskip_setting | 3.0000000000e+00 |
| cathodic_strobes | 3.5001875842e+02 |
| anodic_strobes | -1.489314641e-01 |
| mv_per_strobe | 1.2676972000e+00 |
| budget_skip | -3.842195124e+00 |
| budget_stop | 9.9550586686e-02 |
| budget_sum | -1.488841342e-01 |
| budget_cs | 3.2675222819e+00 |
| budget_vcs_other | -2.886237759e-01 |
| budget_hold | 1.1543898225e-01 |
| budget_lag | 2.8091647620e-01 |
| budget_quantisation | 2.1850643829e-01 |

- row residual_pulse, met on the schematic: 0.1887428 mV (at most 25) at slow_vcs55 vcs=5.5
- row pulse_typical, missed on the schematic: 633.8486 uA (at least 665, at most 735) at slow_vcs55 vcs=5.5
- row pulse_balance, met on the schematic: 0.9995745 (at least 0.95, at most 1.05) at slow_vcs55 vcs=5.5
- row mim_stress_pulse, met on the schematic: 2.45106 V (at most 5) at slow_vcs55 vcs=5.5
- row decision_to_off, met on the schematic: 0.028 (at most 1.5) at slow_vcs55 vcs=5.5
- row stop_within_strobe, met on the schematic: 0.093 (at most 0.2) at slow_vcs55 vcs=5.5
- row charge_balance, met on the schematic: 0.9995745 (at least 0.995, at most 1.005) at slow_vcs55 vcs=5.5
- row vcs_edge_current, met on the schematic: 3.508025 mA (at most 5) at slow_vcs55 vcs=5.5

## pulse-fast_162_vcs45

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-fast_162_vcs45 -j 1 --corner fast_162_vcs45 --at vcs=4.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.7522180000e+00 |
| residual_signed_mv | 1.7522180000e+00 |
| residual_first_mv | 1.6662760003e+00 |
| vdl_gap_mv | 1.1918600000e+00 |
| i_cath_ua | 7.9378300000e+02 |
| charge_ratio | 1.0031532628e+00 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.5105300000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7247910000e+00 |
| mim_max_v | 1.9493876233e+00 |
| trip_to_off_cycles | 2.8000000000e-02 |
| strobe_to_off_cycles | 7.7000000000e-02 |
| hold_droop_mv | 5.3000000000e-02 |
| hold_change_mv | 5.3000000000e-02 |
| tskip_setting | 3.0000000000e+00 |
| cathodic_strobes | 3.5001908582e+02 |
| anodic_strobes | 1.1037021453e+00 |
| mv_per_strobe | 1.5875660000e+00 |
| budget_skip | -3.747539315e+00 |
| budget_stop | 8.1760380356e-02 |
| budget_sum | 1.1036605722e+00 |
| budget_cs | 3.7655887753e+00 |
| budget_vcs_other | 2.8818467249e-01 |
| budget_hold | 3.4333095809e-02 |
| budget_lag | 1.1165586001e-01 |
| budget_quantisation | 5.6967710319e-01 |

- row residual_pulse, met on the schematic: 1.752218 mV (at most 25) at fast_162_vcs45 vcs=4.5
- row pulse_typical, missed on the schematic: 793.783 uA (at least 665, at most 735) at fast_162_vcs45 vcs=4.5
- row pulse_balance, met on the schematic: 1.003153 (at least 0.95, at most 1.05) at fast_162_vcs45 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.949388 V (at most 5) at fast_162_vcs45 vcs=4.5
- row decision_to_off, met on the schematic: 0.028 (at most 1.5) at fast_162_vcs45 vcs=4.5
- row stop_within_strobe, met on the schematic: 0.077 (at most 0.2) at fast_162_vcs45 vcs=4.5
- row charge_balance, met on the schematic: 1.003153 (at least 0.995, at most 1.005) at fast_162_vcs45 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.724791 mA (at most 5) at fast_162_vcs45 vcs=4.5

## pulse-fast_162_vcs55

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-fast_162_vcs55 -j 1 --corner fast_162_vcs55 --at vcs=5.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 7.1284974000e-01 |
| residual_signed_mv | 7.1284974000e-01 |
| residual_first_mv | 1.3189410260e-01 |
| vdl_gap_mv | 9.4254060000e-02 |
| i_cath_ua | 7.9786460000e+02 |
| charge_ratio | 1.0012765548e+00 |
| t_cath_us | 3.5000070000e+01 |
| t_anod_us | 3.4905400000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 3.5192280000e+00 |
| mim_max_v | 2.4493455578e+00 |
| trip_to_off_cycles | 2.7000000000e-02 |
| strobe_to_off_cycles | 7.7000000000e-02 |
| hold_droop_mv | 8.9000000000e-02 |
| hold_change_mv | 8.9000000000e-02 |
| tskip_setting | 3.0000000000e+00 |
| cathodic_strobes | 3.5001841165e+02 |
| anodic_strobes | 4.4681766806e-01 |
| mv_per_strobe | 1.5957292000e+00 |
| budget_skip | -3.804629257e+00 |
| budget_stop | 8.2219464305e-02 |
| budget_sum | 4.4671865377e-01 |
| budget_cs | 4.1033988586e+00 |
| budget_vcs_other | -5.593519177e-01 |
| budget_hold | 5.5274353321e-02 |
| budget_lag | 1.2110946559e-01 |
| budget_quantisation | 4.4869768630e-01 |

- row residual_pulse, met on the schematic: 0.7128497 mV (at most 25) at fast_162_vcs55 vcs=5.5
- row pulse_typical, missed on the schematic: 797.8646 uA (at least 665, at most 735) at fast_162_vcs55 vcs=5.5
- row pulse_balance, met on the schematic: 1.001277 (at least 0.95, at most 1.05) at fast_162_vcs55 vcs=5.5
- row mim_stress_pulse, met on the schematic: 2.449346 V (at most 5) at fast_162_vcs55 vcs=5.5
- row decision_to_off, met on the schematic: 0.027 (at most 1.5) at fast_162_vcs55 vcs=5.5
- row stop_within_strobe, met on the schematic: 0.077 (at most 0.2) at fast_162_vcs55 vcs=5.5
- row charge_balance, met on the schematic: 1.001277 (at least 0.995, at most 1.005) at fast_162_vcs55 vcs=5.5
- row vcs_edge_current, met on the schematic: 3.519228 mA (at most 5) at fast_162_vcs55 vcs=5.5

## pulse-ss_rc_low

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-ss_rc_low -j 1 --corner ss_rc_low --at vcs=4.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.7877760000e+00 |
| residual_signed_mv | 1.7877760000e+00 |
| residual_first_mv | 1.7814841412e+00 |
| vdl_gap_mv | 1.2735280000e+00 |
| i_cath_ua | 8.3285900000e+02 |
| charge_ratio | 1.0030660294e+00 |
| t_cath_us | 3.5000110000e+01 |
| t_anod_us | 3.5106900000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7176820000e+00 |
| mim_max_v | 1.9525441414e+00 |
| trip_to_off_cycles | 2.9000000000e-02 |
| strobe_to_off_cycles | 9.2000000000e-02 |
| hold_droop_mv | 4.8000000000e-02 |
| hold_change_mv | 4.8000000000e-02 |
| tskip_setting | 3.0000000000e+00 |
| cathodic_strobes | 3.5001975124e+02 |
| anodic_strobes | 1.0731708488e+00 |
| mv_per_strobe | 1.6657180000e+00 |
| budget_skip | -3.703576476e+00 |
| budget_stop | 9.8816246207e-02 |
| budget_sum | 1.0732224782e+00 |
| budget_cs | 3.9498391504e+00 |
| budget_vcs_other | 2.2274730333e-01 |
| budget_hold | 2.9689191279e-02 |
| budget_lag | 1.0589656657e-01 |
| budget_quantisation | 3.6981049613e-01 |

- row residual_pulse, met on the schematic: 1.787776 mV (at most 25) at ss_rc_low vcs=4.5
- row pulse_typical, missed on the schematic: 832.859 uA (at least 665, at most 735) at ss_rc_low vcs=4.5
- row pulse_balance, met on the schematic: 1.003066 (at least 0.95, at most 1.05) at ss_rc_low vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.952544 V (at most 5) at ss_rc_low vcs=4.5
- row decision_to_off, met on the schematic: 0.029 (at most 1.5) at ss_rc_low vcs=4.5
- row stop_within_strobe, met on the schematic: 0.092 (at most 0.2) at ss_rc_low vcs=4.5
- row charge_balance, met on the schematic: 1.003066 (at least 0.995, at most 1.005) at ss_rc_low vcs=4.5
- row vcs_edge_current, met on the schematic: 2.717682 mA (at most 5) at ss_rc_low vcs=4.5

## pulse-ff_rc_high

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-ff_rc_high -j 1 --corner ff_rc_high --at vcs=5.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 5.5494440000e-01 |
| residual_signed_mv | -5.549444000e-01 |
| residual_first_mv | -1.197593995e+00 |
| vdl_gap_mv | -8.513676000e-01 |
| i_cath_ua | 6.0506070000e+02 |
| charge_ratio | 9.9868969282e-01 |
| t_cath_us | 3.5000050000e+01 |
| t_anod_us | 3.5003300000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 3.5121000000e+00 |
| mim_max_v | 2.4484056250e+00 |
| trip_to_off_cycles | 2.7000000000e-02 |
| strobe_to_off_cycles | 5.9000000000e-02 |
| hold_droop_mv | 1.1800000000e-01 |
| hold_change_mv | 1.1800000000e-01 |
| tskip_setting | 3.0000000000e+00 |
| cathodic_strobes | 3.5001843617e+02 |
| anodic_strobes | -4.586316712e-01 |
| mv_per_strobe | 1.2101214000e+00 |
| budget_skip | -3.858682278e+00 |
| budget_stop | 6.1977252861e-02 |
| budget_sum | -4.586928221e-01 |
| budget_cs | 3.1188011394e+00 |
| budget_vcs_other | -1.245163588e-01 |
| budget_hold | 9.7131333086e-02 |
| budget_lag | -1.189037353e-02 |
| budget_quantisation | 2.5848646260e-01 |

- row residual_pulse, met on the schematic: 0.5549444 mV (at most 25) at ff_rc_high vcs=5.5
- row pulse_typical, missed on the schematic: 605.0607 uA (at least 665, at most 735) at ff_rc_high vcs=5.5
- row pulse_balance, met on the schematic: 0.9986897 (at least 0.95, at most 1.05) at ff_rc_high vcs=5.5
- row mim_stress_pulse, met on the schematic: 2.448406 V (at most 5) at ff_rc_high vcs=5.5
- row decision_to_off, met on the schematic: 0.027 (at most 1.5) at ff_rc_high vcs=5.5
- row stop_within_strobe, met on the schematic: 0.059 (at most 0.2) at ff_rc_high vcs=5.5
- row charge_balance, met on the schematic: 0.9986897 (at least 0.995, at most 1.005) at ff_rc_high vcs=5.5
- row vcs_edge_current, met on the schematic: 3.5121 mA (at most 5) at ff_rc_high vcs=5.5

## ref_loop-slow_vcs55

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| dc_gain_db | 6.1073935410e+01 |
| ugf_mhz | 7.1902430000e-01 |
| pm_deg | 7.8186000000e+01 |

- row ref_phase_margin, met: 75.5072 deg (at least 50) at slow_vcs55
- row ref_phase_margin_trim_ends, met: 72.2355 deg (at least 50) at slow_vcs55 trim=0; 2 values from 72.236 to 78.186

## ref_loop-fast_162_vcs45

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| dc_gain_db | 5.9423606430e+01 |
| ugf_mhz | 9.1021970000e-01 |
| pm_deg | 7.1719700000e+01 |

- row ref_phase_margin, met: 69.4026 deg (at least 50) at fast_162_vcs45
- row ref_phase_margin_trim_ends, met: 66.1887 deg (at least 50) at fast_162_vcs45 trim=0; 2 values from 66.189 to 71.72

## ref_loop-fast_162_vcs55

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| dc_gain_db | 5.9423606430e+01 |
| ugf_mhz | 9.1021970000e-01 |
| pm_deg | 7.1719700000e+01 |

- row ref_phase_margin, met: 69.4026 deg (at least 50) at fast_162_vcs55
- row ref_phase_margin_trim_ends, met: 66.1887 deg (at least 50) at fast_162_vcs55 trim=0; 2 values from 66.189 to 71.72

## ref_loop-ss_rc_low

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| dc_gain_db | 6.1019480404e+01 |
| ugf_mhz | 1.0981090000e+00 |
| pm_deg | 7.1133100000e+01 |

- row ref_phase_margin, met: 68.7034 deg (at least 50) at ss_rc_low
- row ref_phase_margin_trim_ends, met: 65.3898 deg (at least 50) at ss_rc_low trim=0; 2 values from 65.39 to 71.133

## ref_loop-ff_rc_high

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| dc_gain_db | 5.9757318722e+01 |
| ugf_mhz | 6.1196830000e-01 |
| pm_deg | 7.8109800000e+01 |

- row ref_phase_margin, met: 75.575 deg (at least 50) at ff_rc_high
- row ref_phase_margin_trim_ends, met: 72.3203 deg (at least 50) at ff_rc_high trim=0; 2 values from 72.32 to 78.11

## trim-slow_vcs55

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-slow_vcs55 -j 1 --corner slow_vcs55 --samples 3

| Figure | Value |
|---|---|
| trim_code | 2.9000000000e+01 |
| fs_error_pct | 2.5328848712e-02 |
| pretrim_error_pct | -1.150416209e+01 |

- row fs_trimmed, met on the schematic: 0.1931256 % (at most 2) at slow_vcs55 temp=27 vdd=1.62; 3 values from 0.025329 to 0.19313
- row fs_pretrim, measured on the schematic: -11.65009 % (no limit) at slow_vcs55 temp=27 vdd=1.62; 3 values from -11.65 to -11.504
- row fs_trimmed_mismatch, met on the schematic: 0.297868 % (at most 2) at slow_vcs55 temp=27 sample 3; 3 values from 0.0088533 to 0.29787

## trim-fast_162_vcs45

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-fast_162_vcs45 -j 1 --corner fast_162_vcs45 --samples 3

| Figure | Value |
|---|---|
| trim_code | 2.0000000000e+00 |
| fs_error_pct | 3.5163298182e-01 |
| pretrim_error_pct | 1.6010206025e+01 |

- row fs_trimmed, met on the schematic: 0.5129941 % (at most 2) at fast_162_vcs45 temp=27 vdd=1.62; 3 values from 0.35163 to 0.51299
- row fs_pretrim, measured on the schematic: 15.8101 % (no limit) at fast_162_vcs45 temp=27 vdd=1.62; 3 values from 15.81 to 16.01
- row fs_trimmed_mismatch, met on the schematic: 0.4074863 % (at most 2) at fast_162_vcs45 temp=27 sample 3; 3 values from 0.038635 to 0.40749

## trim-fast_162_vcs55

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-fast_162_vcs55 -j 1 --corner fast_162_vcs55 --samples 3

| Figure | Value |
|---|---|
| trim_code | 2.0000000000e+00 |
| fs_error_pct | 3.5163298182e-01 |
| pretrim_error_pct | 1.6010206025e+01 |

- row fs_trimmed, met on the schematic: 0.5129941 % (at most 2) at fast_162_vcs55 temp=27 vdd=1.62; 3 values from 0.35163 to 0.51299
- row fs_pretrim, measured on the schematic: 15.8101 % (no limit) at fast_162_vcs55 temp=27 vdd=1.62; 3 values from 15.81 to 16.01
- row fs_trimmed_mismatch, met on the schematic: 0.4074863 % (at most 2) at fast_162_vcs55 temp=27 sample 3; 3 values from 0.038635 to 0.40749

## trim-ss_rc_low

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-ss_rc_low -j 1 --corner ss_rc_low --samples 3

| Figure | Value |
|---|---|
| trim_code | 1.0000000000e+00 |
| fs_error_pct | 4.4989561767e-04 |
| pretrim_error_pct | 1.7807638744e+01 |

- row fs_trimmed, met on the schematic: 0.2063434 % (at most 2) at ss_rc_low temp=27 vdd=1.62; 3 values from 0.0004499 to 0.20634
- row fs_pretrim, measured on the schematic: 17.53064 % (no limit) at ss_rc_low temp=27 vdd=1.62; 3 values from 17.531 to 17.808
- row fs_trimmed_mismatch, met on the schematic: 0.4695155 % (at most 2) at ss_rc_low temp=27 sample 3; 3 values from 0.19399 to 0.46952

## trim-ff_rc_high

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-ff_rc_high -j 1 --corner ff_rc_high --samples 3

| Figure | Value |
|---|---|
| trim_code | 3.1000000000e+01 |
| fs_error_pct | 1.7810544754e-01 |
| pretrim_error_pct | -1.285505342e+01 |

- row fs_trimmed, met on the schematic: 0.1781054 % (at most 2) at ff_rc_high temp=27 vdd=1.98; 3 values from 0.059034 to 0.17811
- row fs_pretrim, measured on the schematic: -12.96392 % (no limit) at ff_rc_high temp=27 vdd=1.62; 3 values from -12.964 to -12.855
- row fs_trimmed_mismatch, met on the schematic: 0.547427 % (at most 2) at ff_rc_high temp=27 sample 2; 3 values from 0.10842 to 0.54743

## wake-slow_vcs55

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| t_wake_us | 6.6542740000e+00 |

- row wakeup, met on the schematic: 6.796998 us (at most 20) at slow_vcs55
- row wakeup_trim_ends, met on the schematic: 6.916325 us (at most 20) at slow_vcs55 trim=0; 2 values from 6.6543 to 6.9163

## wake-fast_162_vcs45

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| t_wake_us | 1.9216830000e+00 |

- row wakeup, met on the schematic: 1.858062 us (at most 20) at fast_162_vcs45
- row wakeup_trim_ends, met on the schematic: 1.921683 us (at most 20) at fast_162_vcs45 trim=31; 2 values from 1.8774 to 1.9217

## wake-fast_162_vcs55

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| t_wake_us | 1.9216830000e+00 |

- row wakeup, met on the schematic: 1.858062 us (at most 20) at fast_162_vcs55
- row wakeup_trim_ends, met on the schematic: 1.921683 us (at most 20) at fast_162_vcs55 trim=31; 2 values from 1.8774 to 1.9217

## wake-ss_rc_low

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| t_wake_us | 4.8179760000e+00 |

- row wakeup, met on the schematic: 4.821142 us (at most 20) at ss_rc_low
- row wakeup_trim_ends, met on the schematic: 5.182089 us (at most 20) at ss_rc_low trim=0; 2 values from 4.818 to 5.1821

## wake-ff_rc_high

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| t_wake_us | 1.9589850000e+00 |

- row wakeup, met on the schematic: 2.193404 us (at most 20) at ff_rc_high
- row wakeup_trim_ends, met on the schematic: 2.4739 us (at most 20) at ff_rc_high trim=0; 2 values from 1.959 to 2.4739

## startup-slow_vcs55

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| t_start_us | 4.6679700000e+00 |

- row startup, met on the schematic: 4.47334 us (at most 20) at slow_vcs55
- row startup_trim_ends, met on the schematic: 4.66797 us (at most 20) at slow_vcs55 trim=31; 2 values from 4.2219 to 4.668

## startup-fast_162_vcs45

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| t_start_us | 1.5396000000e-01 |

- row startup, met on the schematic: 0.24223 us (at most 20) at fast_162_vcs45
- row startup_trim_ends, met on the schematic: 0.28176 us (at most 20) at fast_162_vcs45 trim=0; 2 values from 0.15396 to 0.28176

## startup-fast_162_vcs55

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| t_start_us | 1.5396000000e-01 |

- row startup, met on the schematic: 0.24223 us (at most 20) at fast_162_vcs55
- row startup_trim_ends, met on the schematic: 0.28176 us (at most 20) at fast_162_vcs55 trim=0; 2 values from 0.15396 to 0.28176

## startup-ss_rc_low

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| t_start_us | 3.1035000000e+00 |

- row startup, met on the schematic: 2.97878 us (at most 20) at ss_rc_low
- row startup_trim_ends, met on the schematic: 3.1035 us (at most 20) at ss_rc_low trim=31; 2 values from 2.8209 to 3.1035

## startup-ff_rc_high

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| t_start_us | 3.0266270000e+00 |

- row startup, met on the schematic: 3.175527 us (at most 20) at ff_rc_high
- row startup_trim_ends, met on the schematic: 3.384977 us (at most 20) at ff_rc_high trim=0; 2 values from 3.0266 to 3.385

## compliance-slow_vcs55

    signoff sim sweeps/crossings.toml compliance --out /work/main/build/runs/compliance-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| trim_code | 2.9000000000e+01 |
| fs_change_pct | 5.3401894755e-02 |
| unit_margin | 1.2763163551e-01 |
| cascode_margin | 3.5976795226e-01 |
| copy_margin | 6.4309477580e-02 |
| icasc_v | 1.3959268116e+00 |
| sat_margin_min_mv | 6.4309477580e+01 |

- row compliance, met on the schematic: 0.05340189 % (at most 1) at slow_vcs55
- row saturation_margin, met on the schematic: 64.30948 mV (at least 50) at slow_vcs55

## compliance-fast_162_vcs45

    signoff sim sweeps/crossings.toml compliance --out /work/main/build/runs/compliance-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| trim_code | 2.0000000000e+00 |
| fs_change_pct | 5.2969669290e-02 |
| unit_margin | 1.4941647257e-01 |
| cascode_margin | 2.8110171499e-01 |
| copy_margin | 1.1756007090e-01 |
| icasc_v | 1.3271959259e+00 |
| sat_margin_min_mv | 1.1756007090e+02 |

- row compliance, met on the schematic: 0.05296967 % (at most 1) at fast_162_vcs45
- row saturation_margin, met on the schematic: 117.5601 mV (at least 50) at fast_162_vcs45

## compliance-fast_162_vcs55

    signoff sim sweeps/crossings.toml compliance --out /work/main/build/runs/compliance-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| trim_code | 2.0000000000e+00 |
| fs_change_pct | 5.2969669290e-02 |
| unit_margin | 1.4941647257e-01 |
| cascode_margin | 2.8110171499e-01 |
| copy_margin | 1.1756007090e-01 |
| icasc_v | 1.3271959259e+00 |
| sat_margin_min_mv | 1.1756007090e+02 |

- row compliance, met on the schematic: 0.05296967 % (at most 1) at fast_162_vcs55
- row saturation_margin, met on the schematic: 117.5601 mV (at least 50) at fast_162_vcs55

## compliance-ss_rc_low

    signoff sim sweeps/crossings.toml compliance --out /work/main/build/runs/compliance-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| trim_code | 1.0000000000e+00 |
| fs_change_pct | 5.3433817404e-02 |
| unit_margin | 1.2756697731e-01 |
| cascode_margin | 3.6001792522e-01 |
| copy_margin | 6.4763777796e-02 |
| icasc_v | 1.3955705859e+00 |
| sat_margin_min_mv | 6.4763777796e+01 |

- row compliance, met on the schematic: 0.05343382 % (at most 1) at ss_rc_low
- row saturation_margin, met on the schematic: 64.76378 mV (at least 50) at ss_rc_low

## compliance-ff_rc_high

    signoff sim sweeps/crossings.toml compliance --out /work/main/build/runs/compliance-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| trim_code | 3.1000000000e+01 |
| fs_change_pct | 5.2245131871e-02 |
| unit_margin | 1.5129454517e-01 |
| cascode_margin | 2.7853718646e-01 |
| copy_margin | 4.7400912449e-01 |
| icasc_v | 1.3306818780e+00 |
| sat_margin_min_mv | 1.5129454517e+02 |

- row compliance, met on the schematic: 0.05224513 % (at most 1) at ff_rc_high
- row saturation_margin, met on the schematic: 151.2945 mV (at least 50) at ff_rc_high

## dnl-slow_vcs55

    signoff sim sweeps/crossings.toml dnl --out /work/main/build/runs/dnl-slow_vcs55 -j 1 --corner slow_vcs55 --samples 3

Miss: no figure was printed

- row dnl, met on the schematic: 0.14334 LSB (at most 0.5) at slow_vcs55 sample 3; 3 values from 0.07088 to 0.14334
- row inl, met on the schematic: 0.10554 LSB (at most 0.5) at slow_vcs55 sample 2; 3 values from 0.07771 to 0.10554

## dnl-fast_162_vcs45

    signoff sim sweeps/crossings.toml dnl --out /work/main/build/runs/dnl-fast_162_vcs45 -j 1 --corner fast_162_vcs45 --samples 3

Miss: no figure was printed

- row dnl, met on the schematic: 0.1025 LSB (at most 0.5) at fast_162_vcs45 sample 3; 3 values from 0.05303 to 0.1025
- row inl, met on the schematic: 0.07165 LSB (at most 0.5) at fast_162_vcs45 sample 2; 3 values from 0.05639 to 0.07165

## dnl-fast_162_vcs55

    signoff sim sweeps/crossings.toml dnl --out /work/main/build/runs/dnl-fast_162_vcs55 -j 1 --corner fast_162_vcs55 --samples 3

Miss: no figure was printed

- row dnl, met on the schematic: 0.1025 LSB (at most 0.5) at fast_162_vcs55 sample 3; 3 values from 0.05303 to 0.1025
- row inl, met on the schematic: 0.07165 LSB (at most 0.5) at fast_162_vcs55 sample 2; 3 values from 0.05639 to 0.07165

## dnl-ss_rc_low

    signoff sim sweeps/crossings.toml dnl --out /work/main/build/runs/dnl-ss_rc_low -j 1 --corner ss_rc_low --samples 3

Miss: no figure was printed

- row dnl, met on the schematic: 0.11696 LSB (at most 0.5) at ss_rc_low sample 2; 3 values from 0.05789 to 0.11696
- row inl, met on the schematic: 0.07541 LSB (at most 0.5) at ss_rc_low sample 3; 3 values from 0.06154 to 0.07541

## dnl-ff_rc_high

    signoff sim sweeps/crossings.toml dnl --out /work/main/build/runs/dnl-ff_rc_high -j 1 --corner ff_rc_high --samples 3

Miss: no figure was printed

- row dnl, met on the schematic: 0.12744 LSB (at most 0.5) at ff_rc_high sample 3; 3 values from 0.1023 to 0.12744
- row inl, met on the schematic: 0.10572 LSB (at most 0.5) at ff_rc_high sample 1; 3 values from 0.0824 to 0.10572

## hbridge-slow_vcs55

    signoff sim sweeps/crossings.toml hbridge --out /work/main/build/runs/hbridge-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| ron_max_ohm | 7.3200500000e+01 |
| t_ls_ns | 3.6763100000e+00 |
| i_vcs_peak_ma | 2.2344340000e+00 |
| v_gs_max | 5.4994400000e+00 |
| sink_min_v | 3.3440310000e+00 |
| i_stim_ua | 7.5350110000e+02 |
| i_pd_na | 1.0766590000e+00 |
| i_phase_ua | 7.0852840000e-03 |
| i_vcs_static_na | 7.7652070000e-01 |
| i_both_peak_ma | 8.4499950000e-01 |
| i_both_na | 2.9611490000e-01 |
| well_excursion_mv | 1.8722854441e+02 |

- row bridge_on_resistance, met on the schematic: 73.2005 ohm (at most 100) at slow_vcs55
- row bridge_sink_headroom, met on the schematic: 3.344031 V (at least 0.8) at slow_vcs55
- row bridge_gate_stress, met on the schematic: 5.49944 V (at most 5.5) at slow_vcs55
- row level_shifter_delay, met on the schematic: 3.67631 ns (at most 50) at slow_vcs55
- row bridge_edge_current, met on the schematic: 2.234434 mA (at most 5) at slow_vcs55
- row bridge_pd_current, met on the schematic: 1.076659 nA (at most 150) at slow_vcs55
- row bridge_vcs_static, met on the schematic: 0.7765207 nA (at most 50) at slow_vcs55
- row short_interlock, met on the schematic: 0.2961149 nA (at most 50) at slow_vcs55
- row short_interlock_edge, met on the schematic: 0.8449995 mA (at most 5) at slow_vcs55
- row shifter_well_excursion, met on the schematic: 187.2285 mV (at most 300) at slow_vcs55

## hbridge-fast_162_vcs45

    signoff sim sweeps/crossings.toml hbridge --out /work/main/build/runs/hbridge-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| ron_max_ohm | 5.4577700000e+01 |
| t_ls_ns | 3.8164100000e+00 |
| i_vcs_peak_ma | 1.5494910000e+00 |
| v_gs_max | 4.4994500000e+00 |
| sink_min_v | 2.3897630000e+00 |
| i_stim_ua | 7.3558100000e+02 |
| i_pd_na | 2.9950050000e+01 |
| i_phase_ua | 3.2634690000e-02 |
| i_vcs_static_na | 6.1501590000e+00 |
| i_both_peak_ma | 6.0471890000e-01 |
| i_both_na | 5.6991000000e+00 |
| well_excursion_mv | 2.1437644538e+02 |

- row bridge_on_resistance, met on the schematic: 54.5777 ohm (at most 100) at fast_162_vcs45
- row bridge_sink_headroom, met on the schematic: 2.389763 V (at least 0.8) at fast_162_vcs45
- row bridge_gate_stress, met on the schematic: 4.49945 V (at most 5.5) at fast_162_vcs45
- row level_shifter_delay, met on the schematic: 3.81641 ns (at most 50) at fast_162_vcs45
- row bridge_edge_current, met on the schematic: 1.549491 mA (at most 5) at fast_162_vcs45
- row bridge_pd_current, met on the schematic: 29.95005 nA (at most 150) at fast_162_vcs45
- row bridge_vcs_static, met on the schematic: 6.150159 nA (at most 50) at fast_162_vcs45
- row short_interlock, met on the schematic: 5.6991 nA (at most 50) at fast_162_vcs45
- row short_interlock_edge, met on the schematic: 0.6047189 mA (at most 5) at fast_162_vcs45
- row shifter_well_excursion, met on the schematic: 214.3764 mV (at most 300) at fast_162_vcs45

## hbridge-fast_162_vcs55

    signoff sim sweeps/crossings.toml hbridge --out /work/main/build/runs/hbridge-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| ron_max_ohm | 4.8071400000e+01 |
| t_ls_ns | 3.4191400000e+00 |
| i_vcs_peak_ma | 2.1074730000e+00 |
| v_gs_max | 5.4994800000e+00 |
| sink_min_v | 3.3568410000e+00 |
| i_stim_ua | 7.4740980000e+02 |
| i_pd_na | 3.1871360000e+01 |
| i_phase_ua | 3.6047380000e-02 |
| i_vcs_static_na | 1.7608790000e+01 |
| i_both_peak_ma | 8.5829870000e-01 |
| i_both_na | 1.7320370000e+01 |
| well_excursion_mv | 1.4460574985e+02 |

- row bridge_on_resistance, met on the schematic: 48.0714 ohm (at most 100) at fast_162_vcs55
- row bridge_sink_headroom, met on the schematic: 3.356841 V (at least 0.8) at fast_162_vcs55
- row bridge_gate_stress, met on the schematic: 5.49948 V (at most 5.5) at fast_162_vcs55
- row level_shifter_delay, met on the schematic: 3.41914 ns (at most 50) at fast_162_vcs55
- row bridge_edge_current, met on the schematic: 2.107473 mA (at most 5) at fast_162_vcs55
- row bridge_pd_current, met on the schematic: 31.87136 nA (at most 150) at fast_162_vcs55
- row bridge_vcs_static, met on the schematic: 17.60879 nA (at most 50) at fast_162_vcs55
- row short_interlock, met on the schematic: 17.32037 nA (at most 50) at fast_162_vcs55
- row short_interlock_edge, met on the schematic: 0.8582987 mA (at most 5) at fast_162_vcs55
- row shifter_well_excursion, met on the schematic: 144.6057 mV (at most 300) at fast_162_vcs55

## hbridge-ss_rc_low

    signoff sim sweeps/crossings.toml hbridge --out /work/main/build/runs/hbridge-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| ron_max_ohm | 5.2699500000e+01 |
| t_ls_ns | 4.0800900000e+00 |
| i_vcs_peak_ma | 1.5890620000e+00 |
| v_gs_max | 4.4995100000e+00 |
| sink_min_v | 2.3728170000e+00 |
| i_stim_ua | 7.4320460000e+02 |
| i_pd_na | 1.2168640000e-01 |
| i_phase_ua | 7.0309670000e-03 |
| i_vcs_static_na | 6.3909150000e-01 |
| i_both_peak_ma | 5.6514210000e-01 |
| i_both_na | 1.3150710000e-01 |
| well_excursion_mv | 2.3939239114e+02 |

- row bridge_on_resistance, met on the schematic: 52.6995 ohm (at most 100) at ss_rc_low
- row bridge_sink_headroom, met on the schematic: 2.372817 V (at least 0.8) at ss_rc_low
- row bridge_gate_stress, met on the schematic: 4.49951 V (at most 5.5) at ss_rc_low
- row level_shifter_delay, met on the schematic: 4.08009 ns (at most 50) at ss_rc_low
- row bridge_edge_current, met on the schematic: 1.589062 mA (at most 5) at ss_rc_low
- row bridge_pd_current, met on the schematic: 0.1216864 nA (at most 150) at ss_rc_low
- row bridge_vcs_static, met on the schematic: 0.6390915 nA (at most 50) at ss_rc_low
- row short_interlock, met on the schematic: 0.1315071 nA (at most 50) at ss_rc_low
- row short_interlock_edge, met on the schematic: 0.5651421 mA (at most 5) at ss_rc_low
- row shifter_well_excursion, met on the schematic: 239.3924 mV (at most 300) at ss_rc_low

## hbridge-ff_rc_high

    signoff sim sweeps/crossings.toml hbridge --out /work/main/build/runs/hbridge-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| ron_max_ohm | 4.8051700000e+01 |
| t_ls_ns | 3.1932200000e+00 |
| i_vcs_peak_ma | 2.1927130000e+00 |
| v_gs_max | 5.4994800000e+00 |
| sink_min_v | 3.3626550000e+00 |
| i_stim_ua | 7.4566640000e+02 |
| i_pd_na | 6.1854580000e+01 |
| i_phase_ua | 5.6655270000e-02 |
| i_vcs_static_na | 2.6936320000e+01 |
| i_both_peak_ma | 8.8533700000e-01 |
| i_both_na | 2.6811340000e+01 |
| well_excursion_mv | 1.6511443399e+02 |

- row bridge_on_resistance, met on the schematic: 48.0517 ohm (at most 100) at ff_rc_high
- row bridge_sink_headroom, met on the schematic: 3.362655 V (at least 0.8) at ff_rc_high
- row bridge_gate_stress, met on the schematic: 5.49948 V (at most 5.5) at ff_rc_high
- row level_shifter_delay, met on the schematic: 3.19322 ns (at most 50) at ff_rc_high
- row bridge_edge_current, met on the schematic: 2.192713 mA (at most 5) at ff_rc_high
- row bridge_pd_current, met on the schematic: 61.85458 nA (at most 150) at ff_rc_high
- row bridge_vcs_static, met on the schematic: 26.93632 nA (at most 50) at ff_rc_high
- row short_interlock, met on the schematic: 26.81134 nA (at most 50) at ff_rc_high
- row short_interlock_edge, met on the schematic: 0.885337 mA (at most 5) at ff_rc_high
- row shifter_well_excursion, met on the schematic: 165.1144 mV (at most 300) at ff_rc_high

## hbridge_rail-slow_vcs55

    signoff sim sweeps/crossings.toml hbridge_rail --out /work/main/build/runs/hbridge_rail-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| i_on_ua | 7.6319830000e+02 |
| i_lost_na | 3.1103960000e-02 |
| q_rail_nc | 1.9806800000e-04 |
| q_fall_nc | 5.2700360000e-01 |
| q_cleared_nc | 8.2686640000e-01 |

- row bridge_core_rail_loss, met on the schematic: 0.03110396 nA (at most 100) at slow_vcs55 vcs=5.5
- row bridge_rail_ramp_charge, met on the schematic: 0.000198068 nC (at most 0.0125) at slow_vcs55 vcs=5.5

## hbridge_rail-fast_162_vcs45

    signoff sim sweeps/crossings.toml hbridge_rail --out /work/main/build/runs/hbridge_rail-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| i_on_ua | 7.5806830000e+02 |
| i_lost_na | 1.5784620000e+00 |
| q_rail_nc | 1.0657300000e-04 |
| q_fall_nc | 7.1468650000e-01 |
| q_cleared_nc | 9.4326130000e-01 |

- row bridge_core_rail_loss, met on the schematic: 1.578462 nA (at most 100) at fast_162_vcs45 vcs=5.5
- row bridge_rail_ramp_charge, met on the schematic: 0.000106573 nC (at most 0.0125) at fast_162_vcs45 vcs=5.5

## hbridge_rail-fast_162_vcs55

    signoff sim sweeps/crossings.toml hbridge_rail --out /work/main/build/runs/hbridge_rail-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| i_on_ua | 7.5806830000e+02 |
| i_lost_na | 1.5784620000e+00 |
| q_rail_nc | 1.0657300000e-04 |
| q_fall_nc | 7.1468650000e-01 |
| q_cleared_nc | 9.4326130000e-01 |

- row bridge_core_rail_loss, met on the schematic: 1.578462 nA (at most 100) at fast_162_vcs55 vcs=5.5
- row bridge_rail_ramp_charge, met on the schematic: 0.000106573 nC (at most 0.0125) at fast_162_vcs55 vcs=5.5

## hbridge_rail-ss_rc_low

    signoff sim sweeps/crossings.toml hbridge_rail --out /work/main/build/runs/hbridge_rail-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| i_on_ua | 7.6319830000e+02 |
| i_lost_na | 3.1103960000e-02 |
| q_rail_nc | 1.9806800000e-04 |
| q_fall_nc | 5.2700360000e-01 |
| q_cleared_nc | 8.2686640000e-01 |

- row bridge_core_rail_loss, met on the schematic: 0.03110396 nA (at most 100) at ss_rc_low vcs=5.5
- row bridge_rail_ramp_charge, met on the schematic: 0.000198068 nC (at most 0.0125) at ss_rc_low vcs=5.5

## hbridge_rail-ff_rc_high

    signoff sim sweeps/crossings.toml hbridge_rail --out /work/main/build/runs/hbridge_rail-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| i_on_ua | 7.5439470000e+02 |
| i_lost_na | 8.7344980000e-01 |
| q_rail_nc | 1.0653700000e-04 |
| q_fall_nc | 7.9067890000e-01 |
| q_cleared_nc | 1.0585820000e+00 |

- row bridge_core_rail_loss, met on the schematic: 0.8734498 nA (at most 100) at ff_rc_high vcs=5.5
- row bridge_rail_ramp_charge, met on the schematic: 0.000106537 nC (at most 0.0125) at ff_rc_high vcs=5.5

## monitor-slow_vcs55

    signoff sim sweeps/crossings.toml monitor --out /work/main/build/runs/monitor-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| tau_ns | 3.5576774836e+01 |
| gain | 1.9690167347e+00 |
| pedestal_mv | -2.400000000e-02 |
| hold_droop_45us_mv | 1.2000000000e-02 |
| hold_droop_450us_mv | 1.1600000000e-01 |
| kick_hold_mv | 2.9098000000e+01 |
| kick_difference_mv | 4.8516866700e+00 |
| kick_hold_step_mv | 1.9000000000e-02 |
| kick_carried_mv | 2.7689227000e-01 |
| i_active_ua | 3.2622860000e+01 |
| i_pd_na | 7.1335010000e-02 |
| large_droop_mv | 3.5042900000e+02 |
| sat_margin_min_mv | 1.8090390000e+02 |
| gain_start | 1.9692826393e+00 |
| gain_end | 1.9629333333e+00 |
| gain_error_pct | 3.2241720302e-01 |

- row monitor_mim_stress, met on the schematic: 2.47993 V (at most 5) at slow_vcs55
- row monitor_hold_droop, met on the schematic: 0.116 mV (at most 1) at slow_vcs55
- row monitor_tail_headroom, met on the schematic: 0.5877347 V (at least 0.3) at slow_vcs55
- row monitor_saturation_margin, met on the schematic: 180.9039 mV (at least 50) at slow_vcs55
- row monitor_gain_error, met on the schematic: 0.3224172 % (at most 5) at slow_vcs55
- row monitor_pd_current, met on the schematic: 0.07133501 nA (at most 70) at slow_vcs55

## monitor-fast_162_vcs45

    signoff sim sweeps/crossings.toml monitor --out /work/main/build/runs/monitor-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| tau_ns | 3.5728347958e+01 |
| gain | 1.9826583673e+00 |
| pedestal_mv | 7.0000000001e-03 |
| hold_droop_45us_mv | 1.5000000000e-02 |
| hold_droop_450us_mv | 1.5000000000e-01 |
| kick_hold_mv | 3.1137000000e+01 |
| kick_difference_mv | 4.7190048850e+00 |
| kick_hold_step_mv | 1.9000000000e-02 |
| kick_carried_mv | 2.2013028500e-01 |
| i_active_ua | 3.2999130000e+01 |
| i_pd_na | 3.8020050000e+00 |
| large_droop_mv | 3.5043100000e+02 |
| sat_margin_min_mv | 1.7099490000e+02 |
| gain_start | 1.9825593356e+00 |
| gain_end | 1.9735608976e+00 |
| gain_error_pct | 4.5387988517e-01 |

- row monitor_mim_stress, met on the schematic: 2.55366 V (at most 5) at fast_162_vcs45
- row monitor_hold_droop, met on the schematic: 0.15 mV (at most 1) at fast_162_vcs45
- row monitor_tail_headroom, met on the schematic: 0.905402 V (at least 0.3) at fast_162_vcs45
- row monitor_saturation_margin, met on the schematic: 170.9949 mV (at least 50) at fast_162_vcs45
- row monitor_gain_error, met on the schematic: 0.4538799 % (at most 5) at fast_162_vcs45
- row monitor_pd_current, met on the schematic: 3.802005 nA (at most 70) at fast_162_vcs45

## monitor-fast_162_vcs55

    signoff sim sweeps/crossings.toml monitor --out /work/main/build/runs/monitor-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| tau_ns | 3.5728347958e+01 |
| gain | 1.9826583673e+00 |
| pedestal_mv | 7.0000000001e-03 |
| hold_droop_45us_mv | 1.5000000000e-02 |
| hold_droop_450us_mv | 1.5000000000e-01 |
| kick_hold_mv | 3.1137000000e+01 |
| kick_difference_mv | 4.7190048850e+00 |
| kick_hold_step_mv | 1.9000000000e-02 |
| kick_carried_mv | 2.1695668500e-01 |
| i_active_ua | 3.2999130000e+01 |
| i_pd_na | 3.8020050000e+00 |
| large_droop_mv | 3.5043100000e+02 |
| sat_margin_min_mv | 1.7099490000e+02 |
| gain_start | 1.9825593356e+00 |
| gain_end | 1.9734857143e+00 |
| gain_error_pct | 4.5767211831e-01 |

- row monitor_mim_stress, met on the schematic: 2.55366 V (at most 5) at fast_162_vcs55
- row monitor_hold_droop, met on the schematic: 0.15 mV (at most 1) at fast_162_vcs55
- row monitor_tail_headroom, met on the schematic: 0.905402 V (at least 0.3) at fast_162_vcs55
- row monitor_saturation_margin, met on the schematic: 170.9949 mV (at least 50) at fast_162_vcs55
- row monitor_gain_error, met on the schematic: 0.4576721 % (at most 5) at fast_162_vcs55
- row monitor_pd_current, met on the schematic: 3.802005 nA (at most 70) at fast_162_vcs55

## monitor-ss_rc_low

    signoff sim sweeps/crossings.toml monitor --out /work/main/build/runs/monitor-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| tau_ns | 2.8676145333e+01 |
| gain | 1.9856061224e+00 |
| pedestal_mv | -2.700000000e-02 |
| hold_droop_45us_mv | 1.4000000000e-02 |
| hold_droop_450us_mv | 1.4800000000e-01 |
| kick_hold_mv | 3.5365000000e+01 |
| kick_difference_mv | 5.9980038100e+00 |
| kick_hold_step_mv | 2.5000000000e-02 |
| kick_carried_mv | 2.2935821000e-01 |
| i_active_ua | 3.2615410000e+01 |
| i_pd_na | 7.1266670000e-02 |
| large_droop_mv | 3.5043100000e+02 |
| sat_margin_min_mv | 1.8090550000e+02 |
| gain_start | 1.9859270829e+00 |
| gain_end | 1.9791992076e+00 |
| gain_error_pct | 3.3877756165e-01 |

- row monitor_mim_stress, met on the schematic: 2.48441 V (at most 5) at ss_rc_low
- row monitor_hold_droop, met on the schematic: 0.148 mV (at most 1) at ss_rc_low
- row monitor_tail_headroom, met on the schematic: 0.587735 V (at least 0.3) at ss_rc_low
- row monitor_saturation_margin, met on the schematic: 180.9055 mV (at least 50) at ss_rc_low
- row monitor_gain_error, met on the schematic: 0.3387776 % (at most 5) at ss_rc_low
- row monitor_pd_current, met on the schematic: 0.07126667 nA (at most 70) at ss_rc_low

## monitor-ff_rc_high

    signoff sim sweeps/crossings.toml monitor --out /work/main/build/runs/monitor-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| tau_ns | 4.6606312081e+01 |
| gain | 1.9690902041e+00 |
| pedestal_mv | -2.700000000e-02 |
| hold_droop_45us_mv | 3.9999999999e-03 |
| hold_droop_450us_mv | 4.7000000000e-02 |
| kick_hold_mv | 2.0952000000e+01 |
| kick_difference_mv | 3.5428324200e+00 |
| kick_hold_step_mv | 1.1000000000e-02 |
| kick_carried_mv | 1.2624302000e-01 |
| i_active_ua | 3.3152180000e+01 |
| i_pd_na | 5.2440420000e+00 |
| large_droop_mv | 3.5042900000e+02 |
| sat_margin_min_mv | 1.8464140000e+02 |
| gain_start | 1.9682768867e+00 |
| gain_end | 1.9687619048e+00 |
| gain_error_pct | 2.4641757804e-02 |

- row monitor_mim_stress, met on the schematic: 2.549005 V (at most 5) at ff_rc_high
- row monitor_hold_droop, met on the schematic: 0.047 mV (at most 1) at ff_rc_high
- row monitor_tail_headroom, met on the schematic: 1.261265 V (at least 0.3) at ff_rc_high
- row monitor_saturation_margin, met on the schematic: 184.6414 mV (at least 50) at ff_rc_high
- row monitor_gain_error, met on the schematic: 0.02464176 % (at most 5) at ff_rc_high
- row monitor_pd_current, met on the schematic: 5.244042 nA (at most 70) at ff_rc_high

## monitor_loop-slow_vcs55

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| pmopen | 6.1715200000e+01 |
| ugfopen | 4.2519390000e+00 |
| pmhold | 7.2583600000e+01 |
| ugfhold | 3.5260290000e+00 |
| pm_deg | 6.1715200000e+01 |
| ugf_mhz | 4.2519390000e+00 |
| tau_ns | 3.5876833686e+01 |

- row monitor_phase_margin, met on the schematic: 61.7152 deg (at least 50) at slow_vcs55
- row monitor_time_constant, met on the schematic: 35.87683 ns (at most 50) at slow_vcs55

## monitor_loop-fast_162_vcs45

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| pmopen | 6.3222300000e+01 |
| ugfopen | 4.7357750000e+00 |
| pmhold | 7.2467000000e+01 |
| ugfhold | 3.4001820000e+00 |
| pm_deg | 6.3222300000e+01 |
| ugf_mhz | 4.7357750000e+00 |
| tau_ns | 3.6110188108e+01 |

- row monitor_phase_margin, met on the schematic: 63.2223 deg (at least 50) at fast_162_vcs45
- row monitor_time_constant, met on the schematic: 36.11019 ns (at most 50) at fast_162_vcs45

## monitor_loop-fast_162_vcs55

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| pmopen | 6.3222300000e+01 |
| ugfopen | 4.7357750000e+00 |
| pmhold | 7.2467000000e+01 |
| ugfhold | 3.4001820000e+00 |
| pm_deg | 6.3222300000e+01 |
| ugf_mhz | 4.7357750000e+00 |
| tau_ns | 3.6110188108e+01 |

- row monitor_phase_margin, met on the schematic: 63.2223 deg (at least 50) at fast_162_vcs55
- row monitor_time_constant, met on the schematic: 36.11019 ns (at most 50) at fast_162_vcs55

## monitor_loop-ss_rc_low

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| pmopen | 6.1313100000e+01 |
| ugfopen | 5.3955360000e+00 |
| pmhold | 7.2290700000e+01 |
| ugfhold | 4.4684240000e+00 |
| pm_deg | 6.1313100000e+01 |
| ugf_mhz | 5.3955360000e+00 |
| tau_ns | 2.7906822131e+01 |

- row monitor_phase_margin, met on the schematic: 61.3131 deg (at least 50) at ss_rc_low
- row monitor_time_constant, met on the schematic: 27.90682 ns (at most 50) at ss_rc_low

## monitor_loop-ff_rc_high

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| pmopen | 6.4642100000e+01 |
| ugfopen | 3.9185360000e+00 |
| pmhold | 7.2800500000e+01 |
| ugfhold | 2.7548270000e+00 |
| pm_deg | 6.4642100000e+01 |
| ugf_mhz | 3.9185360000e+00 |
| tau_ns | 4.6116600004e+01 |

- row monitor_phase_margin, met on the schematic: 64.6421 deg (at least 50) at ff_rc_high
- row monitor_time_constant, met on the schematic: 46.1166 ns (at most 50) at ff_rc_high

## offset-slow_vcs55

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-slow_vcs55 -j 1 --corner slow_vcs55 --at vcs=5.5

| Figure | Value |
|---|---|
| systematic_mv | -1.060000000e-01 |
| offset_mv | 0.0000000000e+00 |
| residual_mv | 0.0000000000e+00 |

- row residual_offset, met on the schematic: 4.48 mV (at most 25) at slow_vcs55 vcs=5.5 sample 6; 30 values from 0 to 4.48
- row monitor_offset_3sigma, met on the schematic: 6.522269 mV (at least -12, at most 12) at slow_vcs55 vcs=5.5, 3sigma of 30 samples; 2 values from -5.8132 to 6.5223
- row comparator_kickback, measured on the schematic: -0.106 mV (no limit) at slow_vcs55 vcs=5.5

## offset-fast_162_vcs45

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-fast_162_vcs45 -j 1 --corner fast_162_vcs45 --at vcs=4.5

| Figure | Value |
|---|---|
| systematic_mv | 4.5200000000e-01 |
| offset_mv | -5.600000000e-01 |
| residual_mv | 5.6000000000e-01 |

- row residual_offset, met on the schematic: 5.04 mV (at most 25) at fast_162_vcs45 vcs=4.5 sample 6; 30 values from 0 to 5.04
- row monitor_offset_3sigma, met on the schematic: -6.560238 mV (at least -12, at most 12) at fast_162_vcs45 vcs=4.5, 3sigma of 30 samples; 2 values from -6.5602 to 6.4486
- row comparator_kickback, measured on the schematic: 0.452 mV (no limit) at fast_162_vcs45 vcs=4.5

## offset-fast_162_vcs55

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-fast_162_vcs55 -j 1 --corner fast_162_vcs55 --at vcs=5.5

| Figure | Value |
|---|---|
| systematic_mv | 4.5400000000e-01 |
| offset_mv | -5.620000000e-01 |
| residual_mv | 5.6200000000e-01 |

- row residual_offset, met on the schematic: 5.04 mV (at most 25) at fast_162_vcs55 vcs=5.5 sample 6; 30 values from 0.002 to 5.04
- row monitor_offset_3sigma, met on the schematic: -6.660257 mV (at least -12, at most 12) at fast_162_vcs55 vcs=5.5, 3sigma of 30 samples; 2 values from -6.6603 to 6.5099
- row comparator_kickback, measured on the schematic: 0.454 mV (no limit) at fast_162_vcs55 vcs=5.5

## offset-ss_rc_low

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-ss_rc_low -j 1 --corner ss_rc_low --at vcs=4.5

| Figure | Value |
|---|---|
| systematic_mv | -1.040000000e-01 |
| offset_mv | 0.0000000000e+00 |
| residual_mv | 0.0000000000e+00 |

- row residual_offset, met on the schematic: 4.48 mV (at most 25) at ss_rc_low vcs=4.5 sample 6; 30 values from 0 to 4.48
- row monitor_offset_3sigma, met on the schematic: 6.328094 mV (at least -12, at most 12) at ss_rc_low vcs=4.5, 3sigma of 30 samples; 2 values from -5.6961 to 6.3281
- row comparator_kickback, measured on the schematic: -0.104 mV (no limit) at ss_rc_low vcs=4.5

## offset-ff_rc_high

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-ff_rc_high -j 1 --corner ff_rc_high --at vcs=5.5

| Figure | Value |
|---|---|
| systematic_mv | 4.5200000000e-01 |
| offset_mv | -1.120000000e+00 |
| residual_mv | 1.1200000000e+00 |

- row residual_offset, met on the schematic: 4.48 mV (at most 25) at ff_rc_high vcs=5.5 sample 26; 30 values from 0 to 4.48
- row monitor_offset_3sigma, met on the schematic: -6.289357 mV (at least -12, at most 12) at ff_rc_high vcs=5.5, 3sigma of 30 samples; 2 values from -6.2894 to 5.9162
- row comparator_kickback, measured on the schematic: 0.452 mV (no limit) at ff_rc_high vcs=5.5

## pd-slow_vcs55

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| i_pd_na | 1.3655273000e+00 |
| i_vdd_na | 3.0763830000e-01 |
| i_vcs_na | 1.0578890000e+00 |
| mim_pd_v | 1.9400000000e+00 |
| mim_rail_off_v | 2.4834890000e+00 |
| mim_max_v | 2.4834890000e+00 |

- row pd_current, met on the schematic: 1.365527 nA (at most 500) at slow_vcs55
- row mim_stress_pd, met on the schematic: 2.483489 V (at most 5) at slow_vcs55

## pd-fast_162_vcs45

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| i_pd_na | 9.7276742000e+01 |
| i_vdd_na | 9.6359480000e+01 |
| i_vcs_na | 9.1726200000e-01 |
| mim_pd_v | 1.6200000000e+00 |
| mim_rail_off_v | 2.0564110000e+00 |
| mim_max_v | 2.0564110000e+00 |

- row pd_current, met on the schematic: 97.27674 nA (at most 500) at fast_162_vcs45
- row mim_stress_pd, met on the schematic: 2.056411 V (at most 5) at fast_162_vcs45

## pd-fast_162_vcs55

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| i_pd_na | 9.9198032000e+01 |
| i_vdd_na | 9.6359480000e+01 |
| i_vcs_na | 2.8385520000e+00 |
| mim_pd_v | 1.9400000000e+00 |
| mim_rail_off_v | 2.5564110000e+00 |
| mim_max_v | 2.5564110000e+00 |

- row pd_current, met on the schematic: 99.19803 nA (at most 500) at fast_162_vcs55
- row mim_stress_pd, met on the schematic: 2.556411 V (at most 5) at fast_162_vcs55

## pd-ss_rc_low

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| i_pd_na | 4.1060380000e-01 |
| i_vdd_na | 3.0763870000e-01 |
| i_vcs_na | 1.0296510000e-01 |
| mim_pd_v | 1.6200000000e+00 |
| mim_rail_off_v | 1.9880570000e+00 |
| mim_max_v | 1.9880570000e+00 |

- row pd_current, met on the schematic: 0.4106038 nA (at most 500) at ss_rc_low
- row mim_stress_pd, met on the schematic: 1.988057 V (at most 5) at ss_rc_low

## pd-ff_rc_high

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| i_pd_na | 2.0131528500e+02 |
| i_vdd_na | 1.9847670000e+02 |
| i_vcs_na | 2.8385850000e+00 |
| mim_pd_v | 1.9800000000e+00 |
| mim_rail_off_v | 2.5512030000e+00 |
| mim_max_v | 2.5512030000e+00 |

- row pd_current, met on the schematic: 201.3153 nA (at most 500) at ff_rc_high
- row mim_stress_pd, met on the schematic: 2.551203 V (at most 5) at ff_rc_high

## active-slow_vcs55

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| i_active_ua | 9.7532030000e+01 |
| i_vdd_ua | 9.7531530000e+01 |
| i_vcs_extra_ua | 4.9999999995e-04 |
| i_stim_ua | 6.3700830000e+02 |

- row active_current, met on the schematic: 97.53203 uA (at most 160) at slow_vcs55

## active-fast_162_vcs45

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| i_active_ua | 1.2680840000e+02 |
| i_vdd_ua | 1.2680320000e+02 |
| i_vcs_extra_ua | 5.2000000000e-03 |
| i_stim_ua | 7.9343480000e+02 |

- row active_current, met on the schematic: 126.8084 uA (at most 160) at fast_162_vcs45

## active-fast_162_vcs55

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| i_active_ua | 1.2681380000e+02 |
| i_vdd_ua | 1.2680310000e+02 |
| i_vcs_extra_ua | 1.0700000000e-02 |
| i_stim_ua | 8.0281420000e+02 |

- row active_current, met on the schematic: 126.8138 uA (at most 160) at fast_162_vcs55

## active-ss_rc_low

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| i_active_ua | 1.2791780000e+02 |
| i_vdd_ua | 1.2791680000e+02 |
| i_vcs_extra_ua | 9.9999999991e-04 |
| i_stim_ua | 8.3256080000e+02 |

- row active_current, met on the schematic: 127.9178 uA (at most 160) at ss_rc_low

## active-ff_rc_high

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| i_active_ua | 9.7605730000e+01 |
| i_vdd_ua | 9.7587830000e+01 |
| i_vcs_extra_ua | 1.7900000000e-02 |
| i_stim_ua | 6.0945210000e+02 |

- row active_current, met on the schematic: 97.60573 uA (at most 160) at ff_rc_high

## comparator-slow_vcs55

    signoff sim sweeps/crossings.toml comparator --out /work/main/build/runs/comparator-slow_vcs55 -j 1 --corner slow_vcs55

Miss: no figure was printed

- row comparator_glitches, met on the schematic: 0 (at most 0) at slow_vcs55
- row comparator_wrong, met on the schematic: 0 (at most 0) at slow_vcs55
- row comparator_decision_time, measured on the schematic: 14.2133 ns (no limit) at slow_vcs55

## comparator-fast_162_vcs45

    signoff sim sweeps/crossings.toml comparator --out /work/main/build/runs/comparator-fast_162_vcs45 -j 1 --corner fast_162_vcs45

Miss: no figure was printed

- row comparator_glitches, met on the schematic: 0 (at most 0) at fast_162_vcs45
- row comparator_wrong, met on the schematic: 0 (at most 0) at fast_162_vcs45
- row comparator_decision_time, measured on the schematic: 8.1407 ns (no limit) at fast_162_vcs45

## comparator-fast_162_vcs55

    signoff sim sweeps/crossings.toml comparator --out /work/main/build/runs/comparator-fast_162_vcs55 -j 1 --corner fast_162_vcs55

Miss: no figure was printed

- row comparator_glitches, met on the schematic: 0 (at most 0) at fast_162_vcs55
- row comparator_wrong, met on the schematic: 0 (at most 0) at fast_162_vcs55
- row comparator_decision_time, measured on the schematic: 8.1407 ns (no limit) at fast_162_vcs55

## comparator-ss_rc_low

    signoff sim sweeps/crossings.toml comparator --out /work/main/build/runs/comparator-ss_rc_low -j 1 --corner ss_rc_low

Miss: no figure was printed

- row comparator_glitches, met on the schematic: 0 (at most 0) at ss_rc_low
- row comparator_wrong, met on the schematic: 0 (at most 0) at ss_rc_low
- row comparator_decision_time, measured on the schematic: 14.3295 ns (no limit) at ss_rc_low

## comparator-ff_rc_high

    signoff sim sweeps/crossings.toml comparator --out /work/main/build/runs/comparator-ff_rc_high -j 1 --corner ff_rc_high

Miss: no figure was printed

- row comparator_glitches, met on the schematic: 0 (at most 0) at ff_rc_high
- row comparator_wrong, met on the schematic: 0 (at most 0) at ff_rc_high
- row comparator_decision_time, measured on the schematic: 7.2243 ns (no limit) at ff_rc_high

