Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete
cases through it by hand with figures from the PDK's model files. Nothing
was simulated at that stage. Each finding below was fixed in the plan, and
the table says which bench or run now covers it. A row marked pending is
listed in ``signoff/pending`` with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A comparator latch left high by the previous pulse ends the next
       anodic phase in one cycle (about 490 mV left on C_DL).
     - serious
     - Latch forced low while CMP_EN is low, CMP_EN raised in INTER after
       the monitor reset, decision used only from a strobe taken with the
       anodic bridge on.
     - ``pulse`` fires two pulses and judges the second; it prints the
       first pulse's residual (``residual_first_mv``). The sequencer bench
       (``seq``, row ``sequencer_bench``) holds CMP high on anodic entry
       and expects two anodic cycles.
   * - R2
     - A 100 us short clears only 10% of a residual, so residuals of one
       sign build up to ten times over a train.
     - serious
     - Short held through SHORT, IDLE, WAKE and reset, opened just before
       the cathodic bridge.
     - ``pulse`` prints ``vdl_gap_mv``, the C_DL voltage after the idle gap
       with the short held. ``model`` runs 1,000 real-time pulses at 200 Hz
       with the real sequencer and prints ``residual_1000_mv`` (stretch row
       ``model_residual_1000``), which stays within a few percent of the
       single pulse's residual.
   * - R3
     - C_IN carries the whole stimulus rail in power-down (5.5 V on a MiM
       capacitor).
     - serious
     - Inverting node pulled to VDD while EN is low. C_IN is also split
       into two 4 pF capacitors in series for the case with VDD absent
       (second review, case 4).
     - ``pd`` and ``pulse`` print ``mim_max_v``, held at 5.0 V by the
       project row ``mim_stress_pd`` and ``mim_stress_pulse``.
   * - R4
     - A unit-sized cascode needs its gate near 1.57 V at the slow corner,
       which leaves the icasc PMOS copy out of saturation.
     - serious
     - Cascodes several times wider than the unit, bias from a replica with
       the same body effect, gate bias under 1.40 V.
     - ``compliance`` at the slow corner prints ``sat_margin_min_mv``, held
       at 50 mV by the project row ``saturation_margin``.
   * - R5
     - The pass device adds a third gain stage, so an op-amp compensated as
       a follower keeps only 22 to 30 degrees in the V-to-I loop.
     - serious
     - Miller capacitor sized for the whole loop.
     - ``ref_loop`` breaks the whole loop with Tian's method at every corner
       (row ``ref_phase_margin``).
   * - R6
     - Narrow string resistors move with poly width and head resistance
       beyond the trim range at crossed corners.
     - serious
     - String resistors at least 1.41 um wide.
     - ``make netlist`` fails on any narrower res_high_po
       (``cells/resistor_width.tcl``). At the crossings the trimmed full
       scale holds within 0.55% (``runs/crossings.md``, ss with low R and C
       and ff with high R and C, mismatch included).
   * - R7
     - The short closes within a nanosecond while PA takes tens of
       nanoseconds to open, shorting VCS through about 20 mA.
     - serious
     - One cycle with the bridge off on each side of the short.
     - ``pulse`` prints ``i_vcs_peak_ma`` around every phase edge, held at
       5 mA by the project row ``vcs_edge_current``. The ``hbridge`` block
       bench holds the current that bypasses the electrode with
       ``bridge_edge_current``.
   * - R8
     - A resistance shared by the force path and the sense tap counts in
       the anodic phase only (1.4 mV of residual per ohm).
     - minor
     - Separate sense pin VCSS tied at C_S.
     - ``pulse`` has C_S's ESR and the bond wire in the force path only.
   * - R9
     - A synchroniser on CMP would add two periods to the anodic phase.
     - minor
     - CMP read on the falling edge after the strobe, no synchroniser.
     - ``seq`` checks that the bridge opens on the edge after the
       tripping strobe. ``pulse`` prints ``trip_to_off_cycles`` (CMP
       rising to the electrode current at half), held at 1.5 cycles by the
       row ``decision_to_off``; ``make realtime`` prints it in real time at
       typical and at the fast corner (``runs/realtime.md``).
   * - R10
     - Kickback lands unequally on VOUT and VHOLD, a systematic 3 to 6 mV.
     - minor
     - Equal capacitance on both comparator inputs, a self-timed reset
       that returns the latch to precharge a few ns after each decision,
       and TAIL precharged to VDD between strobes.
     - ``offset`` prints ``systematic_mv`` (stretch row
       ``comparator_kickback``).
   * - R11
     - CHG_EN fell with the monitor release, so charger current counted in
       the cathodic droop.
     - minor
     - CHG_EN low in the last two WAKE cycles.
     - ``pulse`` has a charger that turns off through a 200 ns delay.
   * - R12
     - The NMOS bridge switches lose their overdrive to body effect.
     - minor
     - NA and NB with W/L about 300, shifters sized for that load.
     - ``hbridge`` block bench, rows ``bridge_on_resistance`` and
       ``bridge_sink_headroom``. NA and NB ended at W/L of 600 (see the
       design notes).
   * - R13
     - TCATH of 511 takes the monitor output to 1.32 V.
     - minor
     - TCATH clamped to 400.
     - ``seq`` fires TCATH = 511 and counts 400 cycles.
   * - R14
     - Reset in mid-pulse or a comparator that never trips leaves charge
       on the electrode.
     - minor
     - Reset closes the short, timeout at 1.25 x TCATH with TOUT. A
       clock-loss detector is not built.
     - ``seq`` resets in every state and runs the comparator stuck low
       into the timeout. The clock-loss detector is not built and stays in
       ``signoff/pending``.
   * - R15
     - Hold leakage feared at 20 to 45 mV over the real-time hold.
     - minor
     - Sample switch holds with both devices reverse-biased, and the
       comparator's TAIL is precharged to VDD between strobes, so the pair
       holds a fixed charge on VHOLD whatever VOUT does.
     - ``monitor`` block bench, row ``monitor_hold_droop`` (450 us with
       the comparator idle, 0.115 mV at worst, slow, CI run of commit
       5cbf765). ``hold`` block bench, row
       ``hold_strobed`` at the fast corner: monitor, hold and comparator
       through the real-time interphase and anodic phase with the
       comparator strobed at 1 MHz, at reltol 1e-6: 0.02 mV (CI run of commit
       5cbf765, and ``runs/realtime.md``, commit 9e56993). ``make
       realtime`` records that bench with the real-time pulse
       (``runs/realtime.md``). The real-time pulse's own ``hold_droop_mv``
       (3.54 mV at typical, 1.04 mV at fast, same record) misses 1 mV: at
       the tolerances that the pulse deck needs to run through, its error
       on the floating node is of that order (design notes,
       ``runs/r15_hold_attempts.md``), so its row stays in
       ``signoff/pending``.
   * - R16
     - The monitor lags a ramping VCS at the anodic trip.
     - minor
     - Closed-loop time constant at most 50 ns.
     - ``monitor_loop`` prints ``tau_ns``, held at 50 ns by the row
       ``monitor_time_constant``.
   * - R17
     - The CPU budget left out the fault stage.
     - minor
     - Faults aimed at short benches or rows at typical alone.
     - The planted faults rerun ``active_current`` at typical,
       ``model_agreement`` at three corners, ``sequencer_bench`` and the
       sink array's LVS. The CI wall time of the clean run and of the fault
       stage is recorded in the README (127 s for the fault stage in the CI
       run of commit 5cbf765).

