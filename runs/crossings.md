# crossings

Written by scripts/record_runs.tcl from build/crossings.cases on 2026-12-21, at commit 19baa59. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## pulse-slow_vcs55

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-slow_vcs55 -j 1 --corner slow_vcs55 --at vcs=5.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 7.2197610000e+00 |
| residual_signed_mv | 7.2197610000e+00 |
| residual_first_mv | 9.7923891542e+00 |
| vdl_gap_mv | 7.0470490000e+00 |
| i_cath_ua | 6.3390580000e+02 |
| charge_ratio | 1.0162695539e+00 |
| t_cath_us | 3.5000000000e+01 |
| t_anod_us | 3.5700100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 3.5148130000e+00 |
| mim_max_v | 2.4505623585e+00 |

- row residual_pulse, met on the schematic: 7.219761 mV (at most 25) at slow_vcs55 vcs=5.5
- row pulse_typical, missed on the schematic: 633.9058 uA (at least 665, at most 735) at slow_vcs55 vcs=5.5
- row pulse_balance, met on the schematic: 1.01627 (at least 0.95, at most 1.05) at slow_vcs55 vcs=5.5
- row mim_stress_pulse, met on the schematic: 2.450562 V (at most 5) at slow_vcs55 vcs=5.5
- row vcs_edge_current, met on the schematic: 3.514813 mA (at most 5) at slow_vcs55 vcs=5.5

## pulse-fast_162_vcs45

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-fast_162_vcs45 -j 1 --corner fast_162_vcs45 --at vcs=4.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 2.0698300000e+01 |
| residual_signed_mv | 2.0698300000e+01 |
| residual_first_mv | 2.0708610000e+01 |
| vdl_gap_mv | 1.4967540000e+01 |
| i_cath_ua | 7.9378240000e+02 |
| charge_ratio | 1.0372486690e+00 |
| t_cath_us | 3.5000100000e+01 |
| t_anod_us | 3.6300100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7224290000e+00 |
| mim_max_v | 1.9489463904e+00 |

- row residual_pulse, met on the schematic: 20.6983 mV (at most 25) at fast_162_vcs45 vcs=4.5
- row pulse_typical, missed on the schematic: 793.7824 uA (at least 665, at most 735) at fast_162_vcs45 vcs=4.5
- row pulse_balance, met on the schematic: 1.037249 (at least 0.95, at most 1.05) at fast_162_vcs45 vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.948946 V (at most 5) at fast_162_vcs45 vcs=4.5
- row vcs_edge_current, met on the schematic: 2.722429 mA (at most 5) at fast_162_vcs45 vcs=4.5

## pulse-fast_162_vcs55

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-fast_162_vcs55 -j 1 --corner fast_162_vcs55 --at vcs=5.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 2.1095140000e+01 |
| residual_signed_mv | 2.1095140000e+01 |
| residual_first_mv | 1.9721600001e+01 |
| vdl_gap_mv | 1.4227440000e+01 |
| i_cath_ua | 7.9803310000e+02 |
| charge_ratio | 1.0377602405e+00 |
| t_cath_us | 3.5000100000e+01 |
| t_anod_us | 3.6200100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 3.5297330000e+00 |
| mim_max_v | 2.4489681282e+00 |

- row residual_pulse, met on the schematic: 21.09514 mV (at most 25) at fast_162_vcs55 vcs=5.5
- row pulse_typical, missed on the schematic: 798.0331 uA (at least 665, at most 735) at fast_162_vcs55 vcs=5.5
- row pulse_balance, met on the schematic: 1.03776 (at least 0.95, at most 1.05) at fast_162_vcs55 vcs=5.5
- row mim_stress_pulse, met on the schematic: 2.448968 V (at most 5) at fast_162_vcs55 vcs=5.5
- row vcs_edge_current, met on the schematic: 3.529733 mA (at most 5) at fast_162_vcs55 vcs=5.5

## pulse-ss_rc_low

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-ss_rc_low -j 1 --corner ss_rc_low --at vcs=4.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.4989984000e+01 |
| residual_signed_mv | 1.4989984000e+01 |
| residual_first_mv | 1.3328360087e+01 |
| vdl_gap_mv | 9.5823060000e+00 |
| i_cath_ua | 8.3285420000e+02 |
| charge_ratio | 1.0257102742e+00 |
| t_cath_us | 3.5000000000e+01 |
| t_anod_us | 3.5900100000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 2.7179750000e+00 |
| mim_max_v | 1.9520898914e+00 |

