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
   removed). Each shifter then got a VCS-powered default (a 20 um long
   PMOS pulling a node IDLE to VCS whenever IN was low) that held its
   switch off with or without VDD. That default is replaced, see the next
   two notes.

Timestep too small at a bridge edge
   The whole-circuit pulse aborted at the first cathodic edge at the fast
   corner with VDD at 1.62 V and VCS at 5.5 V, and at typical with other
   FIRE and reset waveforms. The old default's node IDLE had no driver
   while IN rose, and the gate-drain capacitance of the 20 um long PMOS
   lifted it about 1 V above VCS, past the device's own well. In that
   region the kit's BSIM4 body capacitance is negative, and with
   rbodymod = 1 the internal body node has an unstable mode, so whether a
   run survived depended on the step size at that moment. The default
   device is now short (L = 1 um) and sits on SINK, and IDLE is driven in
   both states, so no node of the shifter can pass its well. The same deck
   now runs to the end at that crossing (pulse run of 2026-12-21, fast,
   1.62 V, 5.5 V, schematic: residual 6.9 mV).

Default drew from the stimulus rail
   The old default drew 1 to 2.4 uA from VCS while its switch was on, and
   all that VCS feeds besides the electrode enters the droop. A
   VCS-powered default that senses the loss of VDD cannot be free of
   static current: it is a latch, and losing VDD removes its only input.
   The default's PMOS now takes its current from SINK, so while VDD is
   present it draws nothing from VCS in either state, and whatever it
   draws with VDD lost is electrode current that the droop counts like the
   stimulus. When VDD goes with the bridge on, SINK still sits above 2 V,
   IDLE rises, and MN7 flips the latch. A new NMOS (MN8, gate XB) then
   holds X low, because without it X floated up after IDLE decayed and
   the first output inverter drew up to 1.7 uA from VCS (``hbridge_rail``
   at the fast corner). The ``hbridge`` bench now reads 0.6 to 27 nA from
   VCS with either phase on and the stimulus removed, all of it leakage.

Shifter nodes kicked below VSS
   With the bench charger fixed and the C_S model mended, the pulse at the
   slow corner still aborted at 60 us, at the end of the first cathodic
   phase. A scratch run over that window showed XB of the cathodic shifter
   0.65 V below VSS when CATH fell: the gate charge of MN1 (W = 6 um) landed
   on a node of a few fF that MN1 had just released, the same negative body
   capacitance region as the old default. MN1 and MN2 are now W = 2 um,
   which still overpowers MP1 and MP2 at 1.62 V against 5.5 V, and a 4 um^2
   PMOS gate capacitor on X and on XB, at full value while its node is low,
   halves the step. The ``hbridge`` bench now prints the largest step of X,
   XB and IDLE past VSS or VCS (row ``shifter_well_excursion``, at most
   300 mV): 165 to 239 mV over the corners in the CI run of commit
   19baa59, against 438 to 569 mV in scratch ``hbridge`` runs before the
   change, with the shifter delay at 3.2 to 4.1 ns.

Short and bridge together
   Nothing kept the short open if SHORT and CATH were both high, which
   connects VCS through PB, EB and SB. SHORT is now gated in the core
   domain by CATH and ANOD, and either NMOS bridge gate at VCS pulls the
   short's gate low through MIA or MIB whatever the core rail does. The
   second path also covers a rail ramp with SHORT requested while a
   shifter is still undefined.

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
   The sense path of ``ref`` is one net, FB, from the last switches of the
   tap tree (XMS4) and their wire estimate CW2 to the gate of the op-amp
   input XM2, and the leaf holds no ideal element. The ``ref_loop`` bench
   breaks the whole loop with Tian's method in a copy of the leaf:
   ``make netlist`` runs ``scripts/ref_probed.tcl`` on
   ``build/netlist/ref.spice`` and writes ``ref_probed`` to
   ``build/netlist/ref_probed.spice``. In the copy the tap side is renamed
   FBT, XM2's gate stays on FB, and the 0 V source ``VLOOP FBT FB 0`` joins
   them. The script stops with an error if FB reaches anything else (a port,
   another node of XM2, a new device), because it can't tell which side of
   the break such a device belongs to. Only ``ref_loop`` includes the copy.
   Every other bench and the top level simulate ``ref`` from the library.

   VLOOP used to sit in the leaf. It carried only XM2's gate current, about
   1 pA, and in the whole-circuit transient that branch could not meet an
   absolute tolerance below 0.1 nA. The real-time pulse aborted at abstol
   10 pA and 1 pA with "Timestep too small" at
   ``v.xdut.xref.vloop#branch`` (``runs/r15_hold_attempts.md``). Moving
   the probe out removes that branch. The pulse deck still holds its own
   VCS ammeter, and it was not run at a tighter abstol after the change.

   The copy is the same circuit as the old leaf. ``ref_loop`` printed the
   same figures before and after the change to every digit (``signoff sim``
   at each corner, schematic ``ref``, extracted sink array), with pm_deg
   73.266, 75.507 and 69.989 deg at tt, slow and fast, and 66.726 and
   72.542 deg at fast with TRIM 0 and 31. At tt the trim bench (with its 30
   samples), wake and the model's fit moved by under 1e-7 of their figures.
   Start-up moved by 20 to 40 ps (1.423756 to 1.423776 us at TRIM 16,
   1.392026 to 1.392066 us at TRIM 31). A scratch run with the reference
   instance left in the shared rig moved the same, so this comes from the
   solver no longer carrying VLOOP's branch, not from the benches.

   Note that signoff does not know that ``ref_probed`` is ``ref``. It
   reports ``ref_loop`` on its configured netlists, and the copy is always
   made from the schematic netlist, so a drawn ``ref`` would need the
   script run on its extracted netlist as well. The planted fault
   ``cascode_bias_single`` quoted the VLOOP line as context, and its patch
   was regenerated.

