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
 | raivel_seq (SystemVerilog): CLK RST_N FIRE CODE TCATH TWAKE     |
 |  TSKIP CMP -> EN B[5:0] CATH ANOD SHORT RST SAMPLE CMP_EN       |
 |     CHG_EN BUSY TOUT EARLY_TRIP                                 |
 +-----------------------------------------------------------------+
```

## Results

All figures below come from one run, the CI run of `make test` on a clean
clone of commit 5cbf765 on 2026-12-21 (`.ci/run`, empty HOME, exit 0,
`SIGNOFF PASS`), over the corners tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C,
high R and C) and fast (ff, 1.98 V, 70 C, low R and C). Mismatch rows run
30 fixed seeds at each corner. The sink array is simulated from its
extracted layout (Magic, capacitance only) in every bench that holds it
(`dnl`, `trim`, `drift`, `compliance`, `wake`, `startup`, `pd`, `active`,
`pulse`, `model`), and every other cell from its schematic. The Netlist
column says which. The worst value is given with where it occurred.

| Row | Bench | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| DNL, 64 codes, 2 V sink, mismatch | `dnl` | 0.5 LSB | 0.275 LSB | slow, sample 5 | sink array extracted | met |
| INL (stretch) | `dnl` | 0.5 LSB | 0.167 LSB | slow, sample 14 | sink array extracted | met |
| Full scale after trim | `trim` | 2% | 0.51% | fast, 1.62 V | sink array extracted | met |
| Full scale before trim (TRIM = 16) | `trim` | reported | -11.65% to +16.0% | slow to fast | sink array extracted | reported |
| Trimmed drift over 0 to 70 C (stretch) | `drift` | 3% | 2.26% | slow | sink array extracted | met |
| Compliance, 2 V to 0.8 V sink, trimmed | `compliance` | 1% | 0.053% | slow | sink array extracted | met |
| Wake-up to within 2% | `wake` | 20 us | 6.80 us | slow | sink array extracted | met |
| Start-up from VDD ramp | `startup` | 20 us | 4.47 us | slow | sink array extracted | met |
| Power-down current, both rails | `pd` | 500 nA | 201 nA | fast | sink array extracted | met |
| Active current, both rails | `active` | 160 uA | 111.8 uA | tt | sink array extracted | met |
| Whole-circuit cathodic current | `pulse` | 665 to 735 uA | 699.3 uA | tt | sink array extracted | met |
| Whole-circuit residual on C_DL | `pulse` | 25 mV | 11.2 mV | tt (9.55 fast, 8.71 slow) | sink array extracted | met |
| Anodic over cathodic charge | `pulse` | 0.95 to 1.05 | 1.023 | tt (1.017 fast, 1.020 slow) | sink array extracted | met |
| Monitor and comparator offset as residual | `offset` | 25 mV | 4.48 mV | slow, sample 6 (90 samples) | schematic | met |
| Goal: residual_pulse + residual_offset | | 25 mV | 15.7 mV | | | met |
| V-to-I loop phase margin | `ref_loop` | 50 deg | 70.0 deg | fast | schematic | met |
| Monitor loop phase margin | `monitor_loop` | 50 deg | 61.7 deg | slow | schematic | met |
| Model against the transistors, every code at a 2 V sink | `model` | 0.2 LSB | 0.034 LSB | tt, code 20 | model, fitted from ref, monitor, comparator and hbridge schematics and the extracted sink array | met |
| Model residual, one real-time pulse (stretch) | `model` | 25 mV | 7.99 mV | fast (7.03 tt, 5.05 slow) | model | met |
| Model residual after 1,000 real-time pulses at 200 Hz (stretch) | `model` | reported | 8.13 mV | fast (7.16 tt, 5.14 slow) | model | reported |
| Sequencer bench around the model, failed checks | `seq` | 0 | 0 | one run | RTL and model | met |
| Unknown outputs from reset on, Icarus | `seq` | 0 | 0 | one run | RTL | met |
| Setup and hold slack, slow library, 5% derate | `flow` | 0 ns | 8.447 / 0.376 ns | routed | OpenROAD, 10 MHz | met |
| Setup and hold slack, fast library, 5% derate | `flow` | 0 ns | 9.522 / 0.112 ns | routed | OpenROAD, 10 MHz | met |
| Violations after detailed routing | `flow` | 0 | 0 | routed | OpenROAD | met |

Rows of our own, from the design reviews and the block benches:

| Row | Bench | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Saturation margin at a 0.8 V sink | `compliance` | at least 50 mV | 64.3 mV | slow | sink array extracted | met |
| Trimmed full scale with mismatch | `trim` | 2% | 0.63% | fast, sample 22 | sink array extracted | met |
| V-to-I phase margin at TRIM 0 and 31 | `ref_loop` | 50 deg | 66.7 deg | fast, TRIM 0 | schematic | met |
| Wake-up at TRIM 0 and 31 | `wake` | 20 us | 6.92 us | slow, TRIM 0 | sink array extracted | met |
| Start-up at TRIM 0 and 31 | `startup` | 20 us | 4.67 us | slow, TRIM 31 | sink array extracted | met |
| MiM stress, powered down and VDD lost | `pd` | 5.0 V | 2.56 V | fast | sink array extracted | met |
| MiM stress during the pulse | `pulse` | 5.0 V | 2.00 V | fast | sink array extracted | met |
| VCS current at the phase edges | `pulse` | 5 mA | 2.74 mA | tt | sink array extracted | met |
| Decision to bridge off | `pulse` | 1.5 cycles | 0.994 cycles | fast | sink array extracted | met |
| Bridge switch on-resistance | `hbridge` | 100 ohm | 52.7 ohm | slow | schematic | met |
| Lowest SINK voltage, cathodic end | `hbridge` | at least 0.8 V | 2.37 V | slow | schematic | met |
| Bridge gate-source voltage | `hbridge` | 5.5 V | 5.4995 V | fast | schematic | met |
| Level shifter delay | `hbridge` | 50 ns | 4.08 ns | slow | schematic | met |
| Bridge current bypassing the electrode at an edge | `hbridge` | 5 mA | 2.19 mA | fast | schematic | met |
| Bridge power-down current | `hbridge` | 150 nA | 61.9 nA | fast | schematic | met |
| VCS current with a switch on, stimulus removed | `hbridge` | 50 nA | 26.9 nA | fast | schematic | met |
| VCS current with SHORT and CATH both high | `hbridge` | 50 nA | 26.8 nA | fast | schematic | met |
| VCS current at the SHORT and CATH edge | `hbridge` | 5 mA | 0.89 mA | fast | schematic | met |
| Shifter nodes past their wells | `hbridge` | 300 mV | 239 mV | slow | schematic | met |
| Electrode current with VDD lost | `hbridge_rail` | 100 nA | 0.87 nA | fast, VCS 5.5 V | schematic | met |
| Electrode charge over VDD ramps and collapses | `hbridge_rail` | 0.0125 nC | 0.0002 nC | slow, VCS 5.5 V | schematic | met |
| Monitor MiM stress | `monitor` | 5.0 V | 2.55 V | fast | schematic | met |
| C_IN stress over rail ramps in every order | `monitor_rails` | 5.0 V | 2.59 V | fast, VDD 1.62 V, VCSS 5.5 V | schematic | met |
| Hold droop over 450 us, comparator idle in the window | `monitor` | 1 mV | 0.115 mV | slow | schematic | met |
| Held value over the real-time hold, comparator strobed at 1 MHz, reltol 1e-6 | `hold` | 1 mV | 0.02 mV | fast | schematic | met |
| Monitor tail headroom, largest droop | `monitor` | at least 0.3 V | 0.59 V | slow | schematic | met |
| Monitor saturation margin, largest droop | `monitor` | at least 50 mV | 179 mV | tt | schematic | met |
| Monitor gain error, largest droop | `monitor` | 5% | 0.31% | slow | schematic | met |
| Monitor time constant | `monitor_loop` | 50 ns | 36.1 ns | fast | schematic | met |
| Monitor and comparator offset, 3 sigma of 30 samples | `offset` | 12 mV | 6.52 mV | slow | schematic | met |
| Comparator kickback (stretch) | `offset` | reported | -0.11 to +0.45 mV | slow to tt and fast | schematic | reported |
| Monitor and comparator power-down | `monitor` | 70 nA | 5.2 nA | fast | schematic | met |

The sink array alone has its own configuration, `signoff/sink_array.toml`:
in the same CI run it ended `SIGNOFF PASS` (Magic DRC and the kit's
KLayout deck clean, Netgen LVS matched, capacitance extracted, 41,989 um2,
its layout fault caught by LVS).

The sequencer's direct stop and TSKIP came after that CI run. With them,
the sequencer bench (`tclsh bench/seq.tcl`), the flow (`tclsh
flow/run.tcl`) and the model (`signoff sim signoff/raivel.toml model
--corner C --out build/runs/model_C` at each corner) were run again on the
revision that added them, with these figures:

| Row | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| Sequencer bench, failed checks | 0 | 0 (one run) | | | RTL and model |
| Unknown outputs from reset, Icarus | 0 | 0 (one run) | | | RTL |
| Setup / hold slack, 5% derate | 0 ns | | 0.769 / 0.447 ns | 2.282 / 0.097 ns | OpenROAD, routed, 10 MHz |
| Violations after detailed routing | 0 | 0 | | | OpenROAD |
| Model against the transistors | 0.2 LSB | 0.034 LSB | 0.027 LSB | 0.019 LSB | model and extracted sink array |
| Model residual, one real-time pulse | 25 mV | 0.048 mV | 0.050 mV | 1.64 mV | model |
| Model residual after 1,000 pulses | reported | 0.049 mV | 0.051 mV | 1.67 mV | model |
| Model charge ratio, TSKIP 3 | | 1.0001 | 1.0001 | 1.0029 | model |
| Comparator decision delay, fitted | | 4.23 ns | 7.00 ns | 3.37 ns | comparator schematic |

The worst setup path is now CMP to ANOD against its own 3 ns. The model's
residual was 5.0 to 8.0 mV before: about one cycle of anodic charge came
from the stop on the edge after the strobe and 3.4 cycles from C_S's
coefficient, which TSKIP now takes out. The whole-circuit deck
(`bench/pulse.sp`) still wires the sequencer without TSKIP, so the `pulse`
rows above, the decision to bridge off among them, were not run with this
sequencer.

The pulse bench also prints the first pulse's residual (`residual_first_mv`)
and the C_DL voltage left after the idle gap with the short held
(`vdl_gap_mv`). An earlier scratch `signoff sim` run of the pulse at
typical (2026-12-21, not kept) read 4.2 mV of residual (charge ratio 1.009), with the schematic sink array and
its wire estimates, C_S as a charge-defined capacitor, the default abstol
and no wire estimates on the comparator's stack nodes. What moved the
figure to 12.6 mV (the judged anodic phase 0.6 us longer, CI run of commit
23b7b6d; 11.2 mV since the comparator's TAIL precharge) is not pinned
down. The design note on device bypass shows that it moves by a few
strobe steps with the solver's settings.

Longer sweeps, outside CI, with the commit and command of each case
(sink array extracted, other cells schematic):

- `runs/realtime.md` (`make realtime JOBS=3`, commit 9e56993): the whole
  circuit in real time (C_S 1 uF, C_DL 500 nF, 350 us phases, 1 MHz clock,
  TWAKE 20) at typical and fast, and the hold bench at fast. The second
  pulse leaves 9.79 mV on C_DL at typical and 7.98 mV at fast (charge ratio
  1.020 and 1.014), and the anodic phase ends 1.00 cycle after the deciding
  CMP edge. The held value moves by 0.02 mV over the real-time hold in the
  hold bench (reltol 1e-6), but by 3.54 and 1.04 mV in the real-time pulse,
  whose tolerances leave an error of that order on the floating hold node
  (pending, design notes). The model's own real-time residual at the same
  corners (CI run above) is 7.0 and 8.0 mV: 2.8 mV under the transistors
  at typical and the same at fast. The model leaves out the monitor's lag
  and the held value's movement, and the transistor figures carry the
  simulator's error on the hold node (a few millivolts). The first run of this
  target (`runs/realtime_first.md`, commit 84d73d2) measured the trip from
  the first CMP rise and read hundreds of cycles, which the design notes
  explain.
- `runs/r15_hold_attempts.md`: three real-time runs at fast with a larger
  hold capacitor before the cause was traced (6 pF brought the held value's
  change to 0.81 mV but raised the residual to 15.9 mV, and none was
  adopted), then the traced cause and three runs of the real-time pulse at
  a tighter abstol, which aborted.
- `runs/plots.md` (`make plots`, commit 9e56993; "-dirty" there because
  that clone's run records had just been rewritten by `make realtime`): the
  trim curves behind the datasheet's plot and its trim example. The trim spans -15.98% to +14.96% at slow, a
  little short of the nominal span (stretch rows, design notes).
- `runs/crossings_monitor.md`: the monitor's benches before and after its
  tail current was raised, at the sign-off corners and the crossings.
- `runs/variations.md` (`make variations JOBS=5`, commit 9e56993): the
  pulse at typical with another code, another electrode, both, FIRE inside
  the second pulse and reset in its anodic phase. Every case ran to the end
  with no abort. FIRE inside a pulse is ignored (11.2 mV, as without it).
  Code 40 leaves 7.0 mV. The 1 kohm, 20 nF electrode leaves 27.8 mV at
  code 63 and 17.5 mV at code 40 (charge ratio 1.022 to 1.023): the same
  charge error on a C_DL 2.5 times smaller, above the 25 mV that the
  specification sets for its own electrode. Reset at 150 us ends the
  anodic phase early, as the sequencer is meant to (259 mV, ratio 0.47),
  so the figures that rest on a trip are not measured there. The earlier
  records of these cases (`runs/variations_rerun.md` and the commit named
  in it) used the comparator before its TAIL precharge and a full-length
  first pulse.
- `runs/crossings.md` (`make crossings JOBS=3`): every block bench and the
  pulse at the crossings (slow and cold at VCS 5.5 V, fast and hot at
  1.62 V with VCS 4.5 V and 5.5 V, ss with low R and C, ff with high R and
  C). All 70 cases ran to the end. The pulse's residual is 7.2, 20.7,
  21.1, 15.0 and 10.1 mV there (charge ratio 1.016 to 1.038); its
  untrimmed amplitude misses 665 to 735 uA away from typical, which is
  why that row is held at typical. Two project rows missed: the monitor's time constant at ff with high R
  and C (50.8 ns against 50), now 46.1 ns with a larger tail current
  (`runs/crossings_monitor.md`), and the 3-sigma offset over three samples
  (-12.7 mV), which holds with 30 samples (-6.4 to +6.8 mV). The `dnl` cases say
  "no figure was printed" because that bench's figures come from its
  post script, which the recorder does not read; their rows are listed.

## Blocks

| Block | Cell | What it does |
|---|---|---|
| Reference | `ref` | Two-stage Miller op-amp holding a res_high_po string tap at VREF. TRIM[4:0] picks the tap (-16% at 0, 0% at 16, +15% at 31). PMOS copies feed IREF (44.4 uA), ICASC and IBIAS |
| Sink array | `sink_array` | 63 cascoded g5v0d10v5 units in binary groups, a master of four units and 16 dummies. A bit switches its group's cascode gates. Drawn in Magic (`layout/sink_array.tcl`), and every bench simulates its extracted netlist |
| H-bridge | `hbridge`, `level_shifter` | PA, PB, NA, NB g5v0d10v5 switches with VCS level shifters, SA and SB short switches. SHORT is gated by CATH and ANOD, and either NMOS bridge gate holds the short off. Each shifter's default, fed from SINK, turns its switches off when VDD is lost |
| Monitor | `monitor` | Folded-cascode capacitive-feedback amplifier with an LVT pair, gain 2 from VCSS through two 4 pF MiM capacitors in series, with reset, sample switch and C_H |
| Comparator | `comparator` | StrongARM latch sized for offset and an SR latch, strobed by CLK while CMP_EN is high. The set and reset inverters draw from the opposite output, so the SR latch moves only once the outputs have split. It returns to precharge a few ns after each decision, which keeps its kickback near 1 mV, and its TAIL is precharged to VDD with the pair's drains, so between strobes the pair holds a fixed charge on VHOLD |
| Sequencer | `raivel_seq` | Wake, cathodic phase with the monitor released TSKIP + 0.5 cycles in, sample, anodic phase to the comparator's trip, which drops ANOD within its strobe's cycle, short. TOUT flags an anodic phase ended by the timeout, EARLY_TRIP one ended before half of TCATH (a dead monitor or an open sense line) |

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
| CATH | TCATH + 2 | short opens, bridge cathodic for TCATH, monitor released TSKIP + 0.5 cycles after CATH rises |
| INTER | 100 | bridge off, VOUT sampled onto C_H, monitor reset, comparator armed |
| ANOD | to the trip | monitor released a cycle before the bridge turns on, bridge anodic until a strobe taken with the bridge on trips, or 1.25 x TCATH (TOUT). A trip drops ANOD within its strobe's cycle |
| bridge off | 1 after the trip's cycle | bridge and short both open |
| SHORT | 100 | short closed, charger on, then back to IDLE with the short held |

CODE, TCATH, TWAKE and TSKIP are latched when FIRE is accepted. TCATH is
clamped to 400, and TSKIP to TCATH - 1, so that the monitor is released at
least half a cycle before CATH falls.

The comparator's decision reaches ANOD through gates alone. CMP is set a few
ns after the rising strobe and held until the next one, so once the stop is
armed a high decision drops ANOD that long after its strobe (the SDC gives
the logic 3 ns of its own), and the state machine follows on the next edge,
as before. The stop is armed from the edge after the one that turns the
bridge on, and only on an edge where CMP still holds a low decision, so a level left high
from an earlier strobe can't cut ANOD for the few ns until the next decision
lands. A comparator stuck high therefore never arms it, and its pulse ends
through the registered path after two anodic cycles (EARLY_TRIP). After a
direct stop, CMP alone holds ANOD low until the registered ANOD falls on
the next edge. From the clock pin through the tree and that flop to the
gate takes under 2 ns with the slow library and under 1 ns with the fast
one (OpenSTA on the routed netlist and its SPEF), and the comparator takes
3.4 ns (fast) to 7.0 ns (slow) to decide in the model's fit, so ANOD can't
rise in between. The
stop needs a CMP that never pulses at a low decision.

TSKIP corrects for C_S's voltage coefficient. With C(V) = C0 (1 + k (V -
4.5 V)) the anodic phase runs lower on C_S's curve, and a linear droop
measure over-counts its charge by about -k times the cathodic droop. The
held droop leaves out the first TSKIP + 0.5 cycles of the cathodic phase,
and the SoC sets TSKIP = round(|k| x 11.1 uV x CODE x TCATH^2), where
11.1 uV is one LSB's droop over one clock period (11.1 uA x 1 us / 1 uF, or
0.1 us / 0.1 uF in the scaled test). The datasheet's -4%/V gives 3 at CODE
63 and TCATH 350, and -12%/V gives 10. The fixed half cycle centres the
strobe quantisation: the trip comes at the first strobe after the droops
match, so without it the anodic phase would run 0 to 1 strobe long. The
RST fall that starts the held droop comes from a falling-edge flop ORed
into the registered RST, so RST falls TSKIP whole cycles and then half a
cycle after the edge on which CATH rises. The anodic release stays on the
edge on which ANOD's state begins.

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
    make realtime     # the whole circuit in real time at tt and fast, and the hold bench, recorded in runs/realtime.md
    make plots        # the datasheet's plots in doc/ (after make realtime)
    make flow         # the sequencer through the OpenROAD flow, prints slack and violations

`signoff` is the project's sign-off tool and the project needs it. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and their symbols |
| `spice/` | the analog top level `raivel` |
| `rtl/` | the sequencer `raivel_seq` |
| `model/` | the real-number model `raivel_model`, its fit from block runs and its comparison with the transistors |
| `flow/` | the sequencer's OpenROAD set-up and its script |
| `bench/` | ngspice testbenches, one for each row group |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `layout/` | the Magic Tcl script of the sink array and its PNG script |
| `scripts/` | the recorder of the long sweeps, the datasheet's plot script, and the script that copies `ref` with a loop probe for `ref_loop` (run by `make netlist`) |
| `sweeps/` | configurations and cases of the runs outside CI (crossings, variations, real time, plots) |
| `runs/` | records of the long sweeps, with the commands that made them |
| `tests/` | the project's own tests, cases and planted faults |
| `doc/` | datasheet, design review, design notes and their plots |

## Continuous integration

`.ci/run` checks the tools, installs what is missing from Debian, and runs
`make test`: the sequencer bench and its count reader, the Tcl tests of our
own measurement code, then `signoff run` on every configuration in `signoff/`.

On a clean clone of commit 5cbf765 with an empty HOME on 8 cores,
`.ci/run` took 1,655 s (27.6 minutes, 2026-12-21) and exited 0, with both
configurations at `SIGNOFF PASS`, and nothing else ran on the machine. Of
that time:

| Stage | Wall time |
|---|---|
| build and own tests | under 1 minute |
| `signoff run signoff/raivel.toml`, clean run (spec check) | 1,504 s |
| its fault stage (three planted faults: `bias_copy_count` reran `active_current`, `cascode_bias_single` reran `model_agreement` at three corners, `decision_before_bridge` reran `sequencer_bench`, all caught) | 127 s |
| `signoff run signoff/sink_array.toml` (DRC, LVS, extraction, its layout fault) | 17 s |

The three whole-circuit pulse runs start about 4 minutes into the spec
check and take 16 to 18 minutes side by side, and the hold bench 15
minutes beside them. The first of the two pulses now runs a 100-cycle
cathodic phase (design notes, "Whole-circuit run time"). In the CI run of
commit 23b7b6d, with full-length first pulses and two real-time runs
sharing the machine, the pulse runs took 47 to 58 minutes and CI 72. A
pulse run alone still takes 17.0 minutes at typical, more than the 15
that the plan allows it, and three recorded attempts at a faster solver
setting (`runs/pulse_run_time.md`) were faster but wrong, so
`pulse_run_time` stays in `signoff/pending`.