- row residual_pulse, met on the schematic: 14.98998 mV (at most 25) at ss_rc_low vcs=4.5
- row pulse_typical, missed on the schematic: 832.8542 uA (at least 665, at most 735) at ss_rc_low vcs=4.5
- row pulse_balance, met on the schematic: 1.02571 (at least 0.95, at most 1.05) at ss_rc_low vcs=4.5
- row mim_stress_pulse, met on the schematic: 1.95209 V (at most 5) at ss_rc_low vcs=4.5
- row vcs_edge_current, met on the schematic: 2.717975 mA (at most 5) at ss_rc_low vcs=4.5

## pulse-ff_rc_high

    signoff sim sweeps/crossings.toml pulse --out /work/main/build/runs/pulse-ff_rc_high -j 1 --corner ff_rc_high --at vcs=5.5

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| residual_mv | 1.0140725000e+01 |
| residual_signed_mv | 1.0140725000e+01 |
| residual_first_mv | 1.0222999996e+01 |
| vdl_gap_mv | 7.3304750000e+00 |
| i_cath_ua | 6.0517200000e+02 |
| charge_ratio | 1.0239370340e+00 |
| t_cath_us | 3.5000000000e+01 |
| t_anod_us | 3.5900000000e+01 |
| timeout | 0.0000000000e+00 |
| i_vcs_peak_ma | 3.5221970000e+00 |
| mim_max_v | 2.4480804837e+00 |

- row residual_pulse, met on the schematic: 10.14072 mV (at most 25) at ff_rc_high vcs=5.5
- row pulse_typical, missed on the schematic: 605.172 uA (at least 665, at most 735) at ff_rc_high vcs=5.5
- row pulse_balance, met on the schematic: 1.023937 (at least 0.95, at most 1.05) at ff_rc_high vcs=5.5
- row mim_stress_pulse, met on the schematic: 2.44808 V (at most 5) at ff_rc_high vcs=5.5
- row vcs_edge_current, met on the schematic: 3.522197 mA (at most 5) at ff_rc_high vcs=5.5

## ref_loop-slow_vcs55

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| dc_gain_db | 6.1073935410e+01 |
| ugf_mhz | 7.1902430000e-01 |
| pm_deg | 7.8186000000e+01 |

- row ref_phase_margin, met on the schematic: 75.5072 deg (at least 50) at slow_vcs55
- row ref_phase_margin_trim_ends, met on the schematic: 72.2355 deg (at least 50) at slow_vcs55 trim=0; 2 values from 72.236 to 78.186

## ref_loop-fast_162_vcs45

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| dc_gain_db | 5.9423606430e+01 |
| ugf_mhz | 9.1021970000e-01 |
| pm_deg | 7.1719700000e+01 |

- row ref_phase_margin, met on the schematic: 69.4026 deg (at least 50) at fast_162_vcs45
- row ref_phase_margin_trim_ends, met on the schematic: 66.1887 deg (at least 50) at fast_162_vcs45 trim=0; 2 values from 66.189 to 71.72

## ref_loop-fast_162_vcs55

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| dc_gain_db | 5.9423606430e+01 |
| ugf_mhz | 9.1021970000e-01 |
| pm_deg | 7.1719700000e+01 |

- row ref_phase_margin, met on the schematic: 69.4026 deg (at least 50) at fast_162_vcs55
- row ref_phase_margin_trim_ends, met on the schematic: 66.1887 deg (at least 50) at fast_162_vcs55 trim=0; 2 values from 66.189 to 71.72

## ref_loop-ss_rc_low

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| dc_gain_db | 6.1019480404e+01 |
| ugf_mhz | 1.0981090000e+00 |
| pm_deg | 7.1133100000e+01 |

- row ref_phase_margin, met on the schematic: 68.7034 deg (at least 50) at ss_rc_low
- row ref_phase_margin_trim_ends, met on the schematic: 65.3898 deg (at least 50) at ss_rc_low trim=0; 2 values from 65.39 to 71.133

## ref_loop-ff_rc_high

    signoff sim sweeps/crossings.toml ref_loop --out /work/main/build/runs/ref_loop-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| dc_gain_db | 5.9757318722e+01 |
| ugf_mhz | 6.1196830000e-01 |
| pm_deg | 7.8109800000e+01 |

- row ref_phase_margin, met on the schematic: 75.575 deg (at least 50) at ff_rc_high
- row ref_phase_margin_trim_ends, met on the schematic: 72.3203 deg (at least 50) at ff_rc_high trim=0; 2 values from 72.32 to 78.11

## trim-slow_vcs55

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-slow_vcs55 -j 1 --corner slow_vcs55 --samples 3

| Figure | Value |
|---|---|
| trim_code | 2.9000000000e+01 |
| fs_error_pct | 2.5328848934e-02 |
| pretrim_error_pct | -1.150416209e+01 |

