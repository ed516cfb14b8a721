=========================================
akisvtrackhold design notes
=========================================

These notes keep each design failure met on the way to the first cut, with its cause and fix, and the numbers that set the sizes. Every figure is a schematic simulation by ``signoff sim`` unless it says otherwise. Figures marked "core bench" come from a core-only deck with bench-made phases and a 30 fF load, which was a working deck and is not part of the project.

1 Core sizing
=============

The first core used half-unit fingers of 2/0.5 um and unit switches of 1/0.5 um, after the plan. At tt the held gates stepped by 75 to 240 mV at the sampling edge and the hold error ran from -20 mV at 0.55 V to +75 mV at 0.85 V (core bench). The cause was switch charge of about 3 fC a unit onto gates of about 35 fF, far past the range where the weighted cancellation is linear. The fix was a short unit switch, 0.42/0.15 um, and fingers of 4 um2 at L = 1 um. The steps fell to 5 to 25 mV and the pedestal G3 + 2 G4 - 2 G2 to under 3 mV.

With fingers of 2/1 um and mirror fingers of 3.5/0.5 um, node A sat 130 mV under node B at 0.70 V and tt, and the hold error was 6.2 mV (core bench). The channel-length term was the cause. Mirror fingers of 7/0.5 um gave 3.5 mV, and doubling both the NMOS fingers (4/1 um) and the mirror (14/0.5 um) gave 2.7 mV with a smaller mismatch term. This was the first cut.

The first cut was sized at tt for feedthrough and hold error, not from the ss_cold, 0.55 V case (DR-3). At that case the unit current is under a microampere and node A, with an estimated 450 fF of mirror gate, settles in several nanoseconds, so settling, gain and the function row missed at ss_cold (function 14.1 mV, settling -15.5 mV). The fix taken for this case raises W/L where the current is least: fingers of 5.6/0.7 um (W/L 8 against 4, about the same area) and mirror fingers of 28/0.5 um, which keep node A 57 mV under node B at tt. The G4 path through S2 then set the pace at the bottom of the range (time constant about 0.85 ns at tt, 0.85 V with the 0.42 um switch, read from the G4 waveform of a working run), so the unit switch went to 1/0.15 um (section 4). Power at tt is 1.38 mW for the whole IP against 2.2 mW.

The sized core meets function at every corner (4.12 mV at ss_cold) and gain at tt and ff_hot. It still misses settling at every corner, gain and SFDR at ss_cold, and the hold error at ss_cold and ff_hot (README, section 1).

2 Switch charge (DR-6)
======================