Trimmed full scale beyond the trim range with mismatch
   At the slow corner the nominal full scale needs code 29 of 31, and with
   mismatch 2 of 90 samples ran out of codes (2.23%, row
   ``fs_trimmed_mismatch``). We ran the trim bench with the mismatch of one
   group of devices left on at a time (30 samples at tt, schematic). Of the
   1.87% sigma of the pre-trim error the PMOS copies took 1.33%, the op-amp
   offset 0.63%, the master of four units 0.62%, the string 0.15% and the
   array units 0.13%. The copy units are now 4/4 instead of 2/2 (same W/L,
   so no headroom is lost), the input pair 80/0.35 and the first-stage load
   2/4 with M6 at 16/4. The sigma is now 0.85 to 1.03% and the worst trimmed
   sample 0.63% (fast). Units of 6/6 left 55 degrees of phase margin at the
   fast corner, so they were not kept.

False trim codes from the transient fallback
   With the larger copies, 4 of 30 samples of the trim bench at the slow
   corner chose a code that missed by 2.35 to 3.42%. In each the operating
   point had failed Newton, gmin and source stepping, and ngspice's
   transient stood in for it. The bench's nodesets were typical values at
   1.8 V, so PG started 0.2 V off at 1.62 V. The nodesets now follow the
   supply and the chosen tap, and every operating point of the reference
   benches converges without stepping.

Start-up time that could read low
   The start-up figure was clamped at 0 and taken at the last fall of the
   2% error, so a current that left the band again at the end of the run
   still read as settled. The settling measurement shared by ``wake`` and
   ``startup`` now refuses a run that ends outside the band, and reads 0
   only when the current is inside the band at the supply crossing and
   stays there.

Mismatch samples follow the netlist order
   The kit draws each device's mismatch in netlist order, so the redrawn
   ``ref`` (the same devices and nets) gave new samples with the same seeds.
   The tt sigma of the pre-trim error moved from 1.68% to 1.87%. Sample
   figures compare only between runs of the same netlists.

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

sink_array layout
-----------------

Latch-up distance in the cascodes
   With two-finger cascodes the diffusion is 18 um tall, and Magic's LU.2
   rule flagged 252 points more than 15 um above the tap strip under the
   row. Every slot between transistors now holds a contacted tap stripe as
   tall as its neighbours.

HV implant gap between unit and cascode
   A 1.0 um slot left the HVNTM shapes of a unit and its cascode 0.63 um
   apart, under the 0.7 um of hvntm.2 in both decks. The slot is 1.2 um.

Tap slivers from the cell pitch
   The cell pitch was rounded up to the grid, which left 5 nm gaps in the
   tap strip between cells (difftap.3). The padding now widens the first
   slot of the next cell, and the tap stripe widens with it. The same change
   cleared hvi.2a errors when the master is narrower than a unit, as seen
   with a master of W 7, L 2.5 against units of W 5, L 3.2.

Dropped via cuts
   Magic writes no via1 cut into a region narrower than 0.26 um. A slot
   centre off the 5 nm grid gave six 0.255 um regions on the body stubs of
   the row-end dummies, and LVS still matched because those dummies reach
   VSS elsewhere. Centres are snapped to the grid, and the layout script
   stops on any complaint of Magic's GDS output.

UMM in two pieces
   With the master as a 2 by 2 block, UMM had a track in two rows and no
   spine, so LVS saw two masters of two units. UMM has a spine now, and the
   script stops when a net with tracks in several rows has none.

Simulation time of the extracted array
   Six-finger cascodes and a full ring of dummies gave 810 extracted
   devices, and a DNL run took about four times as long as on the
   schematic. Two-finger cascodes and a dummy at each end of every row give
   292 devices and about 1.7 times the schematic's time.

monitor and comparator
----------------------