- row fs_trimmed, met on the schematic: 0.1931256 % (at most 2) at slow_vcs55 temp=27 vdd=1.62; 3 values from 0.025329 to 0.19313
- row fs_pretrim, measured on the schematic: -11.65009 % (no limit) at slow_vcs55 temp=27 vdd=1.62; 3 values from -11.65 to -11.504
- row fs_trimmed_mismatch, met on the schematic: 0.297868 % (at most 2) at slow_vcs55 temp=27 sample 3; 3 values from 0.0088533 to 0.29787

## trim-fast_162_vcs45

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-fast_162_vcs45 -j 1 --corner fast_162_vcs45 --samples 3

| Figure | Value |
|---|---|
| trim_code | 2.0000000000e+00 |
| fs_error_pct | 3.5163298225e-01 |
| pretrim_error_pct | 1.6010206024e+01 |

- row fs_trimmed, met on the schematic: 0.5129941 % (at most 2) at fast_162_vcs45 temp=27 vdd=1.62; 3 values from 0.35163 to 0.51299
- row fs_pretrim, measured on the schematic: 15.8101 % (no limit) at fast_162_vcs45 temp=27 vdd=1.62; 3 values from 15.81 to 16.01
- row fs_trimmed_mismatch, met on the schematic: 0.4074863 % (at most 2) at fast_162_vcs45 temp=27 sample 3; 3 values from 0.038635 to 0.40749

## trim-fast_162_vcs55

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-fast_162_vcs55 -j 1 --corner fast_162_vcs55 --samples 3

| Figure | Value |
|---|---|
| trim_code | 2.0000000000e+00 |
| fs_error_pct | 3.5163298225e-01 |
| pretrim_error_pct | 1.6010206024e+01 |

- row fs_trimmed, met on the schematic: 0.5129941 % (at most 2) at fast_162_vcs55 temp=27 vdd=1.62; 3 values from 0.35163 to 0.51299
- row fs_pretrim, measured on the schematic: 15.8101 % (no limit) at fast_162_vcs55 temp=27 vdd=1.62; 3 values from 15.81 to 16.01
- row fs_trimmed_mismatch, met on the schematic: 0.4074863 % (at most 2) at fast_162_vcs55 temp=27 sample 3; 3 values from 0.038635 to 0.40749

## trim-ss_rc_low

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-ss_rc_low -j 1 --corner ss_rc_low --samples 3

| Figure | Value |
|---|---|
| trim_code | 1.0000000000e+00 |
| fs_error_pct | 4.4988453130e-04 |
| pretrim_error_pct | 1.7807638745e+01 |

- row fs_trimmed, met on the schematic: 0.2063434 % (at most 2) at ss_rc_low temp=27 vdd=1.62; 3 values from 0.00044988 to 0.20634
- row fs_pretrim, measured on the schematic: 17.53064 % (no limit) at ss_rc_low temp=27 vdd=1.62; 3 values from 17.531 to 17.808
- row fs_trimmed_mismatch, met on the schematic: 0.4695155 % (at most 2) at ss_rc_low temp=27 sample 3; 3 values from 0.19399 to 0.46952

## trim-ff_rc_high

    signoff sim sweeps/crossings.toml trim --out /work/main/build/runs/trim-ff_rc_high -j 1 --corner ff_rc_high --samples 3

| Figure | Value |
|---|---|
| trim_code | 3.1000000000e+01 |
| fs_error_pct | 1.7810544722e-01 |
| pretrim_error_pct | -1.285505342e+01 |

- row fs_trimmed, met on the schematic: 0.1781054 % (at most 2) at ff_rc_high temp=27 vdd=1.98; 3 values from 0.059034 to 0.17811
- row fs_pretrim, measured on the schematic: -12.96392 % (no limit) at ff_rc_high temp=27 vdd=1.62; 3 values from -12.964 to -12.855
- row fs_trimmed_mismatch, met on the schematic: 0.547427 % (at most 2) at ff_rc_high temp=27 sample 2; 3 values from 0.10842 to 0.54743

## wake-slow_vcs55

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| t_wake_us | 6.6542000000e+00 |

- row wakeup, met on the schematic: 6.797028 us (at most 20) at slow_vcs55
- row wakeup_trim_ends, met on the schematic: 6.916328 us (at most 20) at slow_vcs55 trim=0; 2 values from 6.6542 to 6.9163

## wake-fast_162_vcs45

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| t_wake_us | 1.9216840000e+00 |

- row wakeup, met on the schematic: 1.858062 us (at most 20) at fast_162_vcs45
- row wakeup_trim_ends, met on the schematic: 1.921684 us (at most 20) at fast_162_vcs45 trim=31; 2 values from 1.8774 to 1.9217

