# plots

Written by scripts/record_runs.tcl from sweeps/plots.cases on 2026-12-21, at commit 9e56993-dirty. Each case names the command that made it. signoff sim builds the netlists: the sink array from its extracted layout in every bench that holds it, every other cell from its schematic (its rows say "on the schematic" for both).

## trim_tt

    signoff sim sweeps/plots.toml trim_curve --out /work/sim6/build/runs/trim_tt -j 1 --corner tt

| Figure | Value |
|---|---|
| fs_trim0_ua | 5.8675717806e+02 |
| fs_trim16_ua | 6.9870839625e+02 |
| fs_trim31_ua | 8.0379823581e+02 |
| trim_low_pct | -1.602259523e+01 |
| trim_high_pct | 1.5040586333e+01 |

- row trim_span_low, met on the schematic: -16.0226 % (at most -16) at tt temp=27
- row trim_span_high, met on the schematic: 15.04059 % (at least 15) at tt temp=27

## trim_slow

    signoff sim sweeps/plots.toml trim_curve --out /work/sim6/build/runs/trim_slow -j 1 --corner slow

| Figure | Value |
|---|---|
| fs_trim0_ua | 5.1962716630e+02 |
| fs_trim16_ua | 6.1844934942e+02 |
| fs_trim31_ua | 7.1097975514e+02 |
| trim_low_pct | -1.597902613e+01 |
| trim_high_pct | 1.4961678885e+01 |

- row trim_span_low, missed on the schematic: -15.97903 % (at most -16) at slow temp=27
- row trim_span_high, missed on the schematic: 14.96168 % (at least 15) at slow temp=27

## trim_fast

    signoff sim sweeps/plots.toml trim_curve --out /work/sim6/build/runs/trim_fast -j 1 --corner fast

| Figure | Value |
|---|---|
| fs_trim0_ua | 6.8122726235e+02 |
| fs_trim16_ua | 8.1207144217e+02 |
| fs_trim31_ua | 9.3559608848e+02 |
| trim_low_pct | -1.611239763e+01 |
| trim_high_pct | 1.5211056551e+01 |

- row trim_span_low, met on the schematic: -16.1124 % (at most -16) at fast temp=27
- row trim_span_high, met on the schematic: 15.21106 % (at least 15) at fast temp=27

