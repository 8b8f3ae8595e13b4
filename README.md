# Raivel

Raivel is a 6-bit current-sink stimulus DAC hard macro on SKY130 for a
wireless neural stimulator. It delivers charge-balanced biphasic pulses of up
to 700 uA (11.1 uA steps) from an off-chip 1 uF storage capacitor C_S charged
to 4.5 to 5.5 V, and powers down between pulses. Charge balance comes from the
storage capacitor's droop: the cathodic droop is amplified and held, and a
StrongARM comparator ends the anodic phase when the anodic droop matches it.
A passive short then clears the electrode, and stays closed until the next
pulse.

```
 VREF  TRIM[4:0]                                          VCS (C_S off-chip)
   |      |                                                  |
 +-v------v------+  IREF, ICASC  +------------+  SINK  +-----v----+
 | ref           |-------------->| sink_array |------->| hbridge  |---> EA
 | Miller op-amp |               | 63 units,  |        | 4 HV     |
 | res_high_po   |               | cascoded   |        | switches |---> EB
 +-------+-------+               +-----^------+        | + short  |
         | IBIAS                       | B[5:0]        +----^-----+
         v                             |                    | CATH ANOD SHORT
 VCSS-MiM-+---------+ VOUT  +------------+                  |
          | monitor |------>| comparator |-- CMP --+        |
          | + hold  |------>| StrongARM  |         |        |
          +----^----+ VHOLD +-----^------+         |        |
               | RST SAMPLE       | CLK CMP_EN     |        |
 +-------------+------------------+----------------v--------+-----+
 | raivel_seq (SystemVerilog): CLK RST_N FIRE CODE TCATH TWAKE CMP |
 |  -> EN B[5:0] CATH ANOD SHORT RST SAMPLE CMP_EN CHG_EN BUSY TOUT |
 +-----------------------------------------------------------------+
```

## Results

All figures are from the schematic netlists (no layout is extracted yet),
from the CI run of `make test` on a clean clone on 2026-12-21, over the corners tt (1.8 V,
27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R
and C). Mismatch rows run 30 fixed seeds at each corner. The worst value is
given with where it occurred.

| Row | Bench | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| DNL, 64 codes, 2 V sink, mismatch | `dnl` | 0.5 LSB | 0.315 LSB | slow, sample 5 | met |
| INL (stretch) | `dnl` | 0.5 LSB | 0.242 LSB | slow, sample 21 | met |
| Full scale after trim | `trim` | 2% | 0.61% | tt, 1.62 V | met |
| Full scale before trim (TRIM = 16) | `trim` | reported | -11.9% to +15.8% | slow to fast | reported |
| Trimmed drift over 0 to 70 C (stretch) | `drift` | 3% | 2.24% | slow | met |
| Compliance, 2 V to 0.8 V sink, trimmed | `compliance` | 1% | 0.054% | slow | met |
| Wake-up to within 2% | `wake` | 20 us | 5.93 us | slow | met |
| Start-up from VDD ramp | `startup` | 20 us | 3.45 us | slow | met |
| Power-down current, both rails | `pd` | 500 nA | 169 nA | fast | met |
| Active current, both rails | `active` | 160 uA | 106.7 uA | tt | met |
| Whole-circuit cathodic current | `pulse` | 665 to 735 uA | 697.6 uA | tt | met |
| Whole-circuit residual on C_DL | `pulse` | 25 mV | 1.56 mV | fast | met |
| Anodic over cathodic charge | `pulse` | 0.95 to 1.05 | 0.997 | fast (1.003 at slow) | met |
| Monitor and comparator offset as residual | `offset` | 25 mV | 14.56 mV | slow, sample 6 | met |
| Goal: residual_pulse + residual_offset | | 25 mV | 16.1 mV | | met |
| V-to-I loop phase margin | `ref_loop` | 50 deg | 86.3 deg | fast | met |
| Monitor loop phase margin | `monitor_loop` | 50 deg | 62.3 deg | slow | met |
| Model agreement, sequencer bench, flow | | | | | not built, pending |

Rows of our own, from the design review and the block benches:

| Row | Bench | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| Saturation margin at a 0.8 V sink | `compliance` | at least 50 mV | 61.7 mV | slow | met |
| Trimmed full scale with mismatch | `trim` | 2% | 2.23% | slow, sample 28 | missed, pending |
| MiM stress, powered down and VDD lost | `pd` | 5.0 V | 2.55 V | fast | met |
| MiM stress during the pulse | `pulse` | 5.0 V | 4.10 V | fast | met |
| VCS current at the phase edges | `pulse` | 5 mA | 3.15 mA | tt | met |
| Bridge switch on-resistance | `hbridge` | 100 ohm | 52.8 ohm | slow | met |
| Lowest SINK voltage, cathodic end | `hbridge` | at least 0.8 V | 2.37 V | slow | met |
| Bridge gate-source voltage | `hbridge` | 5.5 V | 5.4995 V | fast | met |
| Level shifter delay | `hbridge` | 50 ns | 3.45 ns | slow | met |
| Bridge current bypassing the electrode at an edge | `hbridge` | 5 mA | 2.35 mA | fast | met |
| Bridge power-down current | `hbridge` | 150 nA | 33.2 nA | fast | met |
| Electrode current with VDD lost | `hbridge_rail` | 100 nA | 3.33 nA | fast, VCS 5.5 V | met |
| Monitor MiM stress | `monitor` | 5.0 V | 2.55 V | fast | met |
| Hold droop over 450 us | `monitor` | 1 mV | 0.26 mV | fast | met |
| Monitor time constant | `monitor_loop` | 50 ns | 44.9 ns | slow | met |
| Monitor and comparator power-down | `monitor` | 70 nA | 1.35 nA | fast | met |