## wake-fast_162_vcs55

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| t_wake_us | 1.9216840000e+00 |

- row wakeup, met on the schematic: 1.858062 us (at most 20) at fast_162_vcs55
- row wakeup_trim_ends, met on the schematic: 1.921684 us (at most 20) at fast_162_vcs55 trim=31; 2 values from 1.8774 to 1.9217

## wake-ss_rc_low

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| t_wake_us | 4.8179800000e+00 |

- row wakeup, met on the schematic: 4.820864 us (at most 20) at ss_rc_low
- row wakeup_trim_ends, met on the schematic: 5.182085 us (at most 20) at ss_rc_low trim=0; 2 values from 4.818 to 5.1821

## wake-ff_rc_high

    signoff sim sweeps/crossings.toml wake --out /work/main/build/runs/wake-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| t_wake_us | 1.9589850000e+00 |

- row wakeup, met on the schematic: 2.193403 us (at most 20) at ff_rc_high
- row wakeup_trim_ends, met on the schematic: 2.4739 us (at most 20) at ff_rc_high trim=0; 2 values from 1.959 to 2.4739

## startup-slow_vcs55

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| t_start_us | 4.6687700000e+00 |

- row startup, met on the schematic: 4.47366 us (at most 20) at slow_vcs55
- row startup_trim_ends, met on the schematic: 4.66877 us (at most 20) at slow_vcs55 trim=31; 2 values from 4.2223 to 4.6688

## startup-fast_162_vcs45

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| t_start_us | 1.5343000000e-01 |

- row startup, met on the schematic: 0.24222 us (at most 20) at fast_162_vcs45
- row startup_trim_ends, met on the schematic: 0.28175 us (at most 20) at fast_162_vcs45 trim=0; 2 values from 0.15343 to 0.28175

## startup-fast_162_vcs55

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| t_start_us | 1.5343000000e-01 |

- row startup, met on the schematic: 0.24222 us (at most 20) at fast_162_vcs55
- row startup_trim_ends, met on the schematic: 0.28175 us (at most 20) at fast_162_vcs55 trim=0; 2 values from 0.15343 to 0.28175

## startup-ss_rc_low

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| t_start_us | 3.1046800000e+00 |

- row startup, met on the schematic: 2.97909 us (at most 20) at ss_rc_low
- row startup_trim_ends, met on the schematic: 3.10468 us (at most 20) at ss_rc_low trim=31; 2 values from 2.8212 to 3.1047

## startup-ff_rc_high

    signoff sim sweeps/crossings.toml startup --out /work/main/build/runs/startup-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| t_start_us | 3.0266170000e+00 |

- row startup, met on the schematic: 3.175527 us (at most 20) at ff_rc_high
- row startup_trim_ends, met on the schematic: 3.384967 us (at most 20) at ff_rc_high trim=0; 2 values from 3.0266 to 3.385

## compliance-slow_vcs55

    signoff sim sweeps/crossings.toml compliance --out /work/main/build/runs/compliance-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| trim_code | 2.9000000000e+01 |
| fs_change_pct | 5.3401895037e-02 |
| unit_margin | 1.2763163553e-01 |
| cascode_margin | 3.5976795224e-01 |
| copy_margin | 6.4309477553e-02 |
| icasc_v | 1.3959268116e+00 |
| sat_margin_min_mv | 6.4309477553e+01 |

- row compliance, met on the schematic: 0.0534019 % (at most 1) at slow_vcs55
- row saturation_margin, met on the schematic: 64.30948 mV (at least 50) at slow_vcs55

## compliance-fast_162_vcs45

    signoff sim sweeps/crossings.toml compliance --out /work/main/build/runs/compliance-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| trim_code | 2.0000000000e+00 |
| fs_change_pct | 5.2969669331e-02 |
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
| fs_change_pct | 5.2969669331e-02 |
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
| fs_change_pct | 5.3433817514e-02 |
| unit_margin | 1.2756697729e-01 |
| cascode_margin | 3.6001792525e-01 |
| copy_margin | 6.4763777826e-02 |
| icasc_v | 1.3955705859e+00 |
| sat_margin_min_mv | 6.4763777826e+01 |

- row compliance, met on the schematic: 0.05343382 % (at most 1) at ss_rc_low
- row saturation_margin, met on the schematic: 64.76378 mV (at least 50) at ss_rc_low

## compliance-ff_rc_high

    signoff sim sweeps/crossings.toml compliance --out /work/main/build/runs/compliance-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| trim_code | 3.1000000000e+01 |
