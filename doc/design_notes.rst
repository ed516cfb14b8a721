=========================================
akisvtrackhold design notes
=========================================

These notes keep each design failure met on the way to the first cut, with its cause and fix, and the numbers that set the sizes. Every figure is a schematic simulation by ``signoff sim`` unless it says otherwise. Figures marked "core bench" come from a core-only deck with bench-made phases and a 30 fF load, which was a working deck and is not part of the project.

1 Core sizing
=============

The first core used half-unit fingers of 2/0.5 um and unit switches of 1/0.5 um, after the plan. At tt the held gates stepped by 75 to 240 mV at the sampling edge and the hold error ran from -20 mV at 0.55 V to +75 mV at 0.85 V (core bench). The cause was switch charge of about 3 fC a unit onto gates of about 35 fF, far past the range where the weighted cancellation is linear. The fix was the least unit switch, 0.42/0.15 um, and fingers of 4 um2 at L = 1 um. The steps fell to 5 to 25 mV and the pedestal G3 + 2 G4 - 2 G2 to under 3 mV.

With fingers of 2/1 um and mirror fingers of 3.5/0.5 um, node A sat 130 mV under node B at 0.70 V and tt, and the hold error was 6.2 mV (core bench). The channel-length term was the cause. Mirror fingers of 7/0.5 um gave 3.5 mV, and doubling both the NMOS fingers (4/1 um) and the mirror (14/0.5 um) gave 2.7 mV with a smaller mismatch term. This is the first cut.

The first cut was sized at tt for feedthrough and hold error, not from the ss_cold, 0.55 V case. At that case the unit current is under a microampere and node A, with an estimated 450 fF of mirror gate, settles in several nanoseconds, so settling, gain and the function row miss at ss_cold. Power at tt is 0.84 mW for the whole IP, so current is not what limits the fix.

2 Switch charge (DR-6)
======================

The switch_charge bench runs two track-and-holds, at 0.55 V and 0.85 V, and reads each held gate 300 ps before and 150 ps after the third PH1 fall. Dividing the G2, G3 and G4 steps by 1.5, 2 and 0.5 gives the step that one unit switch leaves on one unit of gate, which the weighting needs to be equal on all three gates. The table lists these per-unit steps in mV.

.. list-table::
   :header-rows: 1

   * - Corner and input
     - G2
     - G3
     - G4
     - G3 + 2 G4 - 2 G2
   * - ff_hot, 0.55 V
     - -7.71
     - -8.19
     - -8.37
     - -1.60
   * - ss_cold, 0.85 V
     - -3.21
     - -3.43
     - -2.33
     - 0.42
   * - tt, 0.55 V
     - -6.52
     - -6.88
     - -6.99
     - -1.20
   * - tt, 0.85 V
     - -4.75
     - -4.68
     - -4.57
     - 0.33

The unit switch is 0.15 um long, not 0.5 um. For one on-resistance, the channel charge times the on-resistance goes as the square of the length, so the short switch leaves about a tenth of the charge for the same gate settling. Its lvt threshold is about 60 mV higher at ss_cold, which is why S2 leaves a smaller share on G4 at ss_cold, 0.85 V, where it barely conducts. The G4 path time constant at that case has not been measured.

3 Channel-length term (DR-4, DR-10)
===================================

The track_offset bench holds the core in track at 0.70 V and reads lambda = gds/Id of one Mp1 finger and one Mn2 finger and gm/Id of Mn2. It splits the track offset into 1.5 lambda (V_A - V_B)/(gm/I)n for each device type. The two shares add up to the measured track offset within 0.3 mV at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_A - V_B
     - lambda_p share
     - lambda_n share
     - Track offset
   * - tt
     - -65 mV
     - -0.88 mV
     - -1.25 mV
     - -2.15 mV
   * - ss_cold
     - -235 mV
     - -2.45 mV
     - -4.20 mV
     - -6.90 mV
   * - ff_hot
     - +153 mV
     - +2.74 mV
     - +3.48 mV
     - +6.02 mV

NMOS cascodes alone would leave the lambda_p share, 2.7 mV at ff_hot, over the 1.5 mV budget for both. Node A follows VDD minus the pfet_01v8 gate voltage, which moves about 0.4 V between ss_cold and ff_hot, so no mirror size centres V_A on V_B at all corners.

4 Attempts on gain, settling and hold error
===========================================

Three sizings of the core were run through the gain, settle and hold benches. The first is kept.

.. list-table::
   :header-rows: 1

   * - Core
     - Gain error tt
     - Settling tt, rising and falling
     - Hold error tt, ss_cold, ff_hot
   * - Fingers 4/1, mirror 14/0.5 (kept)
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

The short fingers settle faster but leave twice the feedthrough. The short mirror halves the node A capacitance but raises lambda_p and moves V_A further from V_B at the corners. In every sizing the held output at 0.55 V is still falling at the 9 ns read, because node A settles slowly at the bottom of the range, and part of the follower's apparent slope error in the chain is this lag.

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

The buffer bench first printed the follower gate capacitance in farads under a name in femtofarads. It is now scaled.

8 Not run
=========

No noise estimate from .noise, no core-only sine at ss_cold, no crossings outside the three corners and no extraction have been run for this cut.
