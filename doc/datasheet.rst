Raivel stimulus DAC
===================

Raivel is a 6-bit current-sink stimulus DAC hard macro on SKY130 for a
wireless neural stimulator. It delivers charge-balanced biphasic pulses of
up to 700 uA in 11.1 uA steps from an off-chip storage capacitor C_S, and
powers down between pulses fired at 20 to 200 Hz.

A pulse has a cathodic phase of fixed length and an anodic phase at the
same current. The charge drawn from C_S in the cathodic phase shows up as
its droop, which the macro amplifies and holds. The anodic phase ends when
its own droop matches the held value, so both phases move the same charge
without the macro knowing the electrode's impedance. A passive short then clears what is left on
the electrode, and stays closed until the next pulse. The sequencer that
runs all of this is part of the macro, so the SoC only sets the amplitude
and the timing and raises FIRE.

.. image:: sink_array_layout.png
   :width: 60%

The sink array as drawn (``make layout-png``, from ``layout/sink_array.tcl``).

Blocks
------

============== ==============================================================
Block          Function
============== ==============================================================
ref            Two-stage Miller op-amp V-to-I over a res_high_po string.
               TRIM[4:0] picks the string tap, so full scale moves in 1%
               steps.
sink_array     63 cascoded g5v0d10v5 units in binary groups, common-centroid,
               with a master of four units and dummies.
hbridge        Four g5v0d10v5 bridge switches driven from VCS through
               cross-coupled level shifters, and two short switches.
monitor        Capacitive-feedback amplifier (gain 2) on the sense line VCSS,
               with reset, sample switch and hold capacitor.
comparator     StrongARM latch with an SR latch behind it, strobed by CLK.
raivel_seq     The pulse sequencer (SystemVerilog, sky130_fd_sc_hd).
============== ==============================================================

Pins
----

============ ========= ================ ==========================================
Pin          Direction Level            Function
============ ========= ================ ==========================================
VDD, VSS     supply    1.62 to 1.98 V   core rail, source of every bias current
VSS_SINK     supply    0 V              return of the stimulus current, bonded
                                        apart from VSS
VCS          supply    4.5 to 5.5 V     storage node, C_S off-chip, carries the
                                        stimulus current
VCSS         input     VCS              sense line, tied at C_S apart from VCS
VREF         input     0.600 V          reference voltage, MOS gates only
EA, EB       analog    0 to VCS         electrode pair, EA is the cathode
CLK          input     VDD              sequencer clock and comparator strobe,
                                        1 MHz
RST_N        input     VDD              asynchronous reset, released on CLK
FIRE         input     VDD              starts one pulse, synchronised inside
CODE[5:0]    input     VDD              amplitude, 63 is 700 uA
TRIM[4:0]    input     VDD              full-scale trim, 16 is the middle
TCATH[8:0]   input     VDD              cathodic length in CLK cycles, clamped
                                        to 400
TWAKE[7:0]   input     VDD              wake-up wait in CLK cycles, at least 3
TSKIP[4:0]   input     VDD              cycles of the cathodic phase left out of
                                        the held droop, set from C_S's voltage
                                        coefficient (next section), clamped to
                                        TCATH - 1
CHG_EN       output    VDD              high while the charger may feed C_S
BUSY         output    VDD              pulse in progress
TOUT         output    VDD              last anodic phase ended by the timeout
EARLY_TRIP   output    VDD              last anodic phase ended before half of
                                        TCATH
============ ========= ================ ==========================================

Operating conditions
--------------------

================================ =================================================
Condition                        Value
================================ =================================================
Core supply VDD                  1.62 to 1.98 V
Stimulus rail VCS before a pulse 4.5 to 5.5 V
Temperature                      0 to 70 C
CLK                              1 MHz
Pulse rate                       20 to 200 Hz
Storage capacitor C_S            1 uF, ESR at most 50 mohm
C_S voltage coefficient          any slope on its DC-bias curve, with TSKIP set
                                 from it (shown at -4%/V and -12%/V)
Electrode                        R_S 2 kohm in series with C_DL 500 nF
Bond wires                       0.3 ohm each in VCS, VCSS and VSS_SINK
================================ =================================================