Second review
-------------

A second reading of the plan against the specification gave five more
cases. Nothing was simulated for it either, so each case was checked here
with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - CODE changed during INTER makes the anodic phase run at another
       current, so the comparator ends it on the wrong charge.
     - CODE, TCATH and TWAKE are latched when FIRE is accepted and held
       until BUSY falls.
     - Fixed in ``raivel_seq``. ``seq`` changes all three in mid-pulse.
   * - 2
     - With the core rail lost and C_S charged, a cross-coupled shifter can
       hold PB and NA on while the short's gate drive comes back.
     - A default that holds each bridge switch off until VDD is valid. It
       now takes its current from SINK, not from VCS (review of the first
       cut, C1 and C12).
     - Fixed in ``level_shifter``. ``hbridge_rail`` removes VDD with the
       bridge on and VCS at 5.5 V (row ``bridge_core_rail_loss``).
   * - 3
     - A single master unit 3 sigma low raises every unit by 4.7%, beyond
       the lowest trim code.
     - Master built from four units with IREF scaled to match.
     - Master fixed in ``sink_array`` and ``ref``. With the PMOS copies and
       the op-amp resized, ``fs_trimmed_mismatch`` holds at every corner
       (worst 0.63% at fast, pre-trim sigma 0.85 to 1.03%).
   * - 4
     - With VDD off and C_S charged, C_IN sees up to 5.5 V.
     - C_IN made of two 4 pF MiM capacitors in series.
     - Fixed in ``monitor``. ``pd`` prints the stress with VDD at 0 V, and
       ``monitor_rails`` ramps the rails in every order.
   * - 5
     - The compliance row ran at the untrimmed 615 uA instead of 700 uA.
     - Trim code found at 1.8 V and 27 C, then held at the slow corner.
     - Fixed in ``compliance``. The trimmed code is printed with the
       result.

Review of the first cut
-----------------------