The pulse bench also prints the first pulse's residual (`residual_first_mv`)
and the C_DL voltage left after the idle gap with the short held
(`vdl_gap_mv`).

## Blocks

| Block | Cell | What it does |
|---|---|---|
| Reference | `ref` | Two-stage Miller op-amp holding a res_high_po string tap at VREF. TRIM[4:0] picks the tap (-16% at 0, 0% at 16, +15% at 31). PMOS copies feed IREF (44.4 uA), ICASC and IBIAS |
| Sink array | `sink_array` | 63 cascoded g5v0d10v5 units in binary groups, a master of four units and 16 dummies. A bit switches its group's cascode gates. Drawn in Magic (`layout/sink_array.tcl`), and every bench simulates its extracted netlist |
| H-bridge | `hbridge`, `level_shifter` | PA, PB, NA, NB g5v0d10v5 switches with VCS level shifters, SA and SB short switches. SHORT is gated by CATH and ANOD, and either NMOS bridge gate holds the short off. Each shifter's default, fed from SINK, turns its switches off when VDD is lost |
| Monitor | `monitor` | Folded-cascode capacitive-feedback amplifier with an LVT pair, gain 2 from VCSS through two 4 pF MiM capacitors in series, with reset, sample switch and C_H |
| Comparator | `comparator` | StrongARM latch sized for offset and an SR latch, strobed by CLK while CMP_EN is high. It returns to precharge a few ns after each decision, which keeps its kickback near 1 mV |
| Sequencer | `raivel_seq` | Wake, cathodic phase, sample, anodic phase to the comparator's trip, short |

The analog top level `raivel` in `spice/raivel.spice` wires the leaves with
nothing but nets. The sink array returns its current through its own pin,
VSS_SINK, so that the ground of C_H and the comparator carries no stimulus
current. In the benches the sequencer runs in ngspice through
d_cosim and Icarus Verilog, and each of its outputs reaches the macro through
a sky130_fd_sc_hd buffer at transistor level.

A pulse goes as follows (counts in clock cycles, the same in real time and in
the scaled test):

| State | Length | What happens |
|---|---|---|
| IDLE | until FIRE | blocks off, short closed, charger on |
| WAKE | TWAKE | blocks on, charger off for the last two cycles |
| CATH | TCATH + 2 | short opens, monitor released, bridge cathodic for TCATH |
| INTER | 100 | bridge off, VOUT sampled onto C_H, monitor reset, comparator armed |
| ANOD | to the trip | monitor released, bridge anodic until a strobe taken with the bridge on trips, or 1.25 x TCATH (TOUT) |
| bridge off | 1 | bridge and short both open |
| SHORT | 100 | short closed, charger on, then back to IDLE with the short held |

CODE, TCATH and TWAKE are latched when FIRE is accepted. TCATH is clamped
to 400.

## Getting started

The PDK is expected under `$PDK_ROOT` (sky130A), with xschem, ngspice 45 (with
its Icarus Verilog bridge `ivlng.so`), Icarus Verilog and `signoff` on the
path.

    make pulse        # the whole circuit at typical, two scaled pulses, prints its figures
    make test         # what CI runs: builds, own tests, then the whole sign-off
    make layout       # the sink array's GDS from layout/sink_array.tcl (also part of make all)
    make layout-png   # doc/sink_array_layout.png, needs $PYTHON_EXE with the klayout module
    make variations   # the pulse at typical with other stimuli, recorded in runs/variations.md
    make crossings    # each block's benches at the crossings, recorded in runs/crossings.md

`signoff` is the project's sign-off tool and the project needs it. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and their symbols |
| `spice/` | the analog top level `raivel` |
| `rtl/` | the sequencer `raivel_seq` |
| `bench/` | ngspice testbenches, one for each row group |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `layout/` | the Magic Tcl script of the sink array and its PNG script |
| `scripts/` | the recorder of the long sweeps |
| `sweeps/` | the crossing configuration and the variation cases (outside CI) |
| `runs/` | records of the long sweeps, with the commands that made them |
| `tests/` | the project's own tests, cases and planted faults |
| `doc/` | design review, design notes and the layout picture |

## Continuous integration

`.ci/run` checks the tools, installs what is missing from Debian, and runs
`make test`.

On a clean clone with 8 cores, `.ci/run` took 37 minutes (2026-12-21). Of
that, the sign-off's spec check took 2,178 s, most of it the three
whole-circuit pulse runs of about 30 minutes each, and the fault stage took
56 s (the planted fault reran `active_current` at typical and was caught at
206 uA). The own tests and the build take under a minute. CI aims at 30
minutes, so the pulse bench is the item to speed up.