The droop measures charge exactly only if C_S is linear. A class-II
ceramic part loses capacitance with bias, so with C(V) = C0 (1 + k (V -
4.5 V)) the anodic phase runs lower on the curve, where C_S is larger, and
equal droops leave about -k times the cathodic droop of extra anodic
charge. The macro therefore leaves the first TSKIP + 0.5 cycles of the
cathodic phase out of the held droop, and the SoC sets::

    TSKIP = round(|k| x 11.1 uV x CODE x TCATH^2)

with k the relative slope dC/dV / C of C_S's DC-bias curve between the
charged rail and about 0.3 V below it, and 11.1 uV the droop of one LSB
over one clock period (11.1 uA x 1 us / 1 uF). The half cycle is fixed: it
centres the strobe quantisation, since the anodic phase stops at the first
strobe after the droops match.

For example, a part that loses 4% of its capacitance per volt near 4.5 V
has k = -0.04/V. At CODE = 63 and TCATH = 350 it needs round(0.04 x 11.1 uV
x 63 x 350 x 350) = round(3.43) = 3, and a small-case part at -12%/V needs
10. At CODE = 63 and TCATH = 100 the -4%/V part needs round(0.28) = 0. The
SoC computes TSKIP once for each stimulation setting and writes it with
CODE and TCATH. A C_S whose capacitance rises with bias (k > 0) takes
TSKIP = 0.

======================== ============== ===== ================ =============
C_S                      Corner         TSKIP Charge ratio     Residual
======================== ============== ===== ================ =============
-4%/V                    tt             0     1.0144           7.04 mV
-4%/V                    tt, slow, fast 3     1.0000 to 1.0030 0.03 to 1.66 mV
-12%/V                   tt, slow, fast 10    0.9972 to 1.0001 0.05 to 1.23 mV
======================== ============== ===== ================ =============

Scaled whole-circuit pulse at VCS 4.5 V, code 63, TCATH 350 (``make
budget``, ``runs/budget.md``, and ``make variations``,
``runs/variations.md``, sink array extracted, every other cell schematic).

The charger must be disconnected while CHG_EN is low. The macro drops
CHG_EN two cycles before the short opens and raises it again one cycle after
the short closes.

Pulse sequence
--------------

Counts are in CLK cycles. At 1 MHz one count is 1 us.

============ ============== ===================================================
State        Length         What happens
============ ============== ===================================================
IDLE         until FIRE     blocks off, short closed, CHG_EN high
WAKE         TWAKE          blocks on, CHG_EN low for the last two cycles
CATH         TCATH + 2      short opens, bridge cathodic for TCATH cycles,
                            monitor released TSKIP + 0.5 cycles after the
                            bridge turns on
INTER        100            bridge off, droop sampled onto C_H, monitor reset,
                            comparator armed
ANOD         to the trip    monitor released, bridge anodic until the
                            comparator trips, or 1.25 x TCATH (TOUT)
bridge off   1 after the    bridge and short both open
             trip's cycle
SHORT        100            short closed, CHG_EN high, then IDLE
============ ============== ===================================================

CODE, TCATH, TWAKE and TSKIP are latched when FIRE is accepted, so changes
during a pulse take effect at the next one. FIRE during a pulse is ignored.
RST_N low opens the bridge and closes the short at once. TWAKE must cover
the wake-up time (at most 6.8 us, table below), so 20 is the setting at
1 MHz.

The comparator's decision turns the anodic bridge off directly, so the
anodic phase ends within the strobe's own cycle, after the comparator's
decision time (3.4 to 7.0 ns over the corners, fitted from its schematic
for the model), at most 3 ns of logic and the level shifter. A decision
taken before half of TCATH points to a dead monitor or an open
sense line and raises EARLY_TRIP. An anodic phase that reaches 1.25 x TCATH
raises TOUT. Both stay up until the next FIRE, so the SoC can read them
after BUSY falls.

Trim procedure
--------------

Full scale depends on the res_high_po sheet resistance, so before trim it
lies from -11.7% (slow) to +16.0% (fast) of 700 uA at the sign-off corners
(CI run of commit 5cbf765),
and from -13.0% to +17.8% at the crossings of fast transistors with high
resistors and slow transistors with low ones (``runs/crossings.md``). One trim code
moves it by 1% of its value at TRIM = 16. Trim once in production test, at
27 C and nominal VDD, and store the code in the SoC's non-volatile memory.

