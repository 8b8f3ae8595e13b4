Design notes
============

Each note is a failure met while designing, with its cause and the fix.
Figures are from the schematic unless a note says otherwise.

hbridge and level shifter
-------------------------

NB on-resistance at the anodic end
   NB read 91 ohm at typical and 101 ohm at ss, 0 C and VCS = 5.5 V with
   W/L of 300 (``hbridge`` bench). At the anodic end NB's gate drive is only
   the electrode drop plus what is left on C_DL, about 1.5 V, and its source
   sits near VCS - 1.5 V, so body effect is at its worst there. The cathodic
   end has about 0.5 V more drive. NA and NB were widened to W/L of 600,
   which gives 79 ohm at the worst crossing.

Gate overshoot at phase edges
   At the fast corner the largest Vgs read 5.88 V. EB rose 0.38 V above VCS
   when PA turned on about 1 ns before NB, because C_DL carries the floating
   EB with it. EA also dipped to -0.24 V when the short opened. The short's
   gate edges and the PMOS turn-on were slowed. EB now overshoots by about
   20 mV and EA dips to -0.13 V.

VCS peak at cathodic turn-on
   The VCS current read 5.04 mA at the fast corner, because PB charged EB
   from 0 V to VCS in about 2 ns. The VCS drivers of the shifter are now
   asymmetric (slow turn-on, fast turn-off), and the peak is 2.35 mA.

Core rail lost with C_S charged
   With VDD at 0 V the cross-coupled latch kept PB and NA on, and 746 uA
   kept flowing through the electrode (``hbridge_rail`` with the default
   removed). Each shifter now has a VCS-powered default that holds its
   switch off whenever IN is low, with or without VDD. The leak is now 2 to
   3 nA. It costs 1 to 2.4 uA from VCS while its switch is on, and nothing
   while off.

ref
---

Input pair without headroom
   A W8/L1 PMOS pair left the tail 0.22 V at 1.8 V and nothing at 1.62 V,
   because the pfet_01v8 threshold is near 1 V at long channel. A short and
   wide pair (L = 0.35 um) with a wide tail biased from its own diode fixed
   it.

Self-bias that cancelled itself
   The tail and the second-stage load were both copies of the pass gate, so
   their effects on the gate cancelled and the loop's DC return ratio came
   out negative (about -7700) with a sluggish transient. The tail bias now
   comes from a source-degenerated branch of about 92 kohm.

Compensation capacitor charged in power-down
   The Miller capacitor held 1.8 V while powered down, so at wake it pushed
   the first-stage output to -0.6 V and wake took 33 us. A series switch now
   opens it in power-down with its plate pulled to VSS. Wake is 0.8 to
   5.9 us over the corners (``wake`` bench).

Master of four units
   The plan had a single master unit fed with 11.11 uA. A master 3 sigma low
   would raise every unit by 4.7%, past the lowest trim code, so the master
   is four cascoded units and IREF is 44.44 uA at TRIM = 16.

Loop probe
   ``ref`` contains a 0 V source in series with the sense path (VLOOP) so
   that ``ref_loop`` can break the whole loop with Tian's method. It carries
   no current in operation. It is the one ideal element inside a leaf, and
   the layout will draw it as a wire.

sink_array
----------

DNL sweep on false operating points
   The first DNL bench stepped the code in a DC sweep. At the slow corner a
   code step that flips half the array fell back on source stepping and
   landed on false points (code 56 read 569 uA instead of about 541 uA),
   which gave a false DNL of up to 3.7 LSB. More Newton iterations cured it
   but took 3 minutes a run. The code now counts up in a transient, 2 us a
   code, and each current is read at the end of its slot. A run takes about
   16 s, and the nominal DNL at typical is 0.087 LSB.

Saturation probe on SINK
   A probe transistor for the Vdsat reading had its drain on SINK, which
   added current to full scale and moved the chosen trim code. It now has
   its own source.

monitor and comparator
----------------------

PMOS pair at 0.6 V common mode
   A pair at L = 0.5 um needed about 1.0 V of gate drive, which left no room
   for the tail at 1.62 V. The pair is now L = 0.18 um (0.74 V at ss and
   0 C) with a wide tail.

Tail current a third of its design value
   A 1 um wide PMOS diode mirrored into a 20 um tail gave 6 uA instead of
   20 uA, because of the narrow-width threshold shift. Every ratioed mirror
   now uses equal finger widths.

Wrong decisions at default tolerance
   A 5 mV input at 1.25 V common mode resolved the wrong way with ngspice's
   default tolerance. The comparator decks use reltol = 1e-4.

Slow comparator at the slow corner
   A regular nfet_01v8 input pair took the whole 50 ns half period to
   decide at ss with 0.55 V common mode. The pair is nfet_01v8_lvt, which
   decides in 5 to 7 ns.

Comparator leakage in power-down
   The off short-channel PMOS leaked about 27 nA/um at ff and 70 C, 208 nA
   in all. Those PMOS are now L = 0.35 um and the tail L = 0.5 um, which
   leaves 1.3 nA.

Floating C_IN mid node
   C_IN is two 4 pF capacitors in series so that neither sees more than
   half of VCS with the core rail lost. Their mid node has no DC path, so
   the operating point is singular. Every deck that holds the monitor sets
   the node with ``.ic``. The cell has no leakage path there on purpose,
   because any path to a rail would pull the node towards that rail.

SR latch inverters skewed the wrong way
   The inverters between the StrongARM outputs and the SR latch had a
   strong PMOS and a weak NMOS, which puts their threshold high. Both
   outputs fall together at the start of each decision, so both inverters
   could set and reset the latch at once. They now have a strong NMOS and a
   weak, long PMOS, so only the side that has decided crosses the
   threshold.

Early anodic stop in the whole circuit
   The first whole-circuit runs at typical (``pulse`` bench, signoff sim) stopped the anodic phase after
   27 to 29 us of the expected 35 us (charge ratio 0.76 to 0.80, residual
   about 100 mV). The comparator went high with VOUT 166 mV below VHOLD. A
   scratch deck of the comparator alone (not kept in the repository) showed
   the cause: at reltol 5e-4 and above, Newton
   settles the latch on the wrong side within the first strobe, while at
   3e-4 and below it decides correctly to within one strobe step. The pulse
   deck now runs at reltol 2e-4. At 1e-4 the step collapsed at the first
   bridge edge (timestep too small), so 2e-4 is the setting that serves
   both.

Whole-circuit run time
   Two scaled pulses take 270 us of simulated time with a 10 MHz clock,
   about 36 time points a clock period and 500 transistors. The first run
   did not finish in 20 minutes. XSPICE devices cut ngspice's trtol to 1,
   so the deck sets xtrtol = 7, its print step is 50 ns, and the logic
   buffers have their own supply so that their edges do not disturb the
   analog rail. That brought a run to 15 minutes at typical, and the tighter
   reltol of the note above took it back to about 30 minutes, three times
   the 10 minutes that the plan allowed.

Sample window too short at the slow corner
   At the slow corner the first pulse stopped its anodic phase after
   29.4 us and left -71 mV on C_DL, although the comparator tripped within
   1 mV of VHOLD. VHOLD itself was 73 mV low: the sample switch, a small
   transmission gate at about 1.0 V with 1.62 V of gate drive at 0 C,
   charges C_H with a time constant near 330 ns, and SAMPLE was high for
   only four cycles (400 ns in the scaled test). At typical the same
   window left VHOLD 18 mV low on the first pulse. SAMPLE now stays high
   for 30 cycles of INTER, followed by the monitor reset and CMP_EN, so C_H
   settles to well under 1 mV.