No room for the tail at the slow corner
   The first cut's pair (pfet_01v8, L = 0.18 um) needed 0.86 V of gate drive at
   ss and 0 C, which left 0.16 V across the tail at VDD = 1.62 V, and its first
   cascode sat in triode because each load diode carried 10.7 uA instead of
   4 uA (see the next note). The pair is now pfet_01v8_lvt, W = 60 um and
   L = 0.35 um in six fingers, at 0.55 V of gate drive, and the mirror loads
   are LVT too. Over a 350 mV droop at the slow corner the tail keeps 0.60 V
   and every tail, sink, cascode and load device keeps at least 181 mV above
   its saturation voltage (monitor run of 2026-12-21, slow, schematic).

Tail current a third of its design value
   A 1 um wide PMOS diode mirrored into a 20 um tail gave 6 uA instead of
   20 uA, because of the narrow-width threshold shift. Every ratioed mirror
   now uses equal finger widths.

Mirror ratios set by the finger count
   With nf above 1 the kit's nfet_01v8 does not scale with its finger count.
   At L = 2 um a W = 5 um, nf = 5 device carried 3.7 times and a W = 8 um,
   nf = 8 device 9.3 times the current of a W = 1 um, nf = 1 device (tt). The
   first cut's sinks therefore carried 21 to 26 uA instead of 16 uA. Every
   ratioed device in the monitor is now a count of identical single-finger
   units (W = 1 um, L = 2 um NMOS and W = 1 um, L = 1 um PMOS at 1 uA each),
   set with mult, which also scales the mismatch with the count.

Comparator offset set by its latch
   The offset bench's 30 samples had a sigma of 5.5 to 6.8 mV. The comparator
   alone (a scratch bisection deck, 30 seeds) had 8.0 mV at 1.1 V common mode
   and 4.0 mV at 0.6 V at the slow corner, far above its input pair's 3.4 mV, so
   the minimum-size latch NMOS dominated. The pair is now 16 um^2
   (W = 16 um, L = 1 um), the latch NMOS 1 um^2 and the tail W = 1 um,
   L = 2 um, which limits the evaluation current so that the pair integrates
   in weak inversion with more gain before the latch fires. The offset
   bench now gives a sigma of 1.9 mV and a 3-sigma band of -6.3 to +5.3 mV
   at every corner (offset runs of 2026-12-21, schematic).

Kickback as an offset
   Equal capacitance on both comparator inputs does not cancel the kickback.
   The amplifier holds the average of VOUT while VHOLD floats, so at each
   decision VOUT sits off by the kick averaged over a clock period. With the
   larger pair the systematic trip error reached -9.1 mV at the slow corner
   with a 49 ns strobe, and -1.8 mV when a scratch copy of the offset deck
   cut the strobe to 9 ns. The comparator now ends its own evaluation: ARM
   falls as soon as SET or RESET rises and stays low until CLK falls, so the
   latch is back in precharge a few ns after each decision. The systematic
   error was -1.2 mV at tt and slow and -1.8 mV at fast (it was -2.9 to
   -4.0 mV), including up to 0.56 mV of strobe step. With TAIL precharged
   between strobes (note on the held value below) it is -0.11 to +0.45 mV
   (CI run of commit 5cbf765).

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

C_IN mid node without a DC level
   The mid node of C_IN has no DC path, so each deck sets it with .ic, and
   a pulse deck whose C_S started below VCS read 5.10 V across the inner
   half at the fast corner with VDD at 1.62 V and VCS at 5.5 V. We first
   tied CMID to VDD while RST was high, through a thick-oxide PMOS
   (W = 0.42 um, L = 20 um) whose well and gate followed the higher of VDD
   and CMID. That raised the stress on the outer half to 4.56 V (it carries
   VCSS - VDD in operation), and in a fine-step scratch run of the pulse at
   the fast corner with VDD at 1.62 V the switched well dipped 0.16 V below
   its p+ terminals within the first clock edge, the start of the mechanism
   that broke the old level shifter default. The pulse runs of that time
   also had a faulty C_S model (see "whole circuit"), so the aborts could
   not be pinned on the switch, but we removed it rather than keep a node
   that can pass its well. CMID touches only MiM plates, so no junction can
   clamp it, and its charge is set by the rails alone: ``monitor_rails``
   ramps and collapses them in every order from 0 V and finds at most
   2.59 V across either half (fast, VDD 1.62 V, VCSS 5.5 V, schematic).
   Every deck's .ic matches its own starting rails.

Hold droop read while the comparator settled
   With the larger comparator pair VHOLD rose by 0.85 mV in the 50 us after
   the monitor bench's kickback strobes, while the comparator's floating tail
   node settled, and the bench read that as hold droop. Its hold window now
   starts 58 us after the last strobe, and the droop over 450 us is 0.02 to
   0.07 mV. The same floating tail later turned out to move the held value
   in the real-time hold, and TAIL is now precharged (note on the held value
   below).