The switch_charge bench runs two track-and-holds, at 0.55 V and 0.85 V, and reads each held gate 300 ps before and 150 ps after the third PH1 fall. Dividing the G2, G3 and G4 steps by 1.5, 2 and 0.5 gives the step that one unit switch leaves on one unit of gate, which the weighting needs to be equal on all three gates. The table lists these per-unit steps in mV for the 1/0.15 um switch and the 5.6/0.7 um fingers (``signoff sim signoff/akisvtrackhold.toml switch_charge --corner CORNER``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner and input
     - G2
     - G3
     - G4
     - G3 + 2 G4 - 2 G2
   * - tt, 0.55 V
     - -16.7
     - -17.8
     - -18.3
     - -3.9
   * - tt, 0.85 V
     - -11.4
     - -11.8
     - -11.3
     - -0.7
   * - ss_cold, 0.55 V
     - -21.0
     - -15.6
     - -15.7
     - +16.3
   * - ss_cold, 0.85 V
     - -9.1
     - -8.9
     - -8.4
     - +1.1
   * - ff_hot, 0.55 V
     - -18.6
     - -20.4
     - -21.5
     - -6.4
   * - ff_hot, 0.85 V
     - -14.0
     - -14.9
     - -14.8
     - -2.7

The unit switch is 0.15 um long, not 0.5 um. For one on-resistance, the channel charge times the on-resistance goes as the square of the length, so the short switch leaves about a tenth of the charge for the same gate settling. At ss_cold, 0.55 V, G2 sits at 0.31 V before the edge, far under G3 and G4, and its switch carries more channel charge a unit; the G2 share is 35% above the others and the weighted pedestal is 16 mV on the gates. The per-unit steps at ss_cold, 0.85 V, where the switch has least overdrive, agree within 8%. In the first cut (0.42/0.15 um switch, 4/1 um fingers) the per-unit steps at tt were about 40% of these, and the G4 step at ss_cold, 0.85 V was 30% low, because the narrow switch barely conducted there.

3 Channel-length term (DR-4, DR-10)
===================================

The track_offset bench holds the core in track at 0.70 V and reads lambda = gds/Id of one Mp1 finger and one Mn2 finger and gm/Id of Mn2. It splits the track offset into 1.5 lambda (V_A - V_B)/(gm/I)n for each device type. The two shares add up to the measured track offset within 0.35 mV at each corner (``signoff sim signoff/akisvtrackhold.toml track_offset --corner CORNER``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - V_A - V_B
     - lambda_p share
     - lambda_n share
     - Track offset
   * - tt
     - -57 mV
     - -0.75 mV
     - -1.17 mV
     - -1.95 mV
   * - ss_cold
     - -226 mV
     - -2.27 mV
     - -4.05 mV
     - -6.65 mV
   * - ff_hot
     - +158 mV
     - +2.73 mV
     - +4.06 mV
     - +6.48 mV

NMOS cascodes alone would leave the lambda_p share, 2.7 mV at ff_hot, over the 1.5 mV budget for both. Node A follows VDD minus the pfet_01v8 gate voltage, which moves about 0.4 V between ss_cold and ff_hot, so no mirror size centres V_A on V_B at all corners.

4 Attempts on gain, settling, SFDR and hold error
=================================================

Four sizings of the core were run through the gain, settle and hold benches at the first-cut revision, with the 0.42/0.15 um switch (``signoff sim``, schematic, one bench at one corner). The last is kept.

.. list-table::
   :header-rows: 1

   * - Core
     - Gain error tt
     - Settling tt, rising and falling
     - Hold error tt, ss_cold, ff_hot
   * - Fingers 4/1, mirror 14/0.5 (first cut)
     - -3.35%
     - -1.83 mV, 3.79 mV
     - 2.67, 6.36, -4.31 mV
   * - Fingers 3/0.5, mirror 14/0.5
     - -4.05%
     - -1.55 mV, 0.89 mV
     - 5.29 mV at tt
   * - Fingers 4/1, mirror 10/0.35
     - -3.54%
     - -1.73 mV, 1.95 mV
     - 2.11, 7.31, -7.50 mV
   * - Fingers 5.6/0.7, mirror 28/0.5 (kept)
     - -3.10%
     - -1.50 mV, 0.96 mV
     - 2.50, 6.43, -4.48 mV

The short fingers settle faster but leave twice the feedthrough. The short mirror halves the node A capacitance but raises lambda_p and moves V_A further from V_B at the corners. The kept core doubles W/L at the same gate area and cuts the falling settling error at tt from 3.79 mV to 0.96 mV.

The unit switch width was then swept on the kept core, each width through the hold, gain, settle, function and sfdr benches at tt, ss_cold and ff_hot (``signoff sim`` on a copy of the project with only ws changed, schematic). Figures are tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1

   * - Switch W/L
     - Hold error, mV
     - Gain error, %
     - Settling, worst mV
     - Function, mV
     - SFDR, dB
   * - 0.42/0.15
     - 2.50 / 6.43 / -4.48
     - -3.10 / -8.87 / -2.72
     - -1.50 / -19.2 / -1.35
     - 1.09 / 16.8 / 1.00
     - 47.9 / 34.1 / 51.9
   * - 0.84/0.15
     - 2.95 / 7.09 / -4.77
     - -2.93 / -9.62 / -2.15
     - -1.52 / -9.65 / -1.29
     - 1.40 / 5.08 / 0.88
     - 49.4 / 32.2 / 53.8
   * - 1/0.15 (kept)
     - 3.04 / 7.28 / -5.09
     - -2.83 / -9.94 / -1.91
     - -1.50 / -8.30 / -1.29
     - 1.59 / 4.12 / 0.75
     - 49.3 / 31.5 / 54.8
   * - 1.26/0.15
     - 3.10 / 7.45 / -5.84
     - -2.61 / -10.3 / -1.54
     - -1.48 / -6.45 / -1.27
     - 1.87 / 5.12 / 0.98
     - 48.8 / 30.5 / 54.6

A wider switch charges G4 faster and meets gain at tt and ff_hot, but each step of width adds feedthrough to the hold error at ss_cold and ff_hot and lowers the ss_cold SFDR. The 1 um switch is the only width that meets the function row at every corner, and it is kept. The ss_cold gain error grows with width, which shows that at ss_cold the loss is not the G4 path: the held output at 0.55 V is still moving at the read because node A settles slowly at the bottom of the range, and the follower adds -3.0% there (section 6).

Three changes outside the core were also run at tt and ss_cold on working copies and left out. Their full figures were not kept; the one quoted below is the settle bench's rising error at tt from those runs (``signoff sim`` on a working copy, schematic). A longer or wider follower (150/1.5 um, 200/2 um, 100/1.5 um) gained slope but took headroom from the pull-up at ss_cold, 0.85 V. A bias at four times the current (res_high_po of l = 6 um) left the rising settling error near -1.1 to -1.5 mV at tt, held by a tail on VBP that the pull-up's gate-drain capacitance couples from the output step, and it raised power. Three recorded attempts on the settling row (core sizing, switch width, bias current) have not met it, and it stays on the pending list with its best figure.

5 Clock generator
=================

The first clock generator took each NAND's cross-coupling from inside the other chain, before the loaded driver. The non-overlap at the PH1 fall was 89 ps at ff_hot against 100 ps. Sensing the loaded PH1 and PH2 nets through small inverters added about 60 ps. The clkgen bench, loaded by the seven PH1 switches and one PH2 switch of the core, gives the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Non-overlap, PH2 fall to PH1 rise
     - 194 ps
     - 251 ps
     - 165 ps
   * - Non-overlap, PH1 fall to PH2 rise
     - 167 ps
     - 218 ps
     - 140 ps
   * - PH1 fall time
     - 27 ps
     - 30 ps
     - 29 ps
   * - PH1 high time
     - 4.80 ns
     - 4.74 ns
     - 4.82 ns
   * - Power
     - 35 uW
     - 31 uW
     - 46 uW

6 Bias and buffer
=================

The beta multiplier's start-up first held a false state at ss_cold at 1.4 uA, with the injector still on and the diodes stacked across 1.7 V, because its 1 um sense device lost to the weak pull-up. A sense device as wide as a core unit (5 um) turns the injector off at every corner. With the injector removed the bias stayed at zero current at tt and ss_cold, which shows that the start-up device is what starts it. A parameter named ln clashed with ngspice's log function and was renamed.

The follower at 20/0.35 um had a slope error of -6.0% at tt from drain-induced barrier lowering. At 100/1 um it reaches -1.59% at tt, -3.00% at ss_cold and -1.57% at ff_hot in the buffer bench, against the 1.5% buffer budget. A longer follower would meet the slope but breaks the ss_cold headroom (VOUT at most 1.60 V with the pull-up saturated), and the 0.05 V overdrive aim is not met (0.12 V at tt). The follower's total gate capacitance is 351 fF, but with its well on its source node B sees about 8 fF.

7 Benches
=========

The first hold bench read the pre-step in the first period, before the cell had settled from its operating point, and the follow ratio read 3.35. Two lead-in periods now come before the pre-step. The gain, settle and droop benches first stepped from 0.57 V to 0.55 V, and at ss_cold the output had not followed in one period (ratios 3.1 and 0.63), so those benches printed no figure. The pre-step is now taken at 0.68 V to 0.70 V in every bench.

The StrongARM load decided both 2 mV cases wrongly with a stiff reference, because its input kickback (about 27 mV through 700 ohm) acted as a 15 to 20 mV offset. The strongarm bench now feeds REF through a matched 700 ohm and 100 fF. In the row benches REF is a stiff 1.35 V source, since the comparator there is a load and its decisions are not read.

The buffer bench first printed the follower gate capacitance in farads under a name in femtofarads, and the step bench printed its output step in volts under a name in millivolts. Both are now scaled.

The step bench gives a figure only when the output moves at least 90% of its 30 mV step. The whole chain's gain at 0.70 V is about 0.91 at ss_cold (the gain error row's miss), so the output moves 27.1 mV there against the 27 mV threshold, and the stability figure at ss_cold stands on 0.5% of margin in that check.

8 Not run
=========

No noise estimate from .noise, no core-only sine at ss_cold, no crossings outside the three corners and no extraction have been run for this cut.
