=========================================
akisvtrackhold design notes
=========================================

These notes keep each design failure met on the way to the first and second cuts, with its cause and fix, and the numbers that set the sizes. Sections 1 to 7 describe the first cut, sections 8 to 13 the cascoded second cut, section 14 the third cut, whose output is taken from a sense node, and section 15 the compact redraw of the core with the changes that it brought. Every figure is a schematic simulation by ``signoff sim`` unless it says otherwise. Figures marked "core bench" come from a core-only deck with bench-made phases and a 30 fF load, which was a working deck and is not part of the project.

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

8 Second cut, hand sizing of the cascoded core
==============================================

The cascoded cell keeps the first cut's switch weighting and adds Mcn_A and Mcn_B on VCN, Mcp_1 and Mcp_2 on VCP, a body-biased p-well on VBB and a short mirror. The starting numbers came from single-device operating points at the three corners (plain ngspice on the kit's corner headers, one 5.6/0.7 um nfet_01v8_lvt finger and one 20 um pfet_01v8 finger):

* Bottom current at ss_cold, 0.55 V: 1.6 uA a 5.6/0.7 um finger without body bias, 10.4 uA at 0.4 V and 12.9 uA at 0.45 V, against 114 and 182 uA at 0.85 V. The span falls from 70 to 14.
* Power at tt: a finger of 5.6/0.7 um would put the core near 1.9 mW on a full-scale sine with 0.3 V of body bias, so the unit was cut to W/L 5 (two fingers of 4.2/0.84 um, 3.5 um2 each). The core then draws 0.62 mA at tt and 0.70 V.
* Mirror: pfet_01v8 carries 570 uA per 20 um at V_SG 1.24 V (L = 0.15 um), 1.39 V (0.2 um) and 1.53 V (0.3 um) at ss_cold, and its gds/Id at 40 uA is 1.4, 0.32 and 0.20 per volt. Node A must stay above about 0.5 V at ss_cold, 1.7 V, 0.85 V, where each side carries 0.6 to 0.7 mA.
* Mismatch: the 30-sample sigma split measured on three mirror sizes gives about 2.3 mV from the NMOS units, 3.0 to 4.3 mV from the mirror and 1.4 mV from the rest, so the mirror sets the sigma row.

The sizes kept are in cells/sv_core.spice, each with its reason.

9 Second cut, design failures
=============================

Each failure below was read from the waveform or the operating point of the failing node at the failing corner (core working decks with stand-in biases, then ``signoff sim``). Figures are schematic unless they say extracted.

* Zero-current state. With VCN taken from node B, a core that starts with B at 0 V keeps its cascodes off and stays dead (node X at 0 V, 26 uA of supply current at tt). The VCN generator gets a floor of about 0.6 V, which a working deck showed to be enough at ss_cold where 0.45 V was not.
* Node A rang after a 300 mV step with 1 um long cascodes (B undershot by 100 mV at ff_hot and recovered over 3 ns). The Cgs of Mcp on node Y put a pole below the A loop's crossover. Mcp and Mcn went to L = 0.5 um, which holds the settling error under 0.3 mV on the core alone.
* The channel-length share stayed at 7 to 28 mV at ff_hot with 0.15 um mirror fingers and 0.35 um cascodes, because node A sits 0.5 to 0.9 V above node B there and the short devices have little gain. A 0.25 um mirror and 0.5 um lvt cascodes bring the share to 2.3 mV at ff_hot (extracted, track_offset bench) and under 0.5 mV at tt and ss_cold.
* The VCP window of a pfet_01v8 cascode was empty at ss_cold with a 0.5 um device. The cascodes are pfet_01v8_lvt, whose threshold drops out of the window, which is set by the mirror's threshold.
* Hold error of -6 to -8 mV at the bottom of the range, most of it at ff_hot. The channel charge of S1, S2 and S4 leaves through VIN while PH1 falls, VIN dips 11 mV through the 200 ohm source, and G3 and G4 sample the dip. A 300 fF MIM on VIN inside the core holds the dip under 1 mV; the hold error at 0.70 V went from -5.9 to -1.9 mV at ff_hot.
* Hold loop ringing at ss_cold, 0.85 V (a 19 mV swing 1 to 3.5 ns into hold). S5 has almost no overdrive there, and its RC on G1 sits at the loop's crossover. A 9 fF MIM across S5 cut the swing to 8 mV; it carries no charge in either phase.
* Rising step at ss_cold ended 2 to 8 mV off, because the unit switches, with their body on VSS and 0.85 V on their source, barely conduct at -40 C (G1 settled with a 0.8 ns time constant). The switches moved into the VBB well, where the body bias lowers their threshold, and the error fell to 0.3 mV on the core alone.
* Mismatch sigma of 5.3 mV with the 160/0.2 um mirror. A 240/0.3 um mirror gave 3.7 mV but a node A of 1.2 pF and an sfdr of 43 dB on node B at ss_cold. The 200/0.25 um mirror gives 3.7 mV and 45 to 48 dB on node B; with more body bias when cold (0.51 V) it keeps the bottom of the range fast enough.
* The extracted core drew 11 uA from VBB at ss_cold and pulled it from 0.51 to 0.44 V. Magic gives the end dummies, whose source and drain share one net, a source area of zero, and the kit's model then gives that junction 2.3 uA at 0.5 V. The dummies now sit on VBB on every terminal, which leaves 0.3 nA.
* Settling of the whole circuit (schematic buffer) missed by 3 to 26 mV with the first buffer revision. Two causes were split apart by replacing one part at a time with a stand-in in working copies: the VCN shift chain falls slowly after a falling step of node B, so the cascodes leave saturation (26 mV at ff_hot), and the follower's gate charge couples the output's own transients into node B (about 1 mV at tt even with the VCN stand-in; 0.4 mV once the follower gate was isolated). A pull-down from VCN to node B, conducting only while VCN is too high, and a bootstrap of 12 fingers instead of 25 bring ff_hot to 3.2 mV and keep function and gain met. The coupling is not removed, and settling stays on the pending list (section 10).

10 Attempts on settling and droop in the second cut
===================================================

Each attempt below was run through the settle, droop and function benches on the extracted core at tt, ss_cold and ff_hot (``signoff sim`` on working copies of the project). Figures are the worst settling error, the worst droop and the function residual.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Settling, mV (tt / ss_cold / ff_hot)
     - Droop at 125 C, mV
     - Function, mV
   * - Buffer as first revised, 25 bootstrap fingers, shift-chain VCN
     - 4.4 / 5.3 / 25.7
     - not run
     - 3.3 / 1.8 / 19.7
   * - Twelve bootstrap fingers and a VCN pull-down (kept)
     - 1.0 / 6.2 / 3.2
     - -2.7 / -3.6 / -2.5
     - 1.4 / 3.0 / 3.1
   * - Unit width 5.5 um, mirror of twelve fingers, same buffer
     - 1.1 / 8.6 / 0.4
     - -1.5 / -2.0 / -1.2
     - 1.2 / 6.1 / 1.1
   * - Kept cut with 0.26 V of body bias at 125 C (a stand-in source in a working copy)
     - 2.0 / 5.9 / 1.7
     - -2.1 / -2.3 / -1.5
     - 1.8 / 2.3 / 2.3

The wider unit speeds the hold loop at the bottom of the range, where one unit's gm and about 0.4 pF of node B (node X follows B through VCN) set a time constant near 1.3 ns, and meets droop at tt and ff_hot. It also raises the top current at ss_cold, takes node A's headroom there and breaks the function row, which the kept cut meets, so it was not taken. More body bias when hot gained about 0.6 mV of droop but not the row, and it would break the p-well's leakage budget, so it was not taken either. Droop was met by the first cut (0.68 mV at worst) and is now missed: the read point 4 ns into hold falls on the hold loop's tail, not on leakage (the held gates move 0.7 mV in 16 ns at tt and 125 C). Section 12 gives the change that met it: larger Mn fingers, which shrink node B's excursion after the edge.

11 Bias and buffer, second cut
==============================

sv_bias keeps the first cut's beta multiplier and start-up and adds VBN (an nfet 5/1 diode at I_ref), VCP (a rubber diode of six pfet_01v8 20/0.2 um fingers, VDD - VCP = 1.47 V_SG, decoupled by 3.7 pF) and VBB (0.844 V_BE - 2.96 I_ref R from a vertical PNP and the multiplier's own resistor unit, decoupled by 1.5 pF). sv_buffer keeps a pfet_01v8_lvt follower with its well on OUT, bootstraps its drain with a second follower from IN, pulls up with twelve 14/1 um units on a decoupled VBP, and makes VCN from a replica of node B with a native level shift. The failures met on the way:

* The first VBB sink (a 5/2 um device on vbn) carried 0.69 I_ref instead of 0.5 and put VBB at 0.236 V at tt. Matched 5/1 um units mirrored from a four-unit diode give I_ref/2 exactly.
* A sink at full unit density sat 10 mV above V_DS(sat) at ff_hot. A quarter-density reference gives 59 mV of margin.
* The first rubber diode's divider took most of the sink at ss_cold and spanned only 1.25 to 0.84 V of VDD - VCP. A 400 kOhm divider of 0.35 um poly with a 3 I_ref sink fixed it.
* A pfet_01v8 10/5 um decoupling capacitor on VCP gave 2.0 pF at ff_hot, where its V_SG is near threshold. pfet_01v8_lvt gives 3.6 pF.
* VBB was raised from 0.40 to 0.51 V at -40 C (chain of 7 over 38 units instead of 6 over 10), because node B's sfdr at ss_cold rose from 44.9 to 47.0 dB in working runs.
* With contract 20/1.5 um pull-up units, 0.3 V/ns at ss_cold needed about 21 units and more than 0.3 mW. 14/1 um units on VBP halve the charge per ampere.
* Slew at ss_cold stayed at 0.13 to 0.16 V/ns while replica chains hung on OUT; the bootstrap was moved to IN.
* A cascode-gate diode from OUT with a 1 I_ref sink rang (drift -39 mV at ss_cold) once the follower's drain reached triode; the bootstrap's gate went to IN.
* Native VCN followers alone had a slope of 0.84 from body effect; a matched native diode and follower cancel it.
* Drift of 1 to 2 mV after 300 mV steps came from slow recovery of VBP and VBN; about 12 pF and 6.8 pF of MOS capacitance hold them.

12 Headroom, the hold-loop step and the ends of the range
=========================================================

Three benches were added to the second cut: headroom (command bench bench/headroom.sh), hold_loop (bench/hold_loop.spice) and the hold bench's figures at 0.55 V and 0.85 V. Figures in this section are from ``signoff sim`` on the extracted core, with the other blocks from their schematics, one bench at one corner. Each attempt ran on a working copy of the project that differs from it in the one change named; the kept cut is the project as it stands.

Headroom at ss_cold, 0.85 V
---------------------------