| fs_change_pct | 5.2245131279e-02 |
| unit_margin | 1.5129454517e-01 |
| cascode_margin | 2.7853718645e-01 |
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
- row inl, met on the schematic: 0.10573 LSB (at most 0.5) at ff_rc_high sample 1; 3 values from 0.0824 to 0.10573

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
| tau_ns | 4.0926705728e+01 |
| gain | 1.9666020408e+00 |
| pedestal_mv | -2.100000000e-02 |
| hold_droop_45us_mv | 4.0000000000e-02 |
| hold_droop_450us_mv | 1.9000000000e-02 |
| kick_hold_mv | 2.6663000000e+01 |
| kick_difference_mv | 4.4658394300e+00 |
| kick_hold_step_mv | 5.5300000000e-01 |
| kick_carried_mv | 1.6792384300e+00 |
| i_active_ua | 2.8791620000e+01 |
| i_pd_na | 7.0293580000e-02 |
| large_droop_mv | 3.5042900000e+02 |
| sat_margin_min_mv | 1.8078550000e+02 |
| gain_start | 1.9669663606e+00 |
| gain_end | 1.9597333333e+00 |
| gain_error_pct | 3.6772501222e-01 |

- row monitor_mim_stress, met on the schematic: 2.480013 V (at most 5) at slow_vcs55
- row monitor_hold_droop, met on the schematic: 0.019 mV (at most 1) at slow_vcs55
- row monitor_tail_headroom, met on the schematic: 0.5966623 V (at least 0.3) at slow_vcs55
- row monitor_saturation_margin, met on the schematic: 180.7855 mV (at least 50) at slow_vcs55
- row monitor_gain_error, met on the schematic: 0.367725 % (at most 5) at slow_vcs55
- row monitor_pd_current, met on the schematic: 0.07029358 nA (at most 70) at slow_vcs55

## monitor-fast_162_vcs45

    signoff sim sweeps/crossings.toml monitor --out /work/main/build/runs/monitor-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| tau_ns | 4.0434011488e+01 |
| gain | 1.9801893878e+00 |
| pedestal_mv | 8.0000000000e-03 |
| hold_droop_45us_mv | 5.1000000000e-02 |
| hold_droop_450us_mv | 1.7000000000e-02 |
| kick_hold_mv | 2.9398000000e+01 |
| kick_difference_mv | 5.8249128400e+00 |
| kick_hold_step_mv | 8.8300000000e-01 |
| kick_carried_mv | 2.4324798400e+00 |
| i_active_ua | 2.9124390000e+01 |
| i_pd_na | 3.7991910000e+00 |
| large_droop_mv | 3.5043100000e+02 |
| sat_margin_min_mv | 1.7016950000e+02 |
| gain_start | 1.9802049602e+00 |
| gain_end | 1.9697893253e+00 |
| gain_error_pct | 5.2598771798e-01 |

- row monitor_mim_stress, met on the schematic: 2.553781 V (at most 5) at fast_162_vcs45
- row monitor_hold_droop, met on the schematic: 0.017 mV (at most 1) at fast_162_vcs45
- row monitor_tail_headroom, met on the schematic: 0.9155711 V (at least 0.3) at fast_162_vcs45
- row monitor_saturation_margin, met on the schematic: 170.1695 mV (at least 50) at fast_162_vcs45
- row monitor_gain_error, met on the schematic: 0.5259877 % (at most 5) at fast_162_vcs45
- row monitor_pd_current, met on the schematic: 3.799191 nA (at most 70) at fast_162_vcs45

## monitor-fast_162_vcs55

    signoff sim sweeps/crossings.toml monitor --out /work/main/build/runs/monitor-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| tau_ns | 4.0434011488e+01 |
| gain | 1.9801893878e+00 |
| pedestal_mv | 8.0000000000e-03 |
| hold_droop_45us_mv | 5.1000000000e-02 |
| hold_droop_450us_mv | 1.7000000000e-02 |
| kick_hold_mv | 2.9398000000e+01 |
| kick_difference_mv | 5.8249128400e+00 |
| kick_hold_step_mv | 8.8300000000e-01 |
| kick_carried_mv | 2.4324798400e+00 |
| i_active_ua | 2.9124390000e+01 |
| i_pd_na | 3.7991910000e+00 |
| large_droop_mv | 3.5043100000e+02 |
| sat_margin_min_mv | 1.7016950000e+02 |
| gain_start | 1.9802049602e+00 |
| gain_end | 1.9697142857e+00 |
| gain_error_pct | 5.2977720416e-01 |