1. Connect a precision resistor R_T (for example 1 kohm, 0.1%) between EA
   and EB in place of the electrode, keep VCS at 5 V, and set CODE = 63,
   TCATH = 400 and TWAKE = 20.
2. Set TRIM = 16, raise FIRE, and measure the voltage across R_T during the
   cathodic phase (after the first 20 us). Full scale is that voltage over
   R_T.
   This is the untrimmed full scale, which the test log should keep.
3. Search the codes from the top bit down. Start from TRIM = 0, and for
   each bit from 16 down to 1, add it to the code, fire and measure, and
   keep it if full scale is still at or below 700 uA.
4. Compare the code found with the next one up and keep whichever lands
   closer to 700 uA.
5. Store the code. It holds for every supply in range, and over 0 to 70 C
   full scale moves by at most the drift below.

Example, from the slow corner's curve below: TRIM = 16 gives 618.5 uA
(-11.6%). Step 3 keeps 16 (618.5 uA), 8 (24, 667.8 uA) and 4 (28,
692.5 uA), rejects 2 (30 would give 704.8 uA) and keeps 1 (29, 698.7 uA).
Step 4 compares 29 with 30, which is 4.8 uA above 700 against 1.3 uA
below, and keeps 29 (-0.19%).

.. image:: trim.png
   :width: 80%

Full scale against TRIM at three corners, 27 C, 2 V sink (``make plots``,
``runs/plots.md``, commit 9e56993, runs of ``bench/trim_curve.sp``, sink
array extracted, every other cell schematic).

Electrical characteristics
--------------------------

Every figure below comes from one run, the CI run of ``make test`` on a
clean clone of commit 5cbf765 (``signoff run signoff/raivel.toml``), over
the corners typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C)
and fast (ff, 1.98 V, 70 C, low R and C), unless the row names another run.
Mismatch rows use 30 fixed seeds at each corner. The worst value over the
corners is given with where it occurred. Source says whether the figure
comes from the transistor-level schematics alone, from the schematics with
the sink array's extracted layout (extracted array), or from the
real-number model.

======================================== ======================== ============ ===================== ================ ==================
Parameter                                Conditions               Limit        Worst                 Where            Source
======================================== ======================== ============ ===================== ================ ==================
Resolution                                                                     6 bits
LSB at full scale                        TRIM trimmed                          11.11 uA
DNL                                      64 codes, 2 V sink,      0.5 LSB      0.275 LSB             slow, sample 5   extracted array
                                         30 mismatch samples
INL (endpoint)                           as DNL                   0.5 LSB      0.167 LSB             slow, sample 14  extracted array
Full scale before trim                   TRIM = 16, 27 C          reported     -11.65% to +16.01%    slow to fast     extracted array
Full scale after trim                    every supply, 27 C       2%           0.51%                 fast, 1.62 V     extracted array
Full scale after trim, mismatch          30 samples               2%           0.63%                 fast, sample 22  extracted array
Trimmed drift                            0 to 70 C                3%           2.26%                 slow             extracted array
Compliance                               sink 2 V down to 0.8 V   1%           0.053%                slow, 0 C        extracted array
Wake-up to within 2% of full scale       EN rising, 2 V sink      20 us        6.80 us               slow             extracted array
Start-up from a VDD ramp                 EN high                  20 us        4.47 us               slow             extracted array
Power-down current, both rails           VDD 1.98 V, VCS 5.5 V    500 nA       201 nA                fast, 70 C       extracted array
Active current, both rails               stimulus excluded        160 uA       111.8 uA              tt               extracted array
Cathodic current, whole circuit          code 63, TRIM = 16       665 to       699.3 uA              tt               extracted array
                                                                  735 uA
Residual on C_DL, scaled pulse           VCS 4.5 V, code 63       25 mV        11.2 mV               tt (9.6 fast,    extracted array
                                                                                                     8.7 slow)
Residual on C_DL, scaled pulse plus      goal                     25 mV        15.7 mV                                extracted array
worst monitor and comparator offset
Residual on C_DL, real-time pulse        C_S 1 uF, C_DL 500 nF,                9.8 mV                tt (8.0 fast)    extracted array,
                                         1 MHz                                                                        ``runs/realtime.md``