SR latch inverters skewed the wrong way
   The inverters between the StrongARM outputs and the SR latch had a
   strong PMOS and a weak NMOS, which puts their threshold high. Both
   outputs fall together at the start of each decision, so both inverters
   could set and reset the latch at once. They now have a strong NMOS and a
   weak, long PMOS, so only the side that has decided crosses the
   threshold.

CMP pulses from the solver
   In the real-time pulse CMP rose for about 3 ns at some strobes whose
   decision was low (note "The deciding CMP edge in real time"), and a
   bridge gated by CMP itself would end the anodic phase there. The
   comparator bench (``bench/comparator.sp``) strobes the comparator alone,
   with the monitor's output impedance on INP, a sampled 2 pF hold node on
   INN and a sequencer input on CMP, over 16 input windows at 10 MHz and
   1 MHz. With steps of up to half a strobe period, which the whole-circuit
   deck takes (its print step sets its largest step), the bench read 6
   pulses at tt, none at slow and 1 at fast on the comparator of commit
   63752a1, all at 1 MHz. In each one the output latch jumped to its other
   state (set in a low window, reset in a high one) within the 0.3 to 0.4 ns
   step after the clock source's edge began, while SET and RESET sat at 0 V
   and OUTM and OUTP at VDD. The strobe's own decision restored it 3 to 5 ns
   later. With steps capped at a twentieth of a period the same bench reads
   no pulse at any corner. A ramp deck at the whole-circuit tolerances
   (reltol 2e-4, abstol 0.1 nA, KLU, steps up to 500 ns at 1 MHz) flipped
   the latch with VOUT 0.36 to 0.41 V below VHOLD, within the range of the
   real-time pulses, and a 10 ns step limit in the same deck removed the
   flips. The pulses come from the solver, like the latch flips in the note
   on the breakpoint-free clock.

   The outputs falling together did not reach the set and reset inverters.
   In 1 MHz ramp decks through the trip point (10 ns step limit) the losing
   output fell to no less than 1.15 V at tt and 0.96 V at slow with 0.2 mV
   at the inputs, against inverter thresholds of 0.67 and 0.63 V (DC
   sweeps). It falls further as the input nears the trip point, so a
   metastable decision could still move both. The set and reset PMOS now
   take their current from the opposite output instead of VDD (MSETP's
   source on OUTP, MRSTP's on OUTM). SET can then rise only when OUTP stands
   a PMOS threshold above OUTM, whatever level the two reach together, and
   the skew of the note above is no longer needed, so both devices of each
   inverter are 0.84 um wide (the PMOS at L 0.35 for leakage). The decision
   time at 4 mV went from 10.11 to 9.54 ns at tt, from 14.68 to 14.21 ns at
   slow and from 7.88 to 7.28 ns at fast, and the bench reads no pulse and
   no wrong window at any corner (comparator runs of 2026-12-22, schematic).
   The other figures of the block stay where they were. The offset bench's
   3-sigma band is -5.9 to +5.8 mV at tt, -5.8 to +6.5 mV at slow and -5.5
   to +6.2 mV at fast, with a systematic error of +0.45, -0.11 and -0.11 mV.
   The power-down current of monitor and comparator is 5.2 nA at fast, and
   the hold bench reads a change of 0.005 mV in the held value at fast
   (offset, monitor and hold runs of 2026-12-22, schematic).

   The new stage does not stop the solver's flips. With steps of half a
   period the bench reads 6, 0 and 5 pulses at tt, slow and fast. Two other
   stages were tried in scratch runs and not kept. Detectors of the opposite
   output above a high threshold (an LVT inverter, W 1 L 1 against
   W 0.42 L 4, gating a NOR) loaded OUTM and OUTP and added 5.6 ns at tt and
   7.4 ns at slow. Wire estimates of 5 fF on Q and QB, with the new stage,
   still left one flip at fast in an earlier version of the bench and three
   each at tt and slow in the ramp deck at the whole-circuit tolerances. A
   deck that reads CMP edges, such as one with the bridge gated by CMP, must
   therefore cap its step around the clock edges as the comparator bench
   does. What that costs the whole-circuit deck was not measured.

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
   the 10 minutes that the plan allowed. The first pulse, which only sets
   up the state that the judged second one meets, now runs a cathodic
   phase of 100 cycles instead of 350, which takes 50 us (500 clock
   periods) out of the run. With the comparator as it then was, the judged
   pulse's residual at typical stayed within 0.003 mV (12.569 mV in a
   scratch run on 2026-12-21, against 12.566 mV in the CI run of commit
   23b7b6d).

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