- row monitor_mim_stress, met on the schematic: 2.553781 V (at most 5) at fast_162_vcs55
- row monitor_hold_droop, met on the schematic: 0.017 mV (at most 1) at fast_162_vcs55
- row monitor_tail_headroom, met on the schematic: 0.9155711 V (at least 0.3) at fast_162_vcs55
- row monitor_saturation_margin, met on the schematic: 170.1695 mV (at least 50) at fast_162_vcs55
- row monitor_gain_error, met on the schematic: 0.5297772 % (at most 5) at fast_162_vcs55
- row monitor_pd_current, met on the schematic: 3.799191 nA (at most 70) at fast_162_vcs55

## monitor-ss_rc_low

    signoff sim sweeps/crossings.toml monitor --out /work/main/build/runs/monitor-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| tau_ns | 3.2038599654e+01 |
| gain | 1.9831485714e+00 |
| pedestal_mv | -2.500000000e-02 |
| hold_droop_45us_mv | 5.1000000000e-02 |
| hold_droop_450us_mv | 2.2000000000e-02 |
| kick_hold_mv | 3.4319000000e+01 |
| kick_difference_mv | 5.6063172100e+00 |
| kick_hold_step_mv | 6.9700000000e-01 |
| kick_carried_mv | 1.9915172100e+00 |
| i_active_ua | 2.8784160000e+01 |
| i_pd_na | 7.0185120000e-02 |
| large_droop_mv | 3.5043100000e+02 |
| sat_margin_min_mv | 1.8078710000e+02 |
| gain_start | 1.9835765172e+00 |
| gain_end | 1.9759228923e+00 |
| gain_error_pct | 3.8584974331e-01 |

- row monitor_mim_stress, met on the schematic: 2.484498 V (at most 5) at ss_rc_low
- row monitor_hold_droop, met on the schematic: 0.022 mV (at most 1) at ss_rc_low
- row monitor_tail_headroom, met on the schematic: 0.5966626 V (at least 0.3) at ss_rc_low
- row monitor_saturation_margin, met on the schematic: 180.7871 mV (at least 50) at ss_rc_low
- row monitor_gain_error, met on the schematic: 0.3858497 % (at most 5) at ss_rc_low
- row monitor_pd_current, met on the schematic: 0.07018512 nA (at most 70) at ss_rc_low

## monitor-ff_rc_high

    signoff sim sweeps/crossings.toml monitor --out /work/main/build/runs/monitor-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| tau_ns | 5.2012924354e+01 |
| gain | 1.9668995918e+00 |
| pedestal_mv | -2.700000000e-02 |
| hold_droop_45us_mv | 4.7000000000e-02 |
| hold_droop_450us_mv | 5.6000000000e-02 |
| kick_hold_mv | 1.8946000000e+01 |
| kick_difference_mv | 4.7747464900e+00 |
| kick_hold_step_mv | 8.7200000000e-01 |
| kick_carried_mv | 2.0594254900e+00 |
| i_active_ua | 2.9263730000e+01 |
| i_pd_na | 5.2452630000e+00 |
| large_droop_mv | 3.5042900000e+02 |
| sat_margin_min_mv | 1.8251420000e+02 |
| gain_start | 1.9661320431e+00 |
| gain_end | 1.9664000000e+00 |
| gain_error_pct | 1.3628630665e-02 |

- row monitor_mim_stress, met on the schematic: 2.549186 V (at most 5) at ff_rc_high
- row monitor_hold_droop, met on the schematic: 0.056 mV (at most 1) at ff_rc_high
- row monitor_tail_headroom, met on the schematic: 1.271557 V (at least 0.3) at ff_rc_high
- row monitor_saturation_margin, met on the schematic: 182.5142 mV (at least 50) at ff_rc_high
- row monitor_gain_error, met on the schematic: 0.01362863 % (at most 5) at ff_rc_high
- row monitor_pd_current, met on the schematic: 5.245263 nA (at most 70) at ff_rc_high

## monitor_loop-slow_vcs55

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-slow_vcs55 -j 1 --corner slow_vcs55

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

## monitor_loop-fast_162_vcs45

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-fast_162_vcs45 -j 1 --corner fast_162_vcs45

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

## monitor_loop-fast_162_vcs55

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-fast_162_vcs55 -j 1 --corner fast_162_vcs55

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

## monitor_loop-ss_rc_low

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-ss_rc_low -j 1 --corner ss_rc_low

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

## monitor_loop-ff_rc_high

    signoff sim sweeps/crossings.toml monitor_loop --out /work/main/build/runs/monitor_loop-ff_rc_high -j 1 --corner ff_rc_high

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

## offset-slow_vcs55

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-slow_vcs55 -j 1 --corner slow_vcs55 --at vcs=5.5 --samples 3

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| systematic_mv | -1.226000000e+00 |
| offset_mv | 3.9200000000e+00 |
| residual_mv | 3.9200000000e+00 |