The landed first cut was read as a whole (netlists, benches, sequencer
and the sign-off logs of a clean-clone CI run), and its pulse bench was run
again at a crossing and with changed stimuli. Each finding is covered by a
row of ``signoff/raivel.toml`` or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The whole-circuit pulse aborts with "timestep too small" at a bridge
       edge at the fast corner with VDD 1.62 V and VCS 5.5 V, and at typical
       with other FIRE, reset, code or electrode waveforms. The level
       shifter's default node IDLE overshot VCS by about 1 V, into the
       region where the kit's body capacitance is negative.
     - serious
     - The default device is short and sits on SINK, and IDLE is driven in
       both states, so no shifter node can pass its well.
     - ``pulse`` at the crossing (fast, 1.62 V, VCS 5.5 V) runs to the
       end (21.1 mV of residual, case ``pulse-fast_162_vcs55`` of
       ``runs/crossings.md``; a crossing, not a sign-off corner);
       ``make variations`` (another code, another electrode, both, FIRE
       inside a pulse, reset in the anodic phase) and ``make crossings``
       are recorded in ``runs/``, with no abort in any case that finished.
       Two variations first hit the bench's 60-minute time-out and were
       run again with 90 minutes (``runs/variations_rerun.md``); the latest
       run of all five (``runs/variations.md``, commit 9e56993) ran every
       case to the end.
   * - C2
     - The monitor has 0.16 V across its tail at the slow corner, a cascode in
       triode and loads that leave saturation near VOUT = 1.3 V.
     - serious
     - LVT pair and loads, mirrors built from identical unit devices.
     - ``monitor`` runs the largest droop (TCATH 400 at full scale, C_S 20%
       low): rows ``monitor_tail_headroom``, ``monitor_saturation_margin`` and
       ``monitor_gain_error``.
   * - C3
     - The comparator and monitor offset is judged on a 30-sample maximum, at
       2.2 sigma.
     - serious
     - Pair, latch NMOS and tail sized for offset, and a self-timed reset that
       cuts the kickback.
     - ``offset``: row ``monitor_offset_3sigma`` (statistic 3sigma, 12 mV) at
       every corner, and ``comparator_kickback`` for the systematic part.
   * - C4
     - Equal droop means equal charge only for a linear C_S. A class-II part
       at 8%/V gives about 9.6 mV of residual.
     - serious
     - The pulse bench's C_S has a coefficient of -4%/V, the bound that the
       datasheet gives, and the goal holds with it.
     - ``pulse``: the rows ``residual_pulse`` and the goal are judged with
       the charge-defined C_S.
   * - C5
     - Nothing keeps the short open if SHORT and CATH are both high (VCS
       through PB, EB and SB).
     - minor
     - SHORT gated by CATH and ANOD in the core domain, and pulled off by
       either NMOS bridge gate.
     - ``hbridge`` drives SHORT and CATH high together: rows
       ``short_interlock`` and ``short_interlock_edge``.
   * - C6
     - An open sense line or a dead monitor goes unflagged.
     - minor
     - A flag for an anodic phase shorter than half of TCATH, in the
       sequencer.
     - ``EARLY_TRIP`` output of ``raivel_seq``, held until the next FIRE.
       ``seq`` runs anodic trips at 19 and 20 cycles of TCATH = 40 and at
       20 and 21 of 41, and the comparator stuck high.
   * - C7
     - The sink return and C_H share VSS.
     - minor
     - The sink array returns through its own pin, VSS_SINK.
     - ``pulse`` puts a 0.3 ohm bond wire in the sink return.
   * - C8
     - Stability, wake-up and start-up ran at TRIM 16 only, while the slow
       corner trims to 29 and the fast to 3, which moves the string's
       feedback factor from 0.84 to 0.74 and 0.97.
     - minor
     - The trim code is one bench parameter (``trim``), and the three
       benches also run at TRIM 0 and 31.
     - Project rows ``ref_phase_margin_trim_ends``, ``wakeup_trim_ends`` and
       ``startup_trim_ends`` at every corner.
   * - C9
     - A pulse run takes 30 minutes a corner and CI 37 minutes.
     - minor
     - Not fixed. The judged pulse is fired 5 us after the first short
       ends, and the deck uses KLU. A breakpoint-free clock (four times
       fewer time points) and device bypass (a quarter less load time)
       were tried and dropped: the first made the comparator's output
       latch flip in single large steps, the second moved the residual by
       5.5 mV (design notes).
     - The README records the pulse and CI wall times; the run time stays
       open in ``signoff/pending`` (``pulse_run_time``).
   * - C10
     - The trim search was written out five times in each of ``trim``,
       ``drift`` and ``compliance``, and three decks repeated the same
       supply, electrode and buffer block.
     - minor
     - ``bench/trim_search.inc`` holds the trim bench and the search, the
       code set by ``alterparam trim`` and ``reset``. ``bench/macro.inc``
       holds the macro's rig shared by ``pulse``, ``pd`` and ``active``;
       ``bench/ref_rig.inc``, ``ref_codes.inc`` and ``ref_nodeset.inc`` the
       reference and sink rig of ``ref_loop``, ``wake``, ``startup`` and the
       trim search.
     - ``trim``, ``drift`` and ``compliance`` include the first, ``pulse``,
       ``pd`` and ``active`` the second.
   * - C11
     - The rail-loss bench never requested the short, and left the first
       ramp out.
     - minor
     - The bench drives SHORT through a buffer on the ramping rail.
     - ``hbridge_rail``: row ``bridge_rail_ramp_charge`` on the charge that
       VCS feeds through the electrode over every ramp and collapse.
   * - C12
     - The level shifters' default drew 1 to 2.4 uA from VCS while its switch
       was on.
     - minor
     - The default takes its current from SINK, and an added NMOS holds the
       latch once it has acted.
     - ``hbridge`` with the stimulus removed: row ``bridge_vcs_static``.
   * - C13
     - The six leaves were grids of devices joined only by labels.
     - minor
     - Every leaf is drawn with wires, supplies at the top and bottom and
       signal flow from left to right.
     - Each redraw was compared with its netlist before (sorted devices,
       sizes and nets); the circuit changes came after. The sink array
       matches its layout in LVS.
   * - C14
     - C_IN's mid node has no DC path, so its stress depends on history.
     - minor
     - CMID keeps no DC path (a switch to VDD with a switched well broke the
       whole-circuit pulse, see the design notes), and its charge is set by
       the rails alone; every deck's .ic matches its own starting rails.
     - ``monitor_rails`` ramps and collapses the rails in every order from
       0 V: row ``monitor_cin_stress_rails`` at slow and fast with VDD at
       1.62 V and VCSS at 5.5 V.