Time constant at fast transistors with high capacitance
   At the crossing of ff with high R and C (1.98 V, 70 C) the amplify time
   constant read 50.8 ns against the 50 ns of its row (``monitor_loop``),
   with 40.7 ns at the worst sign-off corner. The step response there is a
   single pole (51 ns over the whole tail in a scratch run with 0.1 ns
   steps), so the bench's 20 ns steps are not the cause. Nearly all of the
   amplifier's load is MiM, which is 11.5% above nominal at its high corner,
   so the time constant rises by about a quarter from the fast corner (low
   C) to this crossing. At 70 C the pair, at 11 uA a side, gave only
   166 uS (gm/Id of 15 per volt). The bench feeds IBIAS from a fixed 10 uA,
   so the resistor corner plays no part. The tail is now 26 units and each
   sink 16, so each side of the pair carries 13 uA and the cascodes keep
   their 3 uA. The time constant is now 46.1 ns at that crossing and 34.8
   to 36.1 ns at the sign-off corners, for 3.9 uA more active current
   (111.8 uA at typical) and 0.5 deg less phase margin (61.7 deg at slow).
   We also tried a 90 um pair at the old currents in a scratch run. It gave
   49.0 ns, because the wider pair gains little gm/Id and adds gate
   capacitance (monitor_loop runs of 2026-12-21, schematic).

Offset band from three samples
   The crossings' sweep runs three mismatch samples, and the 3-sigma band of
   the offset read -12.7 to +11.6 mV at slow with VCS at 5.5 V and at both
   fast crossings at 1.62 V. Those three samples are -3.9, -1.7 and +3.9 mV,
   so their sigma comes out near 4 mV where thirty samples give about 2 mV.
   With the row's 30 samples the band at those crossings is -6.4 to
   +6.7 mV, like the -6.2 to +6.3 mV of the sign-off corners, so the
   circuit needed no change for it. With the larger tail of the note above
   the bands are -6.4 to +6.8 mV and -6.1 to +6.3 mV (offset runs of
   2026-12-21, schematic).

raivel_seq
----------

Stale CMP at the arming edge
   The first cut of the direct stop gated ANOD with CMP and the registered
   arming flag alone. A high left on CMP by the strobe that turns the bridge
   on is still there when the flag rises on the next edge, until that
   edge's own decision lands a few ns later, so ANOD dropped for that long.
   The sequencer bench's stale-level case, with the model's 5 ns comparator
   delay, counted four ANOD changes instead of two (run on a modified copy
   of the RTL). The gate now opens only on an edge where CMP held a low
   decision at the falling edge before. A comparator stuck high never arms
   it, and its pulse still ends through the registered path two cycles in.

Max delay on the stop path
   A set_max_delay of 3 ns from CMP to ANOD read -82 ns of slack in a
   scratch OpenSTA run on two gates, because OpenSTA counts CMP's 25 ns
   input delay and ANOD's 60 ns output delay on a max delay path too. The
   SDC adds both back to the 3 ns.

Model residual taken for the wrong unit
   With TSKIP and the direct stop, the model's real-time residual at typical
   read 0.048 mV (``signoff sim ... model --corner tt``), and signoff
   refused it as a figure that seemed not to be printed in mV. It is in mV
   and sits far under a strobe step by chance, so the model bench lists it
   under ``as_printed``, as the pulse bench does its own.

whole circuit
-------------

Charger off at the operating point
   The sequencer's outputs are all low at the operating point, CHG_EN
   included, so the bench charger was open and C_S sat wherever leakage left
   it (3.84 V instead of 4.5 V at the slow corner). At the first steps the
   charger closed and drove about 100 mA into C_S. The bench now holds the
   charger on for the first 0.5 us, so C_S starts at VCS and the .ic of
   C_IN's mid node agrees with it.

Storage capacitor model
   The voltage coefficient of C_S was first a charge-defined capacitor
   (q = ...) and then C0 with a source adding k (V - 4.5 V) times C0's own
   current, read through a 0 V ammeter. Both put C_S's current among the
   unknowns, and the pulse aborted with "timestep too small" at 20 ns to
   6 us at several corners, at trouble nodes named after other 0 V sources.
   A scratch run of the pulse at the slow corner with 1 ns steps aborted at
   0.87 us with the ammeter and ran through with a plain C_S or with C0 plus
   a source whose current is ddt of the coefficient part's charge, which the
   bench now uses (its charge agrees with the closed form to 63 uV in 1 V of
   droop).