Anodic over cathodic charge              scaled pulse             0.95 to 1.05 1.023                 tt               extracted array
Monitor and comparator offset            30 samples, 3 sigma      12 mV        6.52 mV               slow             schematic
Decision to bridge off                   scaled and real time     1.5 cycles   1.00 cycle            fast             extracted array
Held-value change over the real-time     sample to decision,      1 mV         0.02 mV               fast             schematic, hold
hold                                     strobed at 1 MHz                                                             bench
VCS current bypassing the electrode      any phase edge           5 mA         2.74 mA               tt               extracted array
V-to-I loop phase margin                 TRIM 0, 16 and 31        50 deg       66.7 deg              fast, TRIM 0     schematic
Monitor loop phase margin                                         50 deg       61.7 deg              slow             schematic
Monitor time constant                                             50 ns        36.1 ns               fast             schematic
Model against transistors                every code, 2 V sink     0.2 LSB      0.034 LSB             tt, code 20      model
Model residual, one real-time pulse                               25 mV        8.0 mV                fast             model
Model residual after 1,000 pulses        200 Hz                   reported     8.1 mV                fast             model
Sequencer setup and hold slack           10 MHz, 5% derate        0 ns         0.112 ns (hold)       fast library     routed layout
Sink array area                          as drawn                              41,989 um2                             layout
======================================== ======================== ============ ===================== ================ ==================

The sequencer's direct stop and TSKIP came after that CI run. With them the
model's real-time residual is 0.048, 0.050 and 1.64 mV at typical, slow and
fast (charge ratio 1.0001 to 1.0029, TSKIP 3), the routed sequencer's
setup and hold slack is 0.769 / 0.447 ns with the slow library and
2.282 / 0.097 ns with the fast one, and the sequencer bench passes
(runs named in the README's results). The whole-circuit rows above, the
decision to bridge off among them, have not been run with this sequencer.

Plots
-----

.. image:: dnl.png
   :width: 80%

DNL and INL against code at typical without mismatch, endpoint fit, 2 V
sink (``make plots`` at commit 9e56993, a run of ``bench/dnl.sp``, sink array
extracted). With mismatch the worst DNL is 0.275 LSB (table above).

.. image:: pulse.png
   :width: 80%

Two real-time pulses at full scale at typical, C_DL voltage and electrode
current, and the C_DL voltage around the end of the second anodic phase
(``make realtime``, ``runs/realtime.md``, commit 9e56993, every cell from
its schematic and the sink array from its extracted layout). The first
pulse runs 100 us phases and only sets up the state that the second, with
350 us phases, meets. The second pulse starts with 2.4 mV left from the
first after the idle gap and ends 9.8 mV higher, which is its residual.
The 100 us short clears only part of it. At 200 Hz the short stays closed for at least 4 ms against an
R_S C_DL of 1 ms, which leaves about 2% of a residual for the next pulse.

Limitations
-----------

* The macro has no clock-loss detector. If CLK stops during a phase, the
  bridge stays on until RST_N is asserted, so the SoC must keep CLK running
  while BUSY is high.
* The whole-circuit pulse simulations resolve the held value only to a few
  millivolts: in the real-time pulse it moves by 3.5 mV at typical and
  1.0 mV at fast (``runs/realtime.md``), where the hold bench, at reltol
  1e-6 against the pulse's 2e-4, reads 0.02 mV (CI run of commit
  5cbf765). The pulse residuals above carry an error of that order, a few
  millivolts against the 25 mV limit.
* The sequencer's direct stop drops ANOD whenever CMP is high once the stop
  is armed, so it needs a CMP that never pulses at a low decision. The
  comparator of the CI run above showed pulses of about 3 ns at some
  strobes whose decision was low (design notes), which would now cut ANOD
  for as long. The whole circuit has not been simulated with the direct
  stop.
* At the slow corner the trim spans -15.98% to +14.96%, slightly short of
  the nominal -16% to +15%. Every corner still trims to within the
  full-scale limit.
* The sequencer's layout comes from the stock OpenROAD flow and has not been
  through DRC or LVS (the flow's own LVS step does not run as installed).
  Its fast corner is timed with the 1.95 V library, 30 mV under the top of
  the supply range, with a 5% derate.
* The real-number model leaves out wake-up, the monitor's lag, the hold
  droop, the charge drawn by the level shifters and the charger's turn-off
  delay. Its real-time residual reads 2.8 mV under the transistor
  level's at typical and the same at fast (``runs/realtime.md``).
