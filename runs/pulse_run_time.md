# pulse run time

Attempts to bring the whole-circuit pulse (`bench/pulse.sp`, two scaled pulses)
under 15 minutes a corner on one thread, against the 30 minutes that it takes
alone. Each was a scratch `signoff sim signoff/raivel.toml pulse --corner tt`
run of a changed copy of the deck, schematic cells, on 2026-12-21. Their logs
were not kept; the figures are those written down at the time in the design
notes (sections "Sine clock and looser time steps", "Breakpoint-free clock"
and "Device bypass moves the residual").

| Attempt | What changed | Time | Result |
|---|---|---|---|
| 1 | sine clock into the clock buffer, then trtol = 12 | about half the time points each | the StrongARM decided the wrong way: the anodic phase ended after 0.6 to 0.9 us with 480 mV at its inputs |
| 2 | clock as 0.9 V (1 + tanh(17.5 sin(2 pi f t))), no breakpoints, with trapezoidal, Gear and damped trapezoidal integration (xmu 0.49, 0.45), with and without bypass | first 30 us: 4,500 time points and 42 s against 17,200 and 244 s | the first anodic phase ended after 0.2 to 2.1 us in five runs: the comparator's output latch flipped within one time step while every other node stood still |
| 3 | device bypass (`.option bypass=1`) with the pulse clock | load time 325 s to 244 s over the first 30 us | the judged anodic phase ended four strobes later, residual 18.1 mV against 12.6 mV without it |

None of the three is both faster and right, so the deck keeps the pulse
clock, trtol 7 through xtrtol and no bypass. The CI run of commit 19baa59
took about 65 minutes for a pulse run with five other pulse runs beside it.

Later, the deck's first pulse, which only sets up the state that the judged
second one meets, was cut to a 100-cycle cathodic phase (500 of 2,320 clock
periods fewer). A `signoff sim signoff/raivel.toml pulse --corner tt` run of
commit 5cbf765 alone on the machine then took 1,017 s (17.0 minutes,
2026-12-21), with the judged residual at 11.17 mV as in CI, and the CI run of
that commit took 16 to 18 minutes a pulse run with three side by side. That
is still over 15 minutes.
