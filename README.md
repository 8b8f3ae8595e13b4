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