The headroom bench holds the core in track at 0.55 V and 0.85 V, reads the nets of each stacked device, and takes V_DS(sat) from one kit finger of that device set to the same terminal voltages. Its first run missed one value: McnA at ss_cold, 0.85 V had 15 mV against 50 mV. The operating point gives the cause: node A sits at 0.50 V there (the mirror's V_SG is largest cold and at the top current), XA sits at 0.35 V under VCN, and the 0.5 um cascode's V_DS(sat) is 0.136 V, which leaves 0.155 V of V_DS 15 mV of margin. Mn4 at the same point had 95 mV, so the stack had room, but not in McnA. The attempts, on the core with 4.2/0.84 um Mn fingers, each with the layout rebuilt (DRC and LVS clean) and figures in mV at ss_cold and ff_hot:

.. list-table::
   :header-rows: 1

   * - Cascode (W/L um), VCN shift resistor
     - McnA headroom, ss_cold / ff_hot
     - Mn headroom, ss_cold / ff_hot
     - lambda_n share at ff_hot
     - Worst settling, tt / ss_cold / ff_hot
   * - 10/0.5, 15.3 kOhm (before)
     - 15 / 99
     - 95 / 75
     - 0.53
     - 1.0 / 6.2 / 3.2
   * - 10/0.35, 15.3 kOhm
     - 29 / 107
     - 103 / 89
     - 0.56
     - 1.5 / 4.6 / 3.0
   * - 10/0.3, 15.3 kOhm
     - 38 / 114
     - 102 / 90
     - 0.60
     - 1.6 / 4.4 / 2.9
   * - 10/0.25, 15.3 kOhm
     - 58 / 124
     - 96 / 88
     - 0.82 (missed)
     - 1.7 / 4.4 / 2.9
   * - 10/0.3, 13.5 kOhm (kept)
     - 55 / 132
     - 88 / 73
     - 0.68
     - 2.1 / 4.6 / 2.9

Wider cascodes (15 and 20 um at 0.5 um, schematic) made McnA worse, 10 and 5 mV: a lower V_GS lifts XA and takes McnA's V_DS. The shorter cascode lowers the model's V_DS(sat) (0.10 V at 0.3 um) more than it lowers V_GS, and the smaller shift lowers XA by about 30 mV at every corner, which Mn can spare. The 0.25 um cascode met the headroom on the old shift but lost gain, so the lambda_n share missed at ff_hot. This cut met every headroom value, with the thinnest at Mcp2, ff_hot, 0.55 V (52 mV). It cost 0.5 mV of settling at tt and gained 1.6 mV at ss_cold against the cut before. With the larger Mn fingers that followed (below), the shift resistor went to about 13 kOhm (26.6 um) to keep McnA at 52 mV.

Hold-loop step
--------------

The hold_loop bench gives node B a 2 uA current step 10 ns into a 33 ns hold, against a twin that takes none, and reads the overshoot of the difference. At 0.55 V the response is monotonic at every corner (6.6 to 6.9 mV). At 0.85 V it overshoots 4.4% at tt, 2.3% at ff_hot and 42% at ss_cold. The waveform at ss_cold, 0.85 V (the run folder's deck with node B, G1, XB and VCN saved): B peaks at 2.72 mV 1.3 ns after the step and settles at 1.91 mV with a period near 3.5 ns, and G1 lags B by about 0.7 ns through S5. S5, one 1/0.15 um unit with 0.85 V on its source and its body on VBB, has little overdrive there, and its on-resistance with about 60 fF of G1 sits near the loop's crossover, where one unit's gm at the top current drives node B. These figures and the attempts below are on the core with 4.2/0.84 um Mn fingers (layout rebuilt each time, DRC and LVS clean):

.. list-table::
   :header-rows: 1

   * - Change
     - Overshoot at ss_cold, 0.85 V
     - What else moved
   * - none (kept)
     - 42%
     - sfdr at ff_hot 44.4 dB, droop at tt -2.7 mV
   * - S5 of two units
     - 16.8%
     - sfdr at ff_hot 43.96 dB (missed), droop at tt -3.0 mV
   * - S5 of three units
     - 7.4%
     - sfdr at ff_hot 43.5 dB (missed), droop at tt -3.4 mV
   * - S5 of four units
     - 3.3%
     - sfdr at ff_hot 43.1 dB (missed), droop at tt -3.7 mV
   * - Cff 3 x 3 um (about 18 fF)
     - 38%
     - not run further
   * - Cff 4 x 4 um (about 32 fF)
     - 34%
     - settling at ss_cold 11.0 mV
   * - Cff 5 x 5 um (about 50 fF)
     - 30%
     - settling at ss_cold 17.2 mV
   * - S5 of two units and Cff 4 x 4 um
     - 16.0%
     - settling at ss_cold 10.9 mV

A wider S5 moves the loop's second pole up and damps it, but the larger switch leaves more signal-dependent charge on node B and G1 when PH2 rises, and the loop at the bottom of the range is too slow to clear it by the read point, so the ff_hot sfdr row and the droop row lose. A larger Cff adds a feedforward path round S5 but loads node B in track. Each fix trades a binding row for the project's budget row. With the larger Mn fingers kept below, G1 carries more gate and the overshoot at 0.85 V grew to 12.4% at tt and 69% at ss_cold; two S5 units then gave 1.8% and 33%, and three gave 0.1% and 18%, but both missed the droop row at ff_hot (-1.50 and -1.77 mV). S5 stays one unit, and the overshoot stands on the pending list with its best figure, 3.3% at ss_cold from a cut that misses sfdr.

Droop, read from the waveform
-----------------------------

The droop run at tt and 125 C, 0.55 V, on the core with 4.2/0.84 um Mn fingers, with node B, the held gates, XB, node A, VCN and VBB saved: after PH1 falls at 35 ns, G2 and G3 step down by 21 and 29 mV and G4 by 10 mV, node A rises 12 mV over about 1.5 ns, and node B rises 26 mV to a peak near 37 ns, 12 mV above the value it ends at. From 37 to 39 ns node B falls with a time constant near 1.1 ns, and at the read point (39 ns) it is still 2.0 mV above its end value, with the output 2.6 mV above its own. The comparator's decision at 39.2 ns and its reset at 42.3 ns kick node B down by 5.6 and 2.2 mV through the follower, and the hold loop brings it back within about 1.5 ns each time. The held gates move 0.6 to 0.8 mV over the 16 ns, which through G3 + 2 G4 - 2 G2 accounts for about 0.6 mV of node B's end value, so leakage is a small part. Most of the droop figure is the tail of the excursion: the A side's current falls at the edge, node A (core_tau_a 0.79 ns at tt) follows slowly, the mirror keeps feeding node B the old current, and node B rises until the hold loop and node A catch up. A faster node A needs less mirror gate (the mismatch row) or more current (power). The steps on the held gates set the size of the excursion, and they shrink as the gates grow, which the next part uses.

Larger Mn fingers against droop
-------------------------------

Each attempt below changes one size of the core, rebuilds the layout (DRC and LVS clean) and runs the droop, settle, headroom and, where listed, the mismatch benches on the extracted core. Droop is at 125 C, 0.55 V; settling is the worst of both steps; sigma is the row's 30-sample figure at 0.70 V and, in brackets, the spread of all 90 held errors of that run (three track-and-holds, each against its own mean); McnA is its headroom at ss_cold, 0.85 V. Figures are tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1

   * - Change from the cut above
     - Droop, mV
     - Settling, mV
     - Sigma, mV
     - McnA, mV
   * - none: Mn 4.2/0.84 um, mirror 20/0.25 um fingers
     - -2.67 / -3.34 / -2.38
     - 2.1 / 4.6 / 2.9
     - 5.08 (4.16)
     - 55
   * - mirror fingers 20/0.3 um
     - -2.85 / -4.02 / -2.41
     - 2.2 / 5.1 / 3.4
     - 4.15 (3.64)
     - 18
   * - mirror fingers 24/0.25 um
     - not run
     - not run
     - 4.15 (4.06)
     - 69, Mcp2 at ff_hot 38
   * - mirror fingers 24/0.3 um
     - -3.38 / -5.31 / -2.82
     - 2.3 / 5.5 / 4.5
     - not run
     - 33
   * - Mn fingers 5.0/1.0 um
     - -1.60 / -1.75 / -1.49
     - 2.7 / 7.6 / 3.8
     - 3.87 (3.75)
     - 50
   * - Mn fingers 5.5/1.1 um
     - -1.23 / -1.30 / -1.22
     - 3.5 / 9.6 / 5.2
     - not run
     - 48
   * - Mn fingers 5.5/1.1 um, shift resistor 26.6 um (kept)
     - -1.20 / -1.25 / -1.22
     - 3.6 / 9.9 / 5.3
     - 4.59 (4.35)
     - 52
   * - kept cut, shift chain at 4 I_ref (diode, sink and source doubled, resistor halved)
     - -1.16 / -0.99 / -1.28
     - 4.0 / 8.8 / 6.7
     - not run
     - 49

The 20/0.3 um mirror also brought the lambda_p share at ff_hot from 2.30 to 1.23 mV and the hold error there from -3.41 to -2.15 mV, but it took McnA's headroom at ss_cold, 0.85 V (18 mV) and cost droop, so it was not kept. The mismatch draws of one design do not carry over to the next (the sample-by-sample correlation between these runs was under 0.35), so each 30-sample sigma is an independent estimate that scatters by about 13%. The spreads in brackets, from 90 held errors each, lie between 3.6 and 4.4 mV for every size tried, which is within that scatter of each other: none of these sizes moves the mismatch by a measurable amount, and the row at 5 mV is met or missed by the draw. The larger Mn fingers (6 um2, W/L 5 kept) take the same switch charge on more gate, so the steps on the held gates at the edge and node B's excursion shrink, and droop is met at every corner with 0.25 mV to spare. The sfdr rows gain 1.8 dB at ff_hot (46.2 dB) and power is 1.76 mW at tt.

They cost settling. The waveform of the kept cut's rising step at ss_cold (the run folder's deck with node B, the gates, XB and VCN saved) shows why: VCN rises at about 0.09 V/ns behind node B and reaches its final value only after the track phase has ended, XB ends the track phase at 0.30 V against 0.35 V settled, and G1, G3 and G4 end it 3 to 8 mV above 0.85 V. The reading is that the rising X nodes pull the large Mn gates up through their gate-drain capacitance, and the unit switches, with 0.85 V on their source at -40 C, do not pull them back before the edge. The held gates then sit 5 to 9 mV above their settled values and the held output 10 mV. Twice the shift chain's current (the last row) did not clear it, so VCN's slew is not the whole cause. Settling was missed before this change and stays on the pending list; the droop row, missed before, is met.

Node A and node B time constants
--------------------------------

signoff/sv_core.toml holds core_tau_a and, new in this revision, core_tau_b, the 63% times of node A and node B after a 20 mV step down to 0.55 V in track (``signoff sim signoff/sv_core.toml core_tau``, extracted core). The waveform of the kept cut at tt (node B, node A, G1, G2, VCN and XB saved): G1 follows VIN within 0.5 ns, and node B first rises 1.6 mV, because Mn1's current falls at once while the mirror still feeds the old current, so the track loop through S3 and Mn2 lifts G2. Node B turns down only as node A rises, and reaches 63% of its move 1.68 ns after the step, against node A's 0.84 ns. Node B's time is therefore node A's and then its own loop's. The working copies of this section, run through the same bench, give (ns, tt / ss_cold / ff_hot):

.. list-table::
   :header-rows: 1

   * - Cut
     - tau_A
     - tau_B
   * - Mn 4.2/0.84 um, mirror 20/0.25 um, one S5 unit
     - 0.79 / 0.86 / 0.77
     - 1.67 / 1.74 / 1.75
   * - same, two S5 units
     - 0.79 / 0.86 / 0.77
     - 1.68 / 1.74 / 1.75
   * - same, Cff 4 x 4 um
     - 0.80 / 0.87 / 0.77
     - 1.71 / 1.79 / 1.78
   * - same, mirror 20/0.3 um
     - 0.83 / 0.91 / 0.79
     - 1.73 / 1.81 / 1.79
   * - same, mirror 24/0.25 um
     - 0.84 / 0.92 / 0.83
     - 1.77 / 1.83 / 1.84
   * - Mn 5.0/1.0 um
     - 0.81 / 0.88 / 0.80
     - 1.66 / 1.71 / 1.75
   * - Mn 5.5/1.1 um, shift 26.6 um (kept)
     - 0.84 / 0.90 / 0.84
     - 1.68 / 1.69 / 1.80
   * - kept, two S5 units
     - 0.84 / 0.90 / 0.84
     - 1.69 / 1.69 / 1.81

None of these moves either figure by more than 0.1 ns: node A is set by the mirror's gate (about 0.9 pF for 200/0.25 um a side, estimated from its area) on the diode's gm, and node B waits for node A. The budget of 0.35 ns needs a mirror of a fraction of that gate, which sections 9 and 10 show costs the mismatch row, or several times the current. Both rows stay on the pending list with their best figures, 0.77 ns and 1.66 ns.

Hold error at the ends of the range
-----------------------------------

The hold bench runs two more track-and-holds at 0.55 V and 0.85 V beside the row's 0.70 V one, each with its 20 mV pre-step from inside the range. On the kept cut the hold error at 0.55, 0.70 and 0.85 V is -0.22, -0.48 and 1.22 mV at tt, 0.64, 0.77 and 2.91 mV at ss_cold, and -1.55, -3.21 and -2.79 mV at ff_hot (``signoff sim signoff/akisvtrackhold.toml hold``, extracted core). The first version stepped the 0.55 V instance up from 0.53 V, outside the range, where at ff_hot the output followed only 0.72 of the pre-step and the bench printed no figure.

A kit fact met here
-------------------

In the ff corner, a pfet_01v8 of W = 20 um and L = 0.25 um given as literal numbers and the same device given through parameters ({wp}, {lp}) evaluate differently: 29.6 uA and 14.1 uS against 27.5 uA and 10.3 uS at the same terminal voltages. The extracted netlist writes literal sizes, and a kit finger written with literal sizes gives exactly the currents of the extracted core's own device (checked at ff_hot on one Mp1 finger). The command benches therefore write the sizes of cells/sv_core.spice into their decks as numbers. The schematic core takes its sizes through parameters, so at ff_hot its mirror does not evaluate as the drawn core does; this is one reason why schematic and extracted figures differ by more than the wiring would explain. The cause inside the kit's model files was not traced.

13 Behavioural model
====================

Figures in this section are from the second cut, with the output at node B; section 14 gives the third cut's lead and agreement.

The model bench (model/characterise.py, ``signoff sim signoff/akisvtrackhold.toml model``) characterises the whole track-and-hold on the extracted core and compares model/sv_trackhold.sv with it over a 32-period ramp from 0.55 to 0.85 V. The first version of the model took the four parameters named for it: offset, pedestal and a cubic from seven DC levels, a time constant from the 300 mV steps, and the droop rate. At tt the model's held samples fell 1.45 to 2.84 mV under the transistors' over the ramp, most at the bottom of the range, against 1.5 mV.

The cause is the cell's acquisition lead (DR-2). A DC twin at the first sampled input and the ramping track-and-hold were compared at the sampling edge at 35.05 ns. G3 and G4 follow VIN through their switches within 0.1 mV, but G2 samples node B, which lags a ramp of 0.94 mV/ns by about 1.5 ns in track. G2 was held 1.12 mV lower than the twin's, and since the held value goes as G3 + 2 G4 - 2 G2, node B came back 2.5 mV higher than the twin's, as if the input had been sampled 1 to 2.5 ns after the edge. A model characterised at DC alone cannot see this.

The fix puts the lead into the model. Three slow ramps at 1.5 mV/ns (the full-scale sine's largest slope) pass 0.60, 0.70 and 0.80 V at the CLK edge, and each held output, set against the DC transfer, gives the lead at that level. The model samples its tracked input plus the lead times the input's slope, with the lead linear in the level. The agreement then became 0.43, 0.44 and 0.38 mV at tt, ss_cold and ff_hot. The following table lists the lead measured from the CLK edge at the three levels (``signoff sim signoff/akisvtrackhold.toml model --corner CORNER``, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.60 V
     - 0.70 V
     - 0.80 V
     - Fitted slope
   * - tt
     - 1.90 ns
     - 1.28 ns
     - 0.90 ns
     - -4.99 ns/V
   * - ss_cold
     - 1.85 ns
     - 1.11 ns
     - 0.78 ns
     - -5.35 ns/V
   * - ff_hot
     - 2.19 ns
     - 1.63 ns
     - 1.23 ns
     - -4.81 ns/V

With the lead the model's 4096-sample SFDR fell from 56.1 dB (static cubic alone) to 48.0, 47.9 and 46.5 dB, against 47.5, 46.8 and 46.2 dB from the transistors' 64 samples at 1/64 of fs. Both are set by the second harmonic that the varying lead makes, so the sfdr_model stretch row misses by the same cause as DR-2 and stays on the pending list. The lead is not linear in the level (its drop from 0.60 to 0.70 V is 1.4 to 2.2 times its drop from 0.70 to 0.80 V), which the model's linear lead leaves out; the agreement of about 0.4 mV includes it.

The model pedestal row holds the characterised pedestal within the hold error row's 4 mV. A planted fault (tests/faults/s3_unit_on_g3.patch) draws one S3 unit onto G3 and moves the pedestal at ss_cold from 0.79 to -11.8 mV, while the model still agrees within 0.26 mV, because the model is characterised from the faulty circuit.

14 Third cut: the sense node, node B's rows and a faster node A
================================================================

The third cut takes the output from a sense node SO instead of node B, adds two rows on node B's loops, and shrinks the mirror. Figures in this section name their source: "schematic" is ``signoff sim ... --schematic`` on a working copy that differs from the project in the change named, "extracted" is the drawn core. Each attempt ran one bench at one corner in a run folder of its own.

The sense node (DR-21, DR-22, DR-25)
------------------------------------

In track node B carries the track offset d of the cell, and the held value returns to VIN whatever the mismatch; read at node B, the hold error is -d. sv_core's output port is now SO, with two switches outside the weighting: Ssa from VIN on PH1 and Ssb from node B on PH2 (nfet_01v8_lvt, L = 0.15 um, body on VBB). S1 and S5 keep one unit each, as the technique weights them (DR-23). Node B, G1 to G4, A, XA and XB are labelled in the layout, and every bench that reads node B (core_tau, hold_loop, headroom, noise, hold, track_offset and the new track_loop and hold_offset) probes it by its hierarchical name, so that a missing label stops the bench.

The port was moved first with nothing else changed, on a copy with Ssa and Ssb shorted so that SO was node B. At tt its figures agreed with the second cut's to the printed digit (schematic): hold error -0.474 mV, tau_A 0.729 ns, tau_B 1.472 ns, the lambda_p and lambda_n shares 0.400 and 0.142 mV, and the least Mn headroom 87 mV.

Two rows on node B (DR-26)
--------------------------

With the output from VIN in track, the locked stability row's step passes through Ssa and the buffer and no longer sees the track loop through S3 and G2. bench/track_loop.spice holds PH1 on, steps the input by 30 mV about 0.55, 0.70 and 0.85 V in both directions and reads node B's overshoot (row track_loop_overshoot, at most 10%). bench/hold_offset.spice sets the core in hold at a DC point with G2, G3 and G4 forced to their track values at 0.55, 0.70 and 0.85 V, and reads G1 - VIN (row hold_offset_lambda, within 0.75 mV): the part of the held value's offset that the channel-length term leaves once the weighted charge is taken out. The hold_loop bench still injects into node B, and also prints the overshoot of SO and VOUT at 0.85 V.

Droop with the sense node
-------------------------

With Ssa and Ssb one 4/0.15 um device each and the second cut's sizes, droop at ss, 1.7 V, 125 C missed: -2.65 mV at 0.55 V and 1.42 mV at 0.85 V (schematic). The waveform at 0.55 V (node B, SO, VIN and VOUT saved): at the sampling edge VIN dips 10 mV, SO 14 mV and node B 17.7 mV; at the PH2 rise node B jumps 24 mV and SO 11.5 mV, the joined node climbs to 13.6 mV above its end value at 36.6 ns and decays with a time constant near 1 ns, so that at the 39 ns read node B is 1.67 mV and VOUT 2.65 mV above their end values. With an ideal copy of SO driving the buffer (a voltage-controlled source in place of the follower's gate, diagnostic only) droop was 0.24 and 0.35 mV: the follower's, bootstrap's and clamp's gates on SO, about 0.4 to 1.3 pF on the edges, slow node B's hold loop, and the comparator's kick at 40 ns returns -2.7 mV into node B through the follower's gate. Holding VCN or VBB at a constant (diagnostic) left -2.63 and -2.55 mV, so neither bias node carries the error.

The attempts, droop at 0.55 V / 0.85 V in mV at ss_cold, 125 C (schematic unless marked):

.. list-table::
   :header-rows: 1

   * - Change from the first sense-node copy
     - Droop
     - Other rows
   * - none (Ssa and Ssb 4 um, mirror 10 x 20/0.25 um, follower and bootstrap twelve fingers)
     - -2.65 / 1.42
     - --
   * - Ssb 2 um
     - -2.46 / -0.04
     - --
   * - Ssb 8 um
     - -3.57 / 3.39
     - --
   * - Ssb 1 um
     - -2.77 / 1.13
     - --
   * - Ssa 2 um
     - -2.68 / 1.90
     - --
   * - Ssa 8 um
     - -2.42 / -0.03
     - droop tt -1.20 / 0.05, ff_hot -0.52 / 0.01; settling at ss_cold 1.26 / 2.43 mV
   * - Ssa 8, Ssb 8 um
     - -3.47 / 2.18
     - --
   * - Ssa 8, Ssb 2 um
     - -2.10 / -1.24
     - --
   * - Ssa 8, Ssb 1 um
     - -1.99 / 3.40
     - --
   * - Ssa 16, Ssb 2 um
     - -0.85 / -3.42
     - --
   * - Ssa and Ssb complementary, PMOS on the inverted phase (best of the variants)
     - -2.23 / -0.48
     - --
   * - Ssa and Ssb with their body on VSS
     - -2.66
     - --
   * - follower eight fingers
     - -2.31 / 1.59
     - --
   * - bootstrap eight fingers
     - -2.29 / 1.45
     - --
   * - bootstrap six fingers
     - -2.20 / 1.40
     - --
   * - follower and bootstrap eight fingers
     - -1.92 / 1.58
     - --
   * - follower nine fingers of 20/0.35 um, bootstrap eight
     - -1.72 / 1.45
     - --
   * - a pre-stage between SO and the follower (three versions)
     - not kept
     - each rang and broke the buffer rows: buffer_slope -2.7 to -10.8%, VOUT 1.607 V at ss_cold, 0.85 V
   * - mirror 6 x 20/0.2 um (next subsection)
     - -1.86 / 1.30
     - --
   * - mirror 6 x 20/0.2 um, follower nine of 20/0.35 um, bootstrap eight
     - -1.19 / 1.36
     - buffer_slope -2.00% at ss_cold
   * - mirror 6 x 20/0.2 um, follower and bootstrap eight
     - -1.32 / 1.47
     - droop tt -0.47 / 0.11, ff_hot -0.08 / -0.01; buffer_slope -1.77% at ss_cold, -2.12% at ff_hot
   * - same, Ssa 8 um
     - -1.20 / 0.01
     - buffer_slope -1.77% at ss_cold
   * - same, follower and bootstrap ten
     - -1.36 / -0.12
     - buffer_slope -1.59% at ss_cold
   * - mirror 6 x 20/0.2 um, follower and bootstrap eight, Ssa 8 um, extracted
     - -1.54 / 0.04
     - droop tt -1.25 / -0.12, ff_hot -0.96 / -0.26 (extracted)

The follower and bootstrap cut takes gate off SO; the smaller mirror speeds node A, which node B's hold loop waits for; and a wider Ssa puts more charge onto SO at the PH1 fall, against Ssb's kick at the PH2 rise, which moves the 0.85 V figure most. Fewer bootstrap fingers cost buffer_slope (the bootstrap holds the follower's V_DS), which stays on the pending list.

The extracted core missed by 0.04 mV. The schematic-to-extracted difference was split by groups of extracted capacitors on the ss_cold run folder (run.sp and cells.spice copied, one group deleted, ngspice run in the folder): droop at 0.55 V was -1.54 mV as drawn and -1.30 mV with every extracted capacitor deleted (the schematic's -1.20 mV; the rest is the drawn devices' diffusion), -1.39 mV without node B's, -1.40 mV without those of A, YA and YB, -1.40 mV without PH1's and PH2's, -1.56 mV without SO's, and -1.65 and -1.71 mV without the held gates' and XA's and XB's. The drawn node B (82 fF), node A (92 fF) and the phases' coupling each add about 0.15 mV; the compact redraw is the place to remove them. The waveform of the same run (extracted, ss_cold, 125 C, 0.55 V): node B and SO peak 5 mV above their end value at 37 ns and decay with a time constant of about 1.4 ns, so that at the 39 ns read node B sits 1.24 mV and VOUT 1.54 mV above their end values; node A creeps up by 0.8 mV over the same time. With the widths of Ssa and Ssb edited in the extracted netlist (no redraw), droop at 0.55 / 0.85 V at ss_cold, 125 C was (extracted, widths in um):

.. list-table::
   :header-rows: 1

   * - Ssa / Ssb
     - ss_cold
     - tt
     - ff_hot
   * - 8 / 2
     - -0.70 / -1.55
     - --
     - --
   * - 8 / 3
     - -1.12 / -0.68
     - --
     - --
   * - 10 / 3
     - -0.70 / -1.35
     - --
     - --
   * - 12 / 3
     - -0.25 / -2.00
     - --
     - --
   * - 12 / 2
     - 0.23 / -2.86
     - --
     - --
   * - 10 / 4
     - -1.14 / -0.58
     - -0.99 / -0.21
     - -0.81 / -0.28
   * - 11 / 4 (kept)
     - -0.93 / -0.88
     - -0.85 / -0.26
     - -0.74 / -0.29
   * - 12 / 4
     - -0.72 / -1.19
     - -0.70 / -0.30
     - -0.66 / -0.31
   * - 16 / 4
     - 0.21 / -2.35
     - --
     - --

Ssa of 11/0.15 um balances the two levels at ss_cold. It was then drawn (DRC and LVS clean) and the whole sign-off run on it (last subsection).

Node A's speed (DR-24)
----------------------

Hand sizing. Node A is the mirror's diode node: its pole is g_m of the diode side over the gate on A. With ten 20/0.25 um fingers a side, an estimate of about 0.77 pF on node A (the mirror's gates and the Mcp pair's share) against 1.54 mS at 0.55 V, tt gives node A's own time constant as about 0.5 ns. Six fingers of 20/0.2 um a side cut the mirror's gate area from 50 to 24 um2 a side, and the same current then gives a V_SG about 5 mV higher at ss_cold, 0.85 V, which McnA's headroom takes. The VCP replica (wrubber) went from 20 to 25 um so that VCP sits in the middle of the Mcp pair's window at ff_hot with the shorter mirror. The mirror's mismatch no longer reaches the output, because SO reads VIN in track and the held value in hold.

Before choosing, the core_tau step (20 mV down to 0.55 V in track) was read node by node on the second-cut core (schematic, 63% times after the source's step at ss_cold / tt): VIN 0.15 / 0.14 ns, G3 0.22 / 0.20 ns, G1 0.31 / 0.27 ns, G4 0.41 / 0.37 ns, node A 0.82 / 0.76 ns, YA 0.99 / 0.95 ns, node B 1.36 / 1.33 ns and G2 1.44 / 1.39 ns. The input network (200 ohm into the input capacitor and the Mn gates behind S1, S2 and S4, with S2's one unit into Mn4's 0.14 pF) alone accounts for about 0.35 ns of node A's time, node A's own pole for about 0.47 ns, and the YA pole for about 0.13 ns; node B then lags node A by about 0.54 ns through the S3 and Mn2 gate loop. A budget of 0.35 ns for tau_A and tau_B is therefore out of reach with the mirror and the Mcp pair alone: the input path takes it before node A moves.

The attempts (schematic, tau in ns at ss_cold / ff_hot unless marked):

.. list-table::
   :header-rows: 1

   * - Mirror, Mcp pair, VCP replica
     - tau_A
     - tau_B
     - Rows it broke
   * - 6 x 20/0.2 um, Mcp 6 x 20/0.35 um, replica L 0.18 um
     - 0.70 / 0.63
     - 1.10 / 1.09
     - headroom_mcp 37.6 mV at ff_hot, lambda_p share 4.77 mV, lambda_n share 0.81 mV
   * - 6 x 20/0.2 um, Mcp 8 x 20/0.5 um, replica 28 um
     - not kept
     - not kept
     - Mp2 headroom 47.9 mV at ff_hot, lambda_p 2.65 mV, lambda_n 0.754 mV
   * - 6 x 20/0.2 um, Mcp 8 x 20/0.5 um, replica 25 um
     - 0.676 / 0.600 (tt 0.615)
     - 1.131 / 1.144 (tt 1.094)
     - node A overshoot 3.3, 2.0 and 10.4% at tt, ss_cold and ff_hot; headroom_mcn 49.9 mV at ss_cold, lambda_n 0.754 mV at ff_hot; power 1.76 mW at tt
   * - 8 x 20/0.2 um, replica 22 um
     - 0.715 / 0.653
     - 1.20 / 1.24
     - headroom_mcp 27.8 mV at ff_hot, lambda_p 2.96 mV, lambda_n 0.80 mV
   * - 6 x 20/0.2 um, replica 25 um, shift resistor 25.7 um
     - not run
     - not run
     - headroom_mcn 53.8 mV, lambda_n 0.786 mV at ff_hot, settling 1.55 mV at ss_cold

The third line was kept. Its two marginal misses came from VCN: with the buffer's follower cut to eight fingers (previous subsection) VCN rose further, and McnA had 32.8 mV at ss_cold, 0.85 V. The cause is the replica of node B in the buffer, a diode of follower fingers that must run at the follower's current density so that it sits at the buffer's input; with three replica fingers for eight followers the replica sat about 20 mV high. Two replica fingers for eight followers keep the second cut's ratio (three for twelve). The shift resistor then trades McnA's headroom at ss_cold against the lambda_n share at ff_hot (schematic):

.. list-table::
   :header-rows: 1

   * - Replica fingers, shift resistor length
     - McnA headroom at ss_cold, 0.85 V
     - lambda_n share at ff_hot
   * - 3, 26.6 um
     - 32.8 mV
     - 0.638 mV
   * - 3, 24.5 um
     - 42.0 mV
     - 0.690 mV
   * - 3, 23.6 um
     - 45.9 mV
     - 0.716 mV
   * - 2, 26.6 um (kept)
     - 50.4 mV
     - 0.741 mV
   * - 2, 25.2 um
     - 56.6 mV
     - 0.789 mV

Both rows are met on the kept line with under 1 mV to spare; a third knob (node A's level, set by the mirror's V_SG) would be needed to widen that window.

Layout
------

layout/sv_core.tcl keeps the second cut's floorplan. Ssb and Ssa stand one pitch beyond the VIN riser, level with the unit switches on their gate side, and face each other across SO, whose own strap on metal 2 keeps it off the held gate buses; the SO pin is the last port. The mirror row is drawn with six fingers a side of 20/0.2 um, Ssa at 11 um and Ssb at 4 um. Node B, G1 to G4, A, XA and XB carry labels, so the extracted netlist names them. The core is DRC clean in Magic and KLayout with an LVS match, 4580.5 um2, and the four planted faults are caught; the PH1-stuck, switch-weighting and S3-on-G3 patches were regenerated for the sense node's netlist, and the layout patch applies unchanged (``signoff run signoff/sv_core.toml`` and ``signoff run signoff/akisvtrackhold.toml``). The wiring capacitance that Magic extracts on each internal node, summed over its coupling capacitors: node A 92.3 fF, node B 82.1 fF, YA 55.5 fF, YB 55.2 fF, XB 48.1 fF, XA 47.5 fF, G2 24.8 fF, G4 21.4 fF, G1 20.9 fF, G3 20.6 fF, SO 4.0 fF.

The kept cut
------------

Mirror 6 x 20/0.2 um a side, Mcp pair 8 x 20/0.5 um a side, VCP replica 25 um, Ssa 11/0.15 um, Ssb 4/0.15 um, follower and bootstrap eight fingers each, the replica of node B two fingers, shift resistor 26.6 um. On the extracted core (``signoff run`` on both configurations, the run that CI makes) every locked row is met except settling: hold error -0.38, -0.16 and -1.07 mV at tt, ss_cold and ff_hot (within 1.19 mV at every level), sigma 0.16 mV over 30 samples against 4.59 mV with the output at node B, gain error -1.36, -2.01 and -2.04%, droop within 0.92 mV, sfdr 50.3, 47.1 and 50.1 dB, power 1.77 mW at tt, function within 1.79 mV, stability 0%. Settling is 4.29 mV (rising) and 1.52 mV (falling) at ss_cold and 1.31 mV (falling) at tt, against 9.94, 0.55 and 3.64 mV on the second cut. tau_A is 0.71, 0.78 and 0.69 ns (node A's overshoot 2.8, 2.2 and 6.3%) and tau_B 1.31, 1.34 and 1.36 ns, against 0.84 to 0.90 ns and 1.68 to 1.80 ns before.

Rows that this cut moved the wrong way, each on the pending list: buffer_slope now misses at ss_cold (-1.80%) beside ff_hot (-2.13%), from the bootstrap cut; track_offset_lambda_p at ff_hot went from 2.35 to 2.60 mV with the shorter mirror. headroom_mcn (50.5 mV at ss_cold) and the lambda_n share (0.74 mV at ff_hot) are met with little to spare. The new rows are met: track_loop_overshoot at most 3.9% and hold_offset_lambda within 0.09 mV at every corner and level. hold_loop_overshoot still misses at ss_cold, 0.85 V (52.9%); SO overshoots 67.0% and VOUT 48.5% on that injection.

The model was characterised again on this core: its acquisition lead from the CLK edge at 0.60, 0.70 and 0.80 V is 1.46, 0.98 and 0.70 ns at tt, 1.38, 0.86 and 0.43 ns at ss_cold and 1.65, 1.20 and 0.91 ns at ff_hot, the agreement over the ramp 0.32, 0.31 and 0.45 mV, and its 4096-sample SFDR 50.9, 47.6 and 50.8 dB against the 54 dB stretch row (``signoff run signoff/akisvtrackhold.toml``, extracted core).

15 Compact redraw of the core
=============================

The third cut's core was a column about 160 um tall, with node B, node A, XA and XB running most of its height between the NMOS quad and the PMOS mirror (DR-27). This section records the redraw, its node capacitances, and the three attempts on the settling row that followed on the drawn core. "Extracted" figures are from ``signoff sim signoff/akisvtrackhold.toml BENCH --corner CORNER`` on the drawn core of the revision named, "schematic" ones from the same command with ``--schematic`` on a working copy that differs in the change named.

Floorplan
---------

The floorplan was drawn on paper first, as rows with their order and the run of each signal net, and then scripted in layout/sv_core.tcl with straight wires only.

* The PMOS well stands left of the deep n-well, 4.6 um from it. Its lower row is the mirror, one generator cell of fourteen 20/0.2 um fingers with A B B A pairs and two end dummies, as before. Its upper row holds Mcp2 on the left and Mcp1 on the right, each one cell of eight 20/0.5 um fingers on shared diffusion, so that each drain strip serves two fingers.
* The NMOS column rises from McnA through the two Mn rows to McnB and the switch row. Each cascode is one cell of eight 10/0.3 um fingers. Mn1 to Mn4 keep the common-centroid rows with end dummies and the tap row between them. McnB's and Mcp1's drain straps sit at one level, so node B is one metal 2 line from Mcp1 across the gap to McnB, a metal 3 trunk left of McnB up to the switch row, and the switch row's bus. McnA's drain runs level with the mirror's gate bars to the node A trunk in the gap between the wells, and Mcp2's drain drops onto the mirror's upper gate bar.
* The cascodes carry no matched current, so they have no dummies. Their strips and the Mn fingers' strips stay on li, with an mcon and a via only where a strap crosses a strip of its own net (one strap a net across the middle of each cascode). The li adds about 25 ohm in series with each cascode net, against about 1 kohm of 1/gm, and keeps metal 1 of the drain strips from running beside the neighbouring source strips.
* G1, node B, the sense switches and the two G1 capacitors sit on the left of the column, the held gates' trunks G2 to G4 on its right, 1.6 um apart, with the VSS trunk beyond them. Each Mn row's gate buses keep a VSS line between the G1 bus and the held gates' buses.
* Cin stays above the deep n-well with the VIN riser beside the switch row.

Node capacitances
-----------------

The wiring capacitance of each internal node was read from the extracted netlist that ``signoff run signoff/sv_core.toml`` writes (build/signoff/sv_core/netlists/sv_core.spice) as the sum of every extracted capacitor that names the node. The second cut's figures come from the same procedure on a clone of its revision (75ca4b7), where node B is the output port OUT; the third cut's are those of section 14. The redraw's figures are from the kept layout.

The following table lists them in fF.

.. list-table::
   :header-rows: 1

   * - Node
     - Second cut
     - Third cut
     - Redraw
   * - node B
     - 80.6
     - 82.1
     - 28.7
   * - node A
     - 103.4
     - 92.3
     - 38.0
   * - XA
     - 47.5
     - 47.5
     - 20.0
   * - XB
     - 48.1
     - 48.1
     - 20.4
   * - G1
     - 20.9
     - 20.9
     - 22.6
   * - G2
     - 24.8
     - 24.8
     - 22.1
   * - G3
     - 20.6
     - 20.6
     - 18.5
   * - G4
     - 21.3
     - 21.4
     - 21.1
   * - YA
     - 69.6
     - 55.5
     - 39.9
   * - YB
     - 69.4
     - 55.2
     - 39.0
   * - SO
     - --
     - 4.0
     - 11.3

XA and XB are within their budget of about 20 fF. Node B misses its budget of about 25 fF by 3.7 fF: 14.9 fF of its 28.7 fF lie inside the Mcp1 and McnB cells (6.4 fF to YB, 4.4 fF to XB and 4.1 fF to VCP from the li strips beside the gates and source strips), and that part scales with the cascodes' total width, not with the floorplan. The third cut, with metal 1 over every strip, had 16.8 fF from node B to YB and 15.6 fF to XB. Putting the Mn fingers' strips on li took XA from 25.5 to 19.6 fF and XB from 27.8 to 21.9 fF on an earlier draft of this floorplan (X to VSS 8.6 to 4.6 fF each). G1 to G2 and G1 to G3 fell from 4.7 and 5.7 fF to 0.9 and 0.5 fF. G1's total rose by 1.7 fF with Cso's plate and its metal 4 (4.1 fF to SO, next subsection); without Cso the redraw had 16.1 fF on G1. The core's area is 4531.2 um2 (sv_core.area_um2), against 4580.5 um2 before: the two wells now stand side by side, but Cin and the rings keep the outline.

Failures met while drawing
--------------------------

Each of these was found by LVS or DRC in ``signoff run signoff/sv_core.toml`` and mended in the script before any row was run.

* Node A shorted to node B: the strap procedure carries every strap on to its net's trunk, so Mcp2's drain strap ran on over Mcp1 at the height of Mcp1's drain strap. Mcp2's strap now stays over its cell and reaches node A through the mirror's upper gate bar.
* McnA's gate floated: the metal 1 link to its VCN bar began at the cell's last strip, past the end of the bar, and left a gap. With McnA moved below the Mn rows, the first metal 1 link between the two VCN bars then crossed the rows' metal 1; the bars are now joined on metal 3.
* A capacitor's plates shorted: the MIM generator brings the bottom plate up to metal 4 in a via column along one side, and a metal 4 run from the top plate across that side joined the two. The top plate's metal 4 now leaves over or under the cell.
* capm.11: a metal 3 link met a plate on the capacitor's side instead of the contact's side, within 1.34 um of the MIM. Links now meet the plate from the contact's side.
* With a wider switch row (the switch-weighting fault adds a unit) the sense switches reached the p-tap ring and shorted VIN to PH1 and VBB; the ring's left side now follows the leftmost sense switch, and the VIN riser the row's right end. Both leave the kept layout unchanged.

Settling on the drawn core
--------------------------

Each attempt below was run with the settle bench at the failing corner on the drawn core and the difference from the schematic split by groups of extracted capacitors: the run folder's run.sp and cells.spice were copied, every extracted capacitor that names one group's nets was deleted, and ngspice was run in the copy with SPICE_USERINIT_DIR set to the run's spice folder. "None" deletes every extracted capacitor.

**Attempt 1, the redraw alone.** With the third cut's circuit the redraw gave 3.65 mV (rising) and 0.84 mV (falling) at ss_cold, against 4.29 and 1.52 mV before it. The schematic of the same circuit gives 2.40 and 1.38 mV there, so the schematic missed too. On an earlier draft of the floorplan (McnA above the Mn rows, the same node capacitances within 1.5 fF) tt gave -0.02 and 0.57 mV and ff_hot -0.21 and 0.24 mV, both met. The waveform of the ss_cold run, read as the difference from the same instant 20 ns later, named the cause: at the PH1 fall G1 stood 2.4 mV above its settled value while VIN was within 0.14 mV, G2 1.15 mV below, and G3 and G4 0.77 and 0.42 mV above, with VCN still 11 mV and XB 8.8 mV low. One unit of S1 has 8.3 kohm at 0.85 V, ss_cold (operating point of a unit with its body at VBB = 0.51 V), against about 120 fF on G1, and the held value follows the weighted gates: the change of G3 plus twice G4 less twice G2 is 3.9 mV, against 3.65 mV held.

**Attempt 2, S1 of two units.** S1 is outside the weighted gates' sum, since S5 returns G1 to the loop's balance in hold, so it was doubled to test G1's track path: 1.76 and 1.09 mV at ss_cold, -0.14 and 0.66 mV at tt, -0.24 and 0.27 mV at ff_hot (S1a and S1b drawn in the row). G1's error at the edge fell to 0.97 mV, but G3 and G4 stayed 0.76 and 0.52 mV high and rose another 0.7 mV during the hold while VCN and the X nodes finished settling. The falling step then missed with every extracted capacitor deleted (1.20 mV), and sfdr fell to 46.3 dB at ss_cold. It was not kept.

**Attempt 3, G1's track path and VCN.** A schematic study of VCN on a working copy found its slow part in the buffer's shift chain: the node that drives the VCN followers' gates is pulled up by 2 I_ref (11.1 uA at ss_cold) into about 40 fF, half of it the drain junction of the two current-source devices, so VCN reached 63% of its move only 2.76 ns after a rising step and sat 13.0 mV low at the edge, with XA and XB 9.7 and 10.4 mV low. After a falling step VCN was still 8.3 mV high at the edge and falling 39 mV/ns, limited by its three-unit sink. With VCN replaced by an ideal copy of SO (diagnostic only) the schematic settled within 0.55 and 0.17 mV. No small change made VCN itself fast enough: at ss_cold and 0.85 V that node sits 0.363 V under VDD, which leaves no room to cascode the current source, and a doubled shift chain or replica, a capacitor from VOUT to the chain's top node or from SO to VCN, and a native pull-up there each left 2.1 to 3.6 mV on the rising step. Three changes were kept:

* Cso, a 6 x 6 um MIM (about 77 fF) from G1 to SO. In track SO is VIN through Ssa, and Cso puts part of VIN's step straight onto G1 and slows the rest through S1, so that G1 ends the track phase a little low and cancels the lift that the X nodes give the held gates. It is a compensation, not a removal: on the schematic the rising error at ss_cold moves about 1 mV a micrometre of wso (0.70 mV at 5.5 um, 0.20 mV at 6 um, -0.91 mV at 7 um) and hardly at tt and ff_hot. It carries no charge in either phase, since SO is VIN in track and node B, equal to G1, in hold.
* The VCN follower and its sink at six fingers each instead of three (6 I_ref), for the falling step's VCN tail.
* Cff (9 fF, G1 to node B) kept beside Cso. With Cff moved onto SO instead, the drawn core's track_loop_overshoot at ff_hot rose to 10.21% (8.98% on the earlier draft with the third cut's circuit); with both, 8.68%.

On the drawn core this gave 0.34 and 0.26 mV at tt, 0.43 and 0.67 mV at ss_cold, and -0.07 and 0.22 mV at ff_hot, all met. The kept cut then took S5 to two units (next subsection), and its figures are in the last subsection.

The split of each attempt, at ss_cold, rising and falling step in mV (extracted; attempt 3 with one S5 unit):

.. list-table::
   :header-rows: 1

   * - Capacitors deleted
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - none (as drawn)
     - 3.65 / 0.84
     - 1.76 / 1.09
     - 0.43 / 0.67
   * - every extracted capacitor
     - 2.35 / 1.08
     - 1.17 / 1.20
     - 0.40 / 0.32
   * - node B's
     - 3.46 / 0.78
     - 1.70 / 1.03
     - 0.35 / 0.60
   * - A, YA and YB
     - 3.58 / 1.12
     - 1.73 / 1.37
     - 0.36 / 0.64
   * - XA and XB
     - 3.00 / 0.77
     - 1.49 / 0.92
     - 0.06 / 0.55
   * - G1's
     - 2.62 / 1.18
     - 1.35 / 1.32
     - 0.61 / 0.73
   * - G2 to G4
     - 3.39 / 0.55
     - 1.62 / 0.80
     - 0.22 / 0.44
   * - PH1 and PH2
     - 3.58 / 0.92
     - 1.72 / 1.18
     - 0.49 / 0.67
   * - SO's
     - 3.62 / 0.83
     - 1.75 / 1.08
     - 0.61 / 0.66

In attempt 1 the drawn capacitance added 1.30 mV to the rising step, most of it on G1 (1.03 mV) and on XA and XB (0.65 mV), which both lengthen G1's and the X nodes' settling; node B's own capacitance cost 0.19 mV. In attempt 3 the drawn capacitance moves the rising step by 0.03 mV and the falling step by 0.35 mV; G1's capacitors now help the rising step, as part of the compensation.

The hold loop
-------------

The smaller node B and G1 left the hold loop less damped: with one S5 unit the compact core overshot 11.8%, 30.0% and 7.7% at tt, ss_cold and ff_hot on the hold_loop bench's 0.85 V injection (third cut 9.4%, 52.9% and 3.5%). S5's resistance on G1 is the loop's second pole. With the drawn core, two S5 units gave 3.6%, 13.1% and 4.1% with droop at ss_cold, 0.55 V at -1.29 mV; three units (a third device added to the extracted netlist) gave 3.7% at ss_cold but droop of -1.59 mV there, against 1.5 mV, as DR-23 found on the third cut. A larger Cff did not damp it (3 x 3 and 4 x 4 um: 12.7% and 12.3% at ss_cold). S5 is two units, and the row stays on the pending list at ss_cold.

The kept cut
------------

The compact layout of this section with S1 of one unit, S5 of two, Cff (2 x 2 um, G1 to node B), Cso (6 x 6 um, G1 to SO), and the VCN follower and sink at six fingers each; the mirror, the Mcp and Mcn pairs, the Mn fingers, Ssa and Ssb keep the third cut's sizes. On the drawn core (``signoff run`` on both configurations, the run that CI makes) every locked row is met: hold error 0.13, 0.23 and -0.25 mV at tt, ss_cold and ff_hot (within 0.41 mV at every level), sigma 0.19 mV over 30 samples, gain error -1.43, -1.92 and -2.19%, settling within 0.67 mV on both steps at every corner against a read 20 ns after the first held sample (section 16 measures it against the settled held sample), droop within 1.29 mV, sfdr 52.2, 48.3 and 52.0 dB, power 1.81 mW at tt, function within 1.85 mV, stability 0%. The model agrees within 0.42 mV and its 4096-sample SFDR is 52.8, 49.6 and 52.5 dB against the 54 dB stretch row.

Among the budget rows, hold_loop_overshoot still misses at ss_cold (13.1%), track_offset_lambda_p at ff_hot (2.58 mV) and buffer_slope at ss_cold and ff_hot (-1.80% and -2.13%); each stays on the pending list. Power at tt rose from 1.77 to 1.81 mW (2.03 mW at ff_hot) with the VCN follower's extra 3 I_ref. buffer_drift (0.16 mV at ff_hot), headroom_mcn (50.5 mV at ss_cold) and track_loop_overshoot (8.5% at ff_hot) are met with little to spare. core_tau gives tau_A of 0.63, 0.69 and 0.62 ns and tau_B of 1.09, 1.12 and 1.15 ns, both still on the pending list.

16 Settling against the settled held sample
===========================================

The settle bench of the earlier cuts read its settled value 20 ns after the first held sample and started the falling step 30 ns after the rising one. Both reads still held a tail of the buffer's bias that lasts about a microsecond, and Cso had been balanced against them. This section records the bench that measures the row as the specification defines it, the cause of the tail, the buffer's new gate nodes and the attempts on the settling row that followed. "Extracted" figures are from ``signoff sim signoff/akisvtrackhold.toml settle --corner CORNER`` on the drawn core; the attempts ran the same run folder's run.sp on a working copy in which only cells.spice was changed (sv_buffer replaced, or Cso's size edited in the extracted netlist), one bench at one corner, one thread each.

The bench
---------

bench/settle.spice holds 0.55 V for 1.5 us, steps to 0.85 V at a clock rise and holds it for 2 us, then steps back and holds 0.55 V for 2 us. Each figure is the held VOUT 9 ns into the step's period minus the held VOUT at the same phase of the level's last period, 1.98 us later. Each level must move less than 0.01 mV over its last 480 ns, and the two settled levels must differ by the step, or the bench prints no figure. A run held at one level from the operating point is not settled: at ss_cold, 0.85 V, VOUT rose 0.54 mV over the first 2 us. The run takes a 0.2 ns maximum step, with sources that put a breakpoint every 10 ps from 1 ns before each read period's clock rise to its read. On the old circuit at ss_cold this gives 1.647 mV for the falling step, against 1.644 mV with a 20 ps maximum step everywhere, and 1.703 and 1.674 mV with 0.2 ns and 50 ps everywhere. Outside the read windows the held output is off by up to about 0.5 mV, so nothing is read there.

Cause of the tail
-----------------

The old circuit gave 1.64 mV for the falling step at ss_cold (rising -0.21 mV), 1.66 mV at ss, 1.7 V, 125 C, 1.15 mV at ss, 1.9 V, -40 C, 0.86 mV at tt and 0.85 mV at ff_hot. At the read of the falling step at ss_cold VOUT was 1.64 mV off while SO was 0.66 mV off: the rest was the follower's level shift. VBP stood 0.65 mV and VBN 0.33 mV low, and both took about a microsecond to return. A 10 nF capacitor added from a node to ground (diagnostic only) gave, rising / falling in mV:

.. list-table::
   :header-rows: 1

   * - Capacitor added
     - ss_cold
   * - none
     - -0.21 / 1.64
   * - on VBP
     - 0.57 / 0.94
   * - on VBN
     - -0.05 / 1.55
   * - on VBP and VBN
     - 0.80 / 0.76

At ss, 1.7 V, 125 C the same pair gave 0.42 / 0.99 mV. Twelve 14/1 um pull-ups took their gates from the beta multiplier's VBP and eleven sinks from its VBN, both decoupled by several picofarads and driven by diodes of a few microamperes. Each output step kicked them through the gate-drain capacitance of the devices whose drains swing. At ss_cold and 0.85 V a pull-up finger sits 47 mV above V_DS(sat), and its gate-drain capacitance is 6.2 fF against 0.13 fF at 0.55 V, so most of the kick arrives at the top of the range. The follower's gm is about that of the pull-ups, so VBP's error reached VOUT nearly one to one.

Hand sizing of the buffer's gate nodes
--------------------------------------

The kick has to leave through a conductance of its own within a few nanoseconds, instead of through the multiplier. At ss_cold a pull-up finger carries 7.0 uA (1.25 I_ref) with gm 110 uS and 71 fF of gate, so a node with the twelve pull-ups, the four lift sources, the five units that feed the sink gate node and the cascode gate (section below), and a diode of k fingers of the same unit, settles with tau = (21 + k) 71 fF / (k 110 uS): 4.0 ns for k = 4 and 2.3 ns for k = 8. On the waveform at ss, 1.9 V, -40 C the node decays with about 2.2 ns. Eight diode fingers need 10 I_ref, fed by ten sink units on VBN whose drains hold still. The sinks of the replica and of VCN get a node of their own in the same way: fourteen 5/1 um gates and five diode units, 27 fF each, at 105 uS a unit give about 1 ns, fed with 5 I_ref by four pull-up units. VBP and VBN then gate only the floor source and the feeds.

Attempts
--------

Each attempt below changed sv_buffer only, on the drawn core with Cso at 6 um, rising / falling in mV:

.. list-table::
   :header-rows: 1

   * - Change
     - ss_cold
     - ss, 1.9 V, -40 C
     - Reading of the waveform
   * - pull-up gate node (8 diode units) fed from VBN, sinks on VBN
     - 1.47 / 0.26
     - --
     - VBN still took the sinks' kick, 0.48 mV for microseconds, and the feed carried it to the pull-ups
   * - the same with the lift and floor sources on the node
     - 2.11 / -0.04
     - --
     - as above
   * - pull-up gate node and sink gate node (b)
     - 1.13 / 0.63
     - 1.07 / 0.47
     - VBP 0.08 mV, VBN 0.01 mV and both gate nodes within 0.2 mV at the read; VCN 17 mV low at the PH1 fall after the rising step, and the X nodes lift the held gates by about 3.5% of its move during the hold
   * - b with Cso 7 um
     - -0.27 / 0.61
     - 1.09 / 0.47
     - at 1.9 V S1 is strong and Cso does not move the rising error
   * - b with the VCN follower and sink at twelve fingers
     - --
     - 2.07 / -0.48
     - more gate on the lift node
   * - b with the lift chain at 4 I_ref from VBP units, the resistor halved (c)
     - 0.95 / -0.14
     - 1.03 / -0.02
     - the larger sources' drains, 9 fF each, and a softer replica node kept the lift node slow
   * - b with the lift chain at 5 I_ref from four pull-up units on the pull-up gate node, 10.64 um resistor (d)
     - 0.55 / -0.06
     - 0.82 / -0.01
     - kept; buffer_slope at tt then missed (-1.70%)
   * - d with half the feeds (4 diode units on 5 sinks, sink gate node fed by 3 VBP units)
     - -0.44 / 0.23
     - 0.43 / 0.07
     - not kept: SO was 1.58 mV off at 1.9 V and the gate nodes, 0.3 to 0.4 mV off at the read with tau near 3 ns, offset it

Diagnostics on b at ss, 1.9 V, -40 C named the lift node. With VCN driven by an ideal copy of SO the figure was -0.04 / 0.13 mV, with the lift node driven from the real replica plus its settled shift -0.03 / 0.19 mV, with an ideal replica 0.11 / 0.64 mV, and with an ideal bootstrap node 1.01 / 0.45 mV. The lift node settles through the 13 kOhm resistor and the native diode from about 50 to 75 fF, so its time constant goes as its capacitance times the shift over the chain's current. Five I_ref from pull-up units, whose drains are smaller than the 20/1.5 um units', took it to the kept figure.

The larger replica sink then moved the replica current with the input. At tt the replica diode's current rose 2.15 uA from 0.55 to 0.85 V against 1.17 uA before, which the follower took from its own current, and buffer_slope fell from -1.45% to -1.70% at tt. Sinks and diode at 7.5/1.5 um gave -1.66%, and lift sources of 20/1.5 um -1.67%. The replica sinks are now cascoded by four 10/0.5 um nfet_01v8_lvt devices. A gate on the floor stack's stack2 left the sinks 35 mV into triode at ff_hot, so the cascode gate sits one cascode Vgs above a 54 um resistor that carries 1.25 I_ref. That leaves every sink 98 to 149 mV and every cascode at least 148 mV above saturation at the three corners, and gives -1.24% at tt. The chain's resistor was then trimmed to 9.2 um, which puts VCN within 5 mV under its former level at every corner and level, so that headroom_mcn keeps its margin.

Cso
---

Cso was balanced on the settled reference with the kept buffer, rising error at ss_cold / at ss, 1.7 V, 125 C in mV: 0.86 / 0.34 at 5.75 um, 0.55 / -0.05 at 6 um and 0.22 / -0.44 at 6.25 um, with the falling errors unchanged (-0.06 and 0.64 mV). The two balance near 6.17 um, and Cso is drawn at 6.2 x 6.2 um. At 1.9 V, tt and ff_hot it hardly moves the figures, because S1 is strong there. Cso remains a compensation of S1's residue at the bottom of the supply range.

The kept cut
------------

The following table gives the settling row of the kept cut on the drawn core, rising / falling in mV. The three sign-off corners are from ``signoff sim`` of every bench; the two crossings were run on a working copy with this sv_buffer and again by ``make crossings`` (doc/crossings.rst), which agrees to the printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling
   * - tt
     - 0.53 / 0.04
   * - ss_cold
     - 0.28 / -0.57
   * - ff_hot
     - -0.06 / 0.27
   * - ss, 1.7 V, 125 C
     - -0.41 / 0.64
   * - ss, 1.9 V, -40 C
     - 0.82 / -0.26

The crossings run gives at most 0.87 mV at all seven crossings, at tt with resistors and capacitors high. Every other row is met where it was met before, from ``signoff sim`` of every bench at the three corners: gain error -1.17, -1.58 and -1.98%, droop within 1.10 mV, sfdr 52.1, 49.3 and 51.8 dB, buffer_drift within 0.02 mV, headroom_mcn 52.7 mV at ss_cold and track_loop_overshoot 8.5% at ff_hot. buffer_slope improves to -1.24, -1.51 and -1.96%, and hold_loop_overshoot at ss_cold to 11.8%; both stay on the pending list. Power at tt rises from 1.81 to 2.07 mW with the 15 I_ref of the two gate-node feeds, the 3 I_ref more in the lift chain and replica sink, and the cascode gate's 1.25 I_ref.

Mismatch
--------

The settle bench was run once over 10 fixed-seed mismatch samples at ss_cold on the kept cut, from a working copy of the configuration in which the settling row has ``samples = 10`` (extracted core). The falling step stays within -0.88 to -0.25 mV, but the rising step spreads from -4.38 to +1.98 mV, and 5 of the 10 samples miss 1 mV (samples 2, 4, 5, 8 and 9). Settling is therefore met at the nominal draw only. DR-29 reads the rising spread as the residue of one unit of S1, whose resistance follows its threshold at 0.85 V when cold, against Cso's balance; that reading was not checked again on these samples. The yield row, settling_mismatch, is not built and stands on the pending list.

17 Not run
==========

No core-only sine at ss_cold has been run for these cuts. Mismatch was run through the hold bench and, once, through the settle bench at ss_cold (section 16). The settle bench was run at the three sign-off corners and at the crossings; Cso's balance was set at ss, 1.7 V, -40 C and 125 C. The model is characterised at the three sign-off corners without mismatch. The noise bench's stand-in for the follower's gate in hold (bench/noise.spice) is a capacitor the size of the ten held fingers and Cff, about 370 fF, and was not resized for Cso's 82 fF on G1. The noise estimate and the crossings are described in the datasheet.