- row residual_offset, met on the schematic: 3.92 mV (at most 25) at slow_vcs55 vcs=5.5 sample 1; 3 values from 1.68 to 3.92
- row monitor_offset_3sigma, missed on the schematic: -12.67465 mV (at least -12, at most 12) at slow_vcs55 vcs=5.5, 3sigma of 3 samples; 2 values from -12.675 to 11.555, 1 outside
- row comparator_kickback, measured on the schematic: -1.226 mV (no limit) at slow_vcs55 vcs=5.5

## offset-fast_162_vcs45

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-fast_162_vcs45 -j 1 --corner fast_162_vcs45 --at vcs=4.5 --samples 3

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| systematic_mv | -1.786000000e+00 |
| offset_mv | 3.9200000000e+00 |
| residual_mv | 3.9200000000e+00 |

- row residual_offset, met on the schematic: 3.92 mV (at most 25) at fast_162_vcs45 vcs=4.5 sample 1; 3 values from 1.682 to 3.92
- row monitor_offset_3sigma, missed on the schematic: -12.67615 mV (at least -12, at most 12) at fast_162_vcs45 vcs=4.5, 3sigma of 3 samples; 2 values from -12.676 to 11.555, 1 outside
- row comparator_kickback, measured on the schematic: -1.786 mV (no limit) at fast_162_vcs45 vcs=4.5

## offset-fast_162_vcs55

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-fast_162_vcs55 -j 1 --corner fast_162_vcs55 --at vcs=5.5 --samples 3

Miss: signoff sim exited with an error (child process exited abnormally)

| Figure | Value |
|---|---|
| systematic_mv | -1.784000000e+00 |
| offset_mv | 3.9200000000e+00 |
| residual_mv | 3.9200000000e+00 |

- row residual_offset, met on the schematic: 3.922 mV (at most 25) at fast_162_vcs55 vcs=5.5 sample 1; 3 values from 1.684 to 3.922
- row monitor_offset_3sigma, missed on the schematic: -12.68081 mV (at least -12, at most 12) at fast_162_vcs55 vcs=5.5, 3sigma of 3 samples; 2 values from -12.681 to 11.557, 1 outside
- row comparator_kickback, measured on the schematic: -1.784 mV (no limit) at fast_162_vcs55 vcs=5.5

## offset-ss_rc_low

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-ss_rc_low -j 1 --corner ss_rc_low --at vcs=4.5 --samples 3

| Figure | Value |
|---|---|
| systematic_mv | -1.786000000e+00 |
| offset_mv | 3.9220000000e+00 |
| residual_mv | 3.9220000000e+00 |

- row residual_offset, met on the schematic: 3.922 mV (at most 25) at ss_rc_low vcs=4.5 sample 3; 3 values from 1.682 to 3.922
- row monitor_offset_3sigma, met on the schematic: -11.81628 mV (at least -12, at most 12) at ss_rc_low vcs=4.5, 3sigma of 3 samples; 2 values from -11.816 to 11.068
- row comparator_kickback, measured on the schematic: -1.786 mV (no limit) at ss_rc_low vcs=4.5

## offset-ff_rc_high

    signoff sim sweeps/crossings.toml offset --out /work/main/build/runs/offset-ff_rc_high -j 1 --corner ff_rc_high --at vcs=5.5 --samples 3

| Figure | Value |
|---|---|
| systematic_mv | -1.788000000e+00 |
| offset_mv | 3.9200000000e+00 |
| residual_mv | 3.9200000000e+00 |

- row residual_offset, met on the schematic: 3.92 mV (at most 25) at ff_rc_high vcs=5.5 sample 3; 3 values from 1.68 to 3.92
- row monitor_offset_3sigma, met on the schematic: -11.80886 mV (at least -12, at most 12) at ff_rc_high vcs=5.5, 3sigma of 3 samples; 2 values from -11.809 to 11.062
- row comparator_kickback, measured on the schematic: -1.788 mV (no limit) at ff_rc_high vcs=5.5

## pd-slow_vcs55

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| i_pd_na | 1.3633340000e+00 |
| i_vdd_na | 3.0543500000e-01 |
| i_vcs_na | 1.0578990000e+00 |
| mim_pd_v | 1.9400000000e+00 |
| mim_rail_off_v | 2.4834920000e+00 |
| mim_max_v | 2.4834920000e+00 |

- row pd_current, met on the schematic: 1.363334 nA (at most 500) at slow_vcs55
- row mim_stress_pd, met on the schematic: 2.483492 V (at most 5) at slow_vcs55