Sine clock and looser time steps
   A sine clock into the clock buffer halves the time points (no
   breakpoints at the source's corners), and trtol = 12 halves them again.
   Either one let the StrongARM decide the wrong way: the anodic phase
   ended after 0.6 to 0.9 us with 480 mV at the comparator's inputs
   (scratch pulse runs at typical, schematic). Both were dropped. Device
   bypass with KLU cut the load time by about a third in a 10 us scratch
   run, but the one full pulse run with it aborted at 4.8 us (with the
   ammeter C_S model of the note above); its second trial is the note
   "Device bypass moves the residual" below. The deck keeps KLU alone.

Breakpoint-free clock
   A pulse source puts four breakpoints in every clock period, and ngspice
   restarts its step small after each one: about 57 time points a period
   (scratch run of the first 30 us of the pulse at typical, 17,200
   accepted points, 244 s with device bypass). A clock of the same edges
   made as 0.9 V (1 + tanh(17.5 sin(2 pi f t))), with no breakpoints, took
   4,500 points and 42 s. But the full pulse then ended its first anodic
   phase after 0.2 to 2.1 us, with trapezoidal integration, with Gear, with
   trapezoidal damping (xmu 0.49 and 0.45), with and without bypass (five
   scratch runs at typical, schematic; a sixth, Gear without bypass, was
   stopped unfinished). The comparator's output latch
   (Q, QB) flipped to the set state within one time step of 2.5 to 5 ns
   while every other node stood still. A scratch deck of the comparator
   alone, strobed with 480 mV at its inputs, repeats it: its latch flips
   with the tanh clock, with a 10 ns pulse edge, and with breakpoints at
   the rising edges only, but not with 2 ns or 0.5 ns pulse edges, and not
   with the tanh clock at a 0.1 ns maximum step. The flips are numerical,
   so the deck keeps the pulse clock.

Device bypass moves the residual
   With the pulse clock, device bypass (``.option bypass=1``) cut the load
   time by about a quarter (325 s to 244 s for the first 30 us, scratch).
   The full pulse at typical with it ended the judged anodic phase four
   strobes later than without it (36.3 us against 35.9 us) and read
   18.1 mV of residual against 12.6 mV (scratch runs of the same deck,
   extracted sink array). Bypass reuses a device's last evaluation while
   its terminals move less than the tolerances; where that error enters
   the trip was not traced (the monitor's capacitive nodes, which
   integrate, are the first suspect). The deck does not use it.

Electrode current read through a fixed 2 kohm
   The pulse bench divided the R_S voltage by 2 kohm even when the
   variations set R_S to 1 kohm, so those cases read half the cathodic
   current (350 uA at full scale, runs/variations_rerun.md). Residual and
   charge ratio do not use that figure. The bench now takes R_S from its
   parameter (.csparam); the variations were not run again after it.

Step collapse in the interphase
   With the causes above removed, the pulse still aborted in the interphase
   of the first pulse (58 to 66 us) at one corner or another, also with the
   first cut's comparator in place, each time at the branch current of a
   0 V source that carries only gate current (the ref's loop probe, the VCS
   ammeter). Those currents sit near 1 pA, so at the default abstol of 1 pA
   their convergence check failed at every step after a clock edge. No
   device node passed its well in those windows (scratch runs with the
   well check of the shifter note). The deck now uses abstol = 0.1 nA, far
   below any current that it judges, and the three cases that had aborted
   (slow and fast with the final comparator, typical with the first cut's)
   ran through the interphase. The comparator's stack nodes also got their
   wire estimates (2 fF each), which they lacked.


The deciding CMP edge in real time
   The first real-time run (``runs/realtime_first.md``, commit 84d73d2) read
   352 and 223 cycles from the trip to the bridge turning off at typical and
   fast, against about one in the scaled pulse. The bench took the first CMP
   rise after the anodic phase began, and in real time CMP rises for about
   3 ns at some strobes whose decision is low (23 of 357 at typical and 11
   of 356 at fast before the deciding one, with VOUT 0.25 to 0.47 V below
   VHOLD, from the waveforms of the run in ``runs/realtime.md``). They come
   from the solver, not from the circuit (note "CMP pulses from the
   solver"). The sequencer reads CMP only on the falling edge, half a cycle
   later, so it ignores them. The bench now takes the last CMP rise, which
   is the decision that ends the phase, and reads 1.00 cycles in real time
   at typical and fast (``runs/realtime.md``). A block that used CMP
   without the clock would see the pulses in that deck.

Held value in the real-time hold
   The real-time pulse read a rise of 2.5 mV at typical and 2.3 mV at fast
   in VHOLD from the sample to the strobe before the trip (the record of
   commit 23b7b6d, since replaced in ``runs/realtime.md``), against the
   1 mV of finding R15.
   A block bench of monitor, hold and comparator in real time
   (``bench/hold.sp``, fast corner, scratch runs on 2026-12-21) traced two
   causes.

   The first was in the circuit. Between strobes the StrongARM's TAIL
   floated: each evaluation left it near VSS, and the pair, off with its
   drains precharged, charged it back up in weak inversion, to 0.94 V when
   idle but only to about 0.87 V within a 1 us period, and less when VOUT
   was far below VHOLD, since TAIL follows the higher input. The pair's
   gate charge follows TAIL through about 2% of coupling, so VHOLD at quiet
   instants moved with the comparator's state: -0.50 mV once the monitor
   reset dropped VOUT, and -1.09 mV in all from the end of the sample to the
   decision. Fix: a minimum PMOS (MPRET) precharges TAIL to VDD with XP and
   XN, so between strobes, and while CMP_EN is low, the pair is off with
   every terminal at a fixed voltage. The same bench then reads +0.02 mV.
   The systematic trip error of the offset bench moved from -1.23 mV to
   +0.45 mV at typical (row ``comparator_kickback``, CI runs of commits
   23b7b6d and 5cbf765).

   The second was the simulator. Every strobe drives a few hundred uA into
   the pair's gate capacitance for about 2 ns, and the floating hold node
   keeps its charge only to within the Newton tolerance on those currents.
   With the precharge in, the block bench read +1.20 mV at reltol 1e-4,
   +0.49 mV at 1e-5 (chgtol 1e-16) and +0.02 mV at 1e-6 (chgtol 1e-17,
   abstol 1e-14). Without it: +0.87, -0.58 and -1.09 mV. The pulse deck
   runs at reltol 2e-4 and abstol 0.1 nA (notes above) over about 450
   strobes, so its ``hold_droop_mv`` carries an error of that order, and
   the earlier attempts with a larger C_H (``runs/r15_hold_attempts.md``),
   which cut it about as 1/C_H, fit that as well as a kick. With the
   precharge in, the real-time pulse reads 3.54 mV at typical and 1.04 mV
   at fast (``runs/realtime.md``, commit 9e56993), and the scaled pulse in
   CI 3.94, 1.09 and 2.37 mV at typical, fast and slow (commit 5cbf765;
   5.23, 7.18 and 3.51 mV before it, commit 23b7b6d), against the
   0.02 mV that the hold bench reads for the same circuit at reltol 1e-6.
   The residuals of both pulses carry an error of that order. Why the
   residual rose with C_H in the earlier runs was not traced. The pulse
   deck aborts at an abstol under 0.1 nA (``runs/r15_hold_attempts.md``),
   and reltol 1e-6 took the block bench ten times as long as 1e-4, so
   the hold is judged in CI by ``hold`` (row ``hold_strobed``) at reltol
   1e-6, and the real-time pulse's figure is recorded as it reads. The
   setting that holds the node's charge in the pulse deck came later (note
   "Held value moved by the voltage tolerance").

Trim span at the slow corner
   The trim's span at 27 C is -16.02% to +15.04% at typical and -16.11% to
   +15.21% at fast, but -15.98% to +14.96% at slow (``runs/plots.md``).
   The span is set by ratios of the string's taps, so sheet resistance
   alone would not move it. What shortens it at slow (the copies' error at
   other currents, or the op-amp's offset against a smaller tap voltage) was
   not traced. The trimmed full scale still lands within 0.51% of 700 uA at
   every corner and supply (CI run of commit 23b7b6d), which is what the
   span is for.

Storage capacitor's voltage coefficient
   The droop measures charge only for a linear C_S. With C(V) =
   C0 (1 + k (V - 4.5 V)) the anodic phase runs lower on the curve, where a
   class-II part has more capacitance, so equal droops leave about -k times
   the cathodic droop of extra anodic charge: 1% at the datasheet's -4%/V
   and 245 mV of droop, 2.9% at -12%/V, a slope that small-case class-II
   parts reach near 4.5 V (Maxim application note 5527, Temperature and
   Voltage Variation of Ceramic Capacitors). The design review's pulse at
   typical with C_S at -12%/V read 25.15 mV and a charge ratio of 1.051.
   We compared four corrections.

   * A trim of the monitor's anodic gain, C_F as a bank of MiM units.
     Steps of 0.25% of C_F's 1 pF are 2.5 fF, under the smallest MiM
     capacitor, and the switches add charge injection and leakage at the
     summing node.
   * A capacitor shared onto C_H after the sample, which scales the held
     droop. The units are as small, and its switch sits on the node whose
     charge sets the residual.
   * An estimate from the cathodic phase itself. The second half of one
     droop is smaller than the first by |k| dV^2 / 4 (dV the whole droop),
     so the target 5 D2 - 3 D1 (D1 and D2 the halves) is right to first
     order. It
     needs a second hold capacitor and a switched-capacitor combiner, and it
     multiplies every error of the half samples by up to eight.
   * Leaving the first cycles of the cathodic phase out of the held droop.
     N skipped cycles shrink the held droop by N / TCATH, which is the
     needed k dV when N = |k| dV TCATH, that is |k| x 11.1 uV x CODE x
     TCATH^2. It is digital and exact to a cycle, adds nothing to the
     monitor or the hold, and the SoC sets it from C_S's DC-bias curve,
     CODE and TCATH. Its step is a cycle (0.29% at TCATH 350, 1% at 100),
     but the correction itself falls as TCATH^2, so at short phases it is
     small too.

   We built the last one (TSKIP). The monitor is released TSKIP + 0.5
   cycles after CATH rises. The half cycle centres the strobe
   quantisation, because the stop comes at the first strobe after the
   droops match. The scaled pulse at typical with C_S at -4%/V reads a
   charge ratio of 1.0144 (7.04 mV) with TSKIP 0 and 1.0001 (0.05 mV) with
   the datasheet's TSKIP 3, and at -12%/V with TSKIP 10 it reads 1.0001,
   0.9972 and 1.0001 at typical, slow and fast (``runs/budget.md`` and
   ``runs/variations.md``, sink array extracted, other cells schematic).

Ideal hold that moved the trip by 10 mV
   The first budget run replaced the hold by an ideal sample onto 10 nF
   and a buffer driving the comparator's VHOLD input. Its pulse read
   11.2 mV at typical and 8.8 mV at slow, eight strobes later than the
   macro, with VOUT 10.6 mV above VHOLD at the quiet instant before the
   trip. The comparator's kick then landed on VOUT alone, where in the
   macro C_M and C_H take equal kicks that cancel. The ideal hold now feeds
   the comparator ideal copies of both VOUT and VHOLD, so its line holds
   the held value and the kickback together.

Latch flips in the real-time pulse
   With the direct stop, the first real-time pulse at typical read 17 short
   ANOD drops in its anodic phase and ngspice's Icarus bridge reported
   time reversals at the same instants (``make realtime`` at commit
   f4f6690, record not kept). Each was the solver flipping the
   comparator's output latch in a long step after a clock edge (note "CMP
   pulses from the solver"), which the direct stop now passes to the
   bridge. The real-time deck took steps of up to 242 ns against 24 ns in
   the scaled one. The pulse deck now caps the step at 50 ns at either
   scale, which is the default cap of the scaled deck, so its runs are
   unchanged.

Charge ratio without a budget
   The CI run of commit 5cbf765 read a charge ratio of 1.017 to 1.023 (the
   judged anodic phase 6 to 8 strobes long), and nothing said where it came
   from. The pulse bench now splits the anodic excess into lines by the
   windows that the monitor measures (cathodic from its release to the end
   of the sample, anodic from its release to VOUT's crossing of VHOLD), with
   C_S's own charge from its C(V) law, so that the lines add up to the
   excess exactly, and ``make budget`` runs the pulse at each corner with
   one source turned off at a time (``runs/budget.md``). Its first run, at
   typical with the direct stop and TSKIP 3 already in (reltol 2e-4,
   scratch, 2026-12-22), read in strobes: TSKIP and the half cycle -3.76,
   C_S's coefficient +3.33, the held value's change +2.89, C_S's charge
   against the electrode's +0.34, the monitor's lag +0.14 and the stop
   +0.07, so 3.04 strobes (charge ratio 1.0087). Every line but the held
   value had a design reason, and that one came from the solver (the last
   note).

VOUT's crossing read through a kick
   The first cut of the budget took VOUT's crossing of VHOLD from the
   waveforms. Two scratch pulse runs at typical (reltol 2e-4, 2026-12-22)
   with the same deciding strobe put the crossing 0.01 and 0.93 strobe
   before it, and moved the lag line from +0.14 to -0.66 strobe. Each strobe
   kicks VOUT and VHOLD for a few ns, and near the crossing a kick carried
   VOUT across VHOLD and back, once at the strobe's own edge and once 6 ns
   after the strobe before it. The bench now interpolates the crossing from
   the gap between VOUT and VHOLD at the two quiet instants (0.7 cycle after
   a strobe) before the deciding strobe, and prints no budget when that
   crossing does not fall within a cycle of the strobe.

Held value moved by the voltage tolerance
   With the direct stop and TSKIP in, the budget of the scaled pulse at
   typical (reltol 2e-4, scratch, 2026-12-22) still had 2.9 strobes of
   anodic charge from the held value's change, 3.9 mV from the sample to
   the decision, against 0.005 mV in the hold bench at reltol 1e-6. Scratch
   pulse runs at tighter reltol (abstol 1 pA once the loop probe and the
   VCS ammeter were gone) read 0.85 mV at 2e-5 and still 0.43 mV at 5e-6,
   each a few times slower. Scratch runs of the hold bench at the fast
   corner found the knob: at reltol 1e-4 it read +1.47 mV, with chgtol
   1e-18 +3.10 mV, with abstol 1e-14 +1.04 mV, but with vntol 1 nV in place
   of the default 1 uV +0.013 mV, in the same 76 s. The floating node's
   charge through each strobe's gate currents is held by the absolute
   voltage tolerance, not the relative one. The pulse deck now runs at
   reltol 2e-4 with vntol 1 nV and abstol 1 pA, in about the time it took
   before, and its held value moves 0.12 to 0.16 mV over the corners
   (scratch runs, 2026-12-22). At typical that put the deciding strobe one
   earlier than at reltol 2e-5 with the default vntol, and the residual
   from 1.45 to 0.05 mV. A pulse at reltol 1e-6 first aborted on the logic
   rail's branch current (an ideal source straight onto 13 buffers), which
   now has 0.5 ohm and 100 nF like the core rail.