Review of the second landing
----------------------------

The second landing was read at the level of its netlists, benches, run
records and design notes, with a clean-clone CI run and five pulse cases of
its own. Its charge ratio of 1.017 to 1.023 had no budget, and the runs it
covered were older than the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The charge ratio (1.017 to 1.023) has no budget. Worked out from the
       netlists it is C_S's coefficient (about 1%), a fixed one-cycle stop
       latency plus rounding (1 to 2 strobes), the monitor's lag (0.35
       strobe) and the held value's change (0.7 to 2.8 strobes, the
       solver's error on the floating hold node).
     - serious
     - The pulse bench splits the anodic excess into lines by the windows
       that the monitor measures, and ``make budget`` turns one source off
       at a time. The comparator's decision drops ANOD within its strobe's
       cycle, TSKIP corrects C_S's coefficient, and the pulse deck runs at
       tolerances where the held value has converged.
     - ``runs/budget.md``; the converged pulse against the CI deck in
       ``runs/converged.md``; rows ``charge_balance`` (0.995 to 1.005) and
       ``stop_within_strobe`` (0.2 cycles) at every corner.
   * - D2
     - TOUT and EARLY_TRIP fire on good parts at low CODE times TCATH, where
       the held signal (about 22 uV times CODE times TCATH) is comparable
       with the offset.
     - serious
     - Not fixed yet.
     - Pending (``review_d2_flags``).
   * - D3
     - Nothing limits the pulse rate, and a stopped clock leaves the bridge
       on.
     - serious
     - Not fixed yet.
     - Pending (``review_d3_pacing`` and ``review_r14_clock_loss``).
   * - D4
     - ``runs/crossings.md`` held an older circuit, at which the fast corner
       at 1.62 V read a goal figure of 25.2 and 25.6 mV.
     - serious
     - The crossings and the variations run again on the circuit as it is,
       and the README names the commit of each record.
     - ``runs/crossings.md`` and ``runs/variations.md``.
   * - D5
     - CMP rises for about 3 ns at some strobes whose decision is low, which
       a faster stop path would act on.
     - minor
     - The output latch sets and resets only once the StrongARM's outputs
       have split.
     - ``comparator`` counts CMP pulses shorter than half a strobe over
       low and high decisions at 1 and 10 MHz: row
       ``comparator_glitches`` at every corner.
   * - D6
     - A small-case class-II C_S at -12%/V reads 25.15 mV and a charge ratio
       of 1.051.
     - minor
     - TSKIP leaves the first cycles of the cathodic phase out of the held
       droop, set by the SoC from C_S's DC-bias curve, CODE and TCATH
       (datasheet).
     - The pulse at -12%/V with the datasheet's setting in
       ``runs/variations.md`` (case ``cs_minus_12``); the model's test of
       the formula (``tests/test_model_pulse.tcl``).