## pd-fast_162_vcs45

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| i_pd_na | 9.7273626700e+01 |
| i_vdd_na | 9.6356360000e+01 |
| i_vcs_na | 9.1726670000e-01 |
| mim_pd_v | 1.6200000000e+00 |
| mim_rail_off_v | 2.0563690000e+00 |
| mim_max_v | 2.0563690000e+00 |

- row pd_current, met on the schematic: 97.27363 nA (at most 500) at fast_162_vcs45
- row mim_stress_pd, met on the schematic: 2.056369 V (at most 5) at fast_162_vcs45

## pd-fast_162_vcs55

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| i_pd_na | 9.9194917000e+01 |
| i_vdd_na | 9.6356360000e+01 |
| i_vcs_na | 2.8385570000e+00 |
| mim_pd_v | 1.9400000000e+00 |
| mim_rail_off_v | 2.5563690000e+00 |
| mim_max_v | 2.5563690000e+00 |

- row pd_current, met on the schematic: 99.19492 nA (at most 500) at fast_162_vcs55
- row mim_stress_pd, met on the schematic: 2.556369 V (at most 5) at fast_162_vcs55

## pd-ss_rc_low

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| i_pd_na | 4.0840350000e-01 |
| i_vdd_na | 3.0543700000e-01 |
| i_vcs_na | 1.0296650000e-01 |
| mim_pd_v | 1.6200000000e+00 |
| mim_rail_off_v | 1.9880630000e+00 |
| mim_max_v | 1.9880630000e+00 |

- row pd_current, met on the schematic: 0.4084035 nA (at most 500) at ss_rc_low
- row mim_stress_pd, met on the schematic: 1.988063 V (at most 5) at ss_rc_low

## pd-ff_rc_high

    signoff sim sweeps/crossings.toml pd --out /work/main/build/runs/pd-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| i_pd_na | 2.0131688000e+02 |
| i_vdd_na | 1.9847830000e+02 |
| i_vcs_na | 2.8385800000e+00 |
| mim_pd_v | 1.9800000000e+00 |
| mim_rail_off_v | 2.5511510000e+00 |
| mim_max_v | 2.5511510000e+00 |

- row pd_current, met on the schematic: 201.3169 nA (at most 500) at ff_rc_high
- row mim_stress_pd, met on the schematic: 2.551151 V (at most 5) at ff_rc_high

## active-slow_vcs55

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-slow_vcs55 -j 1 --corner slow_vcs55

| Figure | Value |
|---|---|
| i_active_ua | 9.4574020000e+01 |
| i_vdd_ua | 9.4573420000e+01 |
| i_vcs_extra_ua | 5.9999999999e-04 |
| i_stim_ua | 6.3700830000e+02 |

- row active_current, met on the schematic: 94.57402 uA (at most 160) at slow_vcs55

## active-fast_162_vcs45

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-fast_162_vcs45 -j 1 --corner fast_162_vcs45

| Figure | Value |
|---|---|
| i_active_ua | 1.2237690000e+02 |
| i_vdd_ua | 1.2237180000e+02 |
| i_vcs_extra_ua | 5.1000000000e-03 |
| i_stim_ua | 7.9343480000e+02 |

- row active_current, met on the schematic: 122.3769 uA (at most 160) at fast_162_vcs45

## active-fast_162_vcs55

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-fast_162_vcs55 -j 1 --corner fast_162_vcs55

| Figure | Value |
|---|---|
| i_active_ua | 1.2238240000e+02 |
| i_vdd_ua | 1.2237180000e+02 |
| i_vcs_extra_ua | 1.0600000000e-02 |
| i_stim_ua | 8.0281420000e+02 |

- row active_current, met on the schematic: 122.3824 uA (at most 160) at fast_162_vcs55

## active-ss_rc_low

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-ss_rc_low -j 1 --corner ss_rc_low

| Figure | Value |
|---|---|
| i_active_ua | 1.2434750000e+02 |
| i_vdd_ua | 1.2434660000e+02 |
| i_vcs_extra_ua | 8.9999999987e-04 |
| i_stim_ua | 8.3256080000e+02 |

- row active_current, met on the schematic: 124.3475 uA (at most 160) at ss_rc_low

## active-ff_rc_high

    signoff sim sweeps/crossings.toml active --out /work/main/build/runs/active-ff_rc_high -j 1 --corner ff_rc_high

| Figure | Value |
|---|---|
| i_active_ua | 9.4208800000e+01 |
| i_vdd_ua | 9.4190700000e+01 |
| i_vcs_extra_ua | 1.8100000000e-02 |
| i_stim_ua | 6.0945210000e+02 |

- row active_current, met on the schematic: 94.2088 uA (at most 160) at ff_rc_high

