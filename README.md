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

RESULTS_TABLE

## Blocks

| Block | Cell | What it does |
|---|---|---|
| Reference | `ref` | Two-stage Miller op-amp holding a res_high_po string tap at VREF. TRIM[4:0] picks the tap (-16% at 0, 0% at 16, +15% at 31). PMOS copies feed IREF (44.4 uA), ICASC and IBIAS |
| Sink array | `sink_array` | 63 cascoded g5v0d10v5 units in binary groups, a master of four units and dummies. A bit switches its group's cascode gates |
| H-bridge | `hbridge`, `level_shifter` | PA, PB, NA, NB g5v0d10v5 switches with VCS level shifters, SA and SB short switches |
| Monitor | `monitor` | Capacitive-feedback amplifier, gain 2 from VCSS, with reset, sample switch and C_H |
| Comparator | `comparator` | StrongARM latch and SR latch, strobed by CLK while CMP_EN is high |
| Sequencer | `raivel_seq` | Wake, cathodic phase, sample, anodic phase to the comparator's trip, short |

The analog top level `raivel` in `spice/raivel.spice` wires the leaves with
nothing but nets. In the benches the sequencer runs in ngspice through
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

    make pulse    # the whole circuit at typical, two scaled pulses, prints its figures
    make test     # what CI runs: builds, own tests, then the whole sign-off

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
| `tests/` | the project's own tests, cases and planted faults |
| `doc/` | design review and design notes |

## Continuous integration

`.ci/run` checks the tools, installs what is missing from Debian, and runs
`make test`.

CI_TIMES
