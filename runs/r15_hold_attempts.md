# Held value in the real-time hold: three attempts

The real-time pulse at the fast corner (`sweeps/realtime.toml`, bench
`realtime`, `--corner fast`) was run in three scratch clones, each with one
uncommitted change to `cells/monitor.sch`, to see whether a larger hold
capacitor brings the held value's change over the real-time hold under the
1 mV of finding R15. Each record below was written by
`scripts/record_runs.tcl` in its clone (its header says "-dirty" for that
change); the baseline is `runs/realtime.md` (commit 23b7b6d).

| Record | Change | Held value change | Residual | Charge ratio |
|---|---|---|---|---|
| `runs/realtime.md` (baseline) | C_H 2 pF (W = L = 31.47 um) | 2.28 mV | 11.15 mV | 1.020 |
| `runs/r15_hold_ch_4p.md` | C_H 4 pF (W = L = 44.5 um) | 1.18 mV | 14.33 mV | 1.026 |
| `runs/r15_hold_ch_4p_wide.md` | C_H 4 pF and the sample switch twice as wide (W 0.84 um) | 1.22 mV | 14.33 mV | 1.026 |
| `runs/r15_hold_ch_6p.md` | C_H 6 pF (W = L = 54.5 um) | 0.81 mV (met) | 15.92 mV | 1.029 |

The held value's change falls about as 1/C_H, which fits kickback charge
landing on the hold node. The residual rises with C_H, though, by 3.2 and
4.8 mV, so the held value's change is not what sets the residual. None of
the changes was adopted: each costs residual, and the scaled pulse, whose
sample window is ten times shorter, was not run with them.

## Later: the cause, and the real-time pulse's own limit

A block bench of monitor, hold and comparator in real time
(`bench/hold.sp`, fast corner) then traced the change to the comparator's
floating TAIL and to the simulator's tolerance (design notes, "Held value in
the real-time hold"). The comparator now precharges TAIL to VDD between
strobes. With that change, `runs/realtime.md` (commit 9e56993) reads a held
value change of 3.54 mV at typical and 1.04 mV at fast in the real-time
pulse, with residuals of 9.79 and 7.98 mV, and 0.02 mV in the block bench at
fast.

Three scratch copies of the real-time pulse's run folders of a make
realtime run at commit 6581318 (the same deck and cells), with only the
deck's `.option` line changed, tried to bring the real-time pulse to a
tolerance that resolves the floating node. All three aborted, as the design
note on the step collapse in the interphase had found for the scaled pulse:

| Change | Corner | Result |
|---|---|---|
| abstol 1e-12 (reltol 2e-4) | tt, fast | "Timestep too small" at 145.2 us (tt) and 144.7 us (fast), at the branch of the ref's 0 V loop probe |
| abstol 1e-11 (reltol 2e-4) | tt | "Timestep too small" at 208.2 us, the same branch |

So the real-time pulse runs at abstol 0.1 nA and reltol 2e-4, where its
`hold_droop_mv` carries an error of the order of the figure itself, and the
hold is judged by the block bench at reltol 1e-6.
