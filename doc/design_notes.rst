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
