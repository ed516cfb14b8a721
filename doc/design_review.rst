=========================================
akisvtrackhold design review
=========================================

1 Findings
==========

The plan was reviewed before design by reviewers who had only the requirements and the plan, a second reading of the plan added DR-10, and a review of the first cut's revision added DR-11 to DR-17. DR-18 to DR-20 were found in the second cut's own runs, a review of the second cut's revision added DR-21 to DR-27, DR-28 was found in the compact redraw's own runs, and DR-35 in a settle bench that reads the settled held sample. Each finding below gives its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. Rows DR-1 to DR-9 quote the first cut's schematic figures, except the state of DR-2, which is from this revision's model and sfdr benches (extracted core); rows DR-10 to DR-20 quote ``signoff sim`` runs of the second cut, one bench at one corner, on the extracted sv_core with the other blocks from their schematics, unless they say otherwise; rows DR-21 to DR-26 quote the third cut's ``signoff run`` of both configurations (extracted core) unless they say otherwise, and the states of DR-23, DR-24, DR-27, DR-28 and DR-35 quote this revision's runs. The whole sign-off of the same revision (CI) gives the same figures, since every run is fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and state
   * - DR-1
     - Follower at ss_cold, 1.7 V, VIN = 0.85 V: a tt-sized follower puts VOUT near 1.66 V and the pull-up in triode.
     - serious
     - Follower run near weak inversion at about 44 to 86 uA, pull-up of eight bias units with V_SD(sat) of 0.096 V at ss_cold, VOUT at most 1.60 V.
     - buffer bench and its rows buffer_headroom and buffer_slope: VOUT 1.597 V at ss_cold (met), slope -3.0% at ss_cold and -1.6% at tt against the 1.5% budget (listed), overdrive 0.06 V against the 0.05 V aim. The gain bench at ss_cold still misses, mainly from the core. Open, listed under gain_error.
   * - DR-2
     - The acquisition lead 3 tau_A + 2 tau_B - tau_G1 varies with the signal and sets HD2.
     - serious
     - Locked tone moved to 1/64 of fs. The lead is measured by the model bench and carried by the model.
     - model bench: lead from the CLK edge 1.14, 0.75 and 0.52 ns at 0.60, 0.70 and 0.80 V at tt (1.12 to 0.38 ns at ss_cold, 1.30 to 0.69 ns at ff_hot). sfdr row met, 52.1, 49.3 and 51.8 dB; 35.4 dB at 7/64 of fs at tt (doc/plots/sfdr_7_64.png); sfdr_model stretch row missed, 52.6, 50.1 and 52.4 dB. The core-only sine at ss_cold was not run.
   * - DR-3
     - Settling residues on node A (three times) and G2 (twice) multiply at ss_cold, VIN = 0.55 V.
     - serious
     - The core's W/L was doubled at the same area and the unit switch widened to 1 um for this case (doc/design_notes.rst, sections 1 and 4). Node A and the hold loop are still slow at the bottom of the range.
     - settle bench: -1.50 mV rising at tt, -8.30 mV at ss_cold, -1.29 mV at ff_hot. Function met at every corner (4.12 mV at ss_cold). Open, listed under settling.
   * - DR-4
     - Mn3, Mn4 and Mp2 see V_A while Mn1, Mn2 and Mp1 see V_B, so 1.5 (lambda_n + lambda_p)(V_A - V_B)/(gm/I)n stays in the hold error.
     - serious
     - Hold bench prints V_A - V_B. The mirror is sized to put node A 57 mV under node B at tt. Cascodes are not built (DR-10).
     - hold bench: 3.04 mV tt, 7.28 mV ss_cold, -5.09 mV ff_hot. track_offset bench and its two budget rows. Open, listed.
   * - DR-5
     - An lvt mirror's mismatch term, 2.6 to 5.2 mV referred to the output.
     - serious
     - Mp1 and Mp2 are pfet_01v8, four fingers of 28/0.5 each. Mn units are two fingers of 5.6/0.7 um, 7.8 um2.
     - hold_error_sigma, 30 samples at tt: 2.72 mV against 5 mV. Met.
   * - DR-6
     - Unit switches at ss_cold, 0.85 V (little overdrive) and at ff_hot, 0.55 V (charge shares onto G2, G3, G4 unequal).
     - serious
     - switch_charge bench run before sizing. Unit switch 1/0.15 um, not 0.5 um long, because charge times on-resistance goes as the square of length (doc/design_notes.rst, section 2).
     - switch_charge bench at every corner. Per-unit steps agree within 8% at ss_cold, 0.85 V and within 15% at ff_hot, 0.55 V. At ss_cold, 0.55 V the G2 share is 35% high. Open, carried by hold_error.
   * - DR-7
     - Droop at ff_hot, 0.55 V, where feedthrough can take G3 under threshold.
     - serious
     - Droop read at 0.55 V and 0.85 V.
     - droop bench at 125 C: at most 0.68 mV at every corner. Met.
   * - DR-8
     - With PH1 stuck high every row passes, and a dead output reads 0% overshoot.
     - serious
     - Function input moved again 2 ns into each hold. Step bench prints no figure under 90% of the step. Every difference bench first checks a 20 mV pre-step at mid range. sfdr.py rejects a carrier more than 25% off 150 mV.
     - Fault ph1_stuck_high on function_tt. Tests of residual.py and sfdr.py. Fixed.
   * - DR-9
     - Fingers written with m= share one mismatch draw.
     - moderate
     - Every finger is its own instance, and no m= is used anywhere.
     - hold_error_sigma on the schematic. The extracted core is not built yet.
   * - DR-10
     - NMOS cascodes, the planned fallback for DR-4, leave the mirror's share: Mp1 and Mp2 still see V_B and V_A.
     - serious
     - Not built. Equalising both mirror drains (shared-bias common-gate PMOS devices under the mirror) together with the NMOS cascodes is the proposed fix, and it changes the architecture, so it is reviewed before it is built.
     - track_offset bench: lambda_p share -0.75 mV tt, -2.27 mV ss_cold, +2.73 mV ff_hot, against half of the 1.5 mV budget. Open, listed as track_offset_lambda_p and track_offset_lambda_n.

   * - DR-10 (second cut)
     - The state of DR-10 after the cascoded core was built.
     - serious
     - Common-gate pfet_01v8_lvt devices (eight fingers of 20/0.5 um a side) on one VCP from a replica in sv_bias, under a 200/0.25 um mirror.
     - track_offset rows: lambda_p share 0.40, -0.40 and 2.35 mV at tt, ss_cold and ff_hot; lambda_n share 0.14, -0.20 and 0.72 mV. The ff_hot lambda_p share stays open, listed.
   * - DR-11
     - No fixed VCN keeps Mn and Mcn saturated over the input range.
     - serious
     - VCN follows node B: a shift chain in sv_buffer (replica of node B from VOUT, 2 I_ref across a res_high_po and matched native followers), a floor of about 0.6 V for the core's zero-current state, and a pull-down that acts while VCN lags a falling node B.
     - headroom bench (V_DS - V_DS(sat) from kit fingers at the extracted core's terminal voltages, 0.55 V and 0.85 V): its first run gave McnA 15 mV at ss_cold, 0.85 V; with 0.3 um cascodes and a 13 kOhm shift every device has at least 52 mV (Mn 70, McnA 52, Mp 105, Mcp 62 mV at the worst corner). Met, rows headroom_mn, headroom_mcn, headroom_mp and headroom_mcp.
   * - DR-12
     - A long mirror does not fit node A's headroom at ss_cold, 0.85 V.
     - serious
     - Mirror at 0.25 um, ten fingers of 20 um a side; the mirror's sigma share was measured on three sizes (design notes, section 8).
     - hold_error_sigma 4.59 mV against 5 mV (30 samples, tt, extracted). Mirror and Mn sizes from 3.5 to 6 um2 a finger all gave 90-sample spreads of 3.6 to 4.4 mV, so the row's 30-sample figure is met or missed by the draw (design notes, section 12).
   * - DR-13
     - tau_A and tau_B cannot reach 0.35 ns at ss_cold, 0.55 V by sizing alone.
     - serious
     - Forward body bias on VBB from a scaled V_BE less a PTAT share in sv_bias (0.51, 0.37 and 0.16 V at -40, 27 and 125 C), drawn as an isolated p-well in a deep n-well.
     - core_tau on sv_core alone: tau_A 0.84, 0.90 and 0.84 ns and tau_B 1.68, 1.69 and 1.80 ns against 0.35 ns, both listed; the mismatch row sets node A's gate area.
   * - DR-14
     - A lower buffer current breaks the rising step and leaves the slope error.
     - serious
     - Follower drain bootstrapped by a second follower from IN; pull-up of twelve 14/1 um units on a decoupled VBP.
     - buffer_slope -1.29, -1.46 and -1.84% (ff_hot listed), gain_error met at every corner; rising slew 0.31 V/ns at ss_cold in the buffer bench.
   * - DR-15
     - The hold loop's stability is not shown; at ss_cold, 0.85 V it rang with a 19 mV swing.
     - moderate
     - A 9 fF MIM across S5. Two to four S5 units damp the loop but cost the sfdr row at ff_hot or the droop row on the second cut, and a larger MIM costs settling; on the compact core S5 is two units (DR-23).
     - hold_loop bench (2 uA into node B 10 ns into a 33 ns hold, at 0.55 V and 0.85 V): monotonic at 0.55 V; at 0.85 V 12.4% at tt, 69% at ss_cold and 3.9% at ff_hot on the second cut, 3.6%, 13.1% and 4.1% on this revision, against 10%. Open, listed as hold_loop_overshoot.
   * - DR-16
     - VBP's tail after an output step made the first cut's tt settling miss.
     - serious
     - About 12 pF of MOS capacitance on VBP inside sv_buffer.
     - buffer_drift 0.12 mV at tt and 0.13 mV at ff_hot against 0.2 mV.
   * - DR-17
     - With a 2.7 mV sigma, a 3 mV nominal hold error puts many parts outside 4 mV.
     - serious
     - Cascodes and a VIN decoupling capacitor take the nominal hold error to -0.48, 0.77 and -3.21 mV.
     - hold_error met at every corner; sigma 4.59 mV. The hold bench prints the hold error at 0.55 V and 0.85 V: -0.22 and 1.22 mV at tt, 0.64 and 2.91 mV at ss_cold, -1.55 and -2.79 mV at ff_hot.
   * - DR-18
     - The follower's gate charge couples the buffer output's transients into node B, and VCN lags a large step of node B.
     - serious
     - A VCN pull-down and twelve bootstrap fingers instead of twenty-five; no fix removes the coupling yet.
     - settle bench: 3.6, 9.9 and 5.3 mV against 1 mV, listed; the larger Mn fingers that meet the droop row raised it from 2.1, 4.6 and 2.9 mV (design notes, section 12). With a stand-in buffer the earlier core settled within 0.8 mV.
   * - DR-19
     - A kit device with its sizes given through parameters does not evaluate as the same device with literal sizes: at ff_hot a 20/0.25 um pfet_01v8 finger gave 27.5 uA and 10.3 uS against 29.6 uA and 14.1 uS. The extracted netlist writes literal sizes, the schematic core parameters.
     - moderate
     - The command benches write the core's sizes into their decks as numbers, which reproduces the extracted core's own device exactly; the rows run on the extracted core.
     - track_offset at ff_hot: the lambda_p share read 1.81 mV with parameter sizes and 2.35 mV with literal ones on the core with 4.2/0.84 um Mn fingers, the latter matching the extracted Mp1 finger. The cause in the model files is not traced.
   * - DR-20
     - A behavioural model characterised at DC alone misses the acquisition lead: over the 32-period ramp at tt its held samples fell up to 2.84 mV under the transistors'.
     - serious
     - The model bench measures the lead from three slow ramps, and the model samples its tracked input plus the lead times the input's slope.
     - model bench: agreement 0.43, 0.44 and 0.38 mV at tt, ss_cold and ff_hot against 1.5 mV (design notes, section 13).
   * - DR-21
     - The hold error read at node B is the track offset: the held value returns to VIN whatever the mismatch, while node B carries the cell's track offset d in track. On the second cut the sigma row (4.59 mV over 30 samples) was met by the draw and the hold error at ff_hot (-3.21 mV) was the channel-length share of d.
     - serious
     - The output from a sense node SO: VIN through Ssa in track, node B through Ssb in hold.
     - hold and its sigma run, extracted: hold error -0.38, -0.16 and -1.07 mV at tt, ss_cold and ff_hot and within 1.19 mV at 0.55, 0.70 and 0.85 V; sigma 0.16 mV over 30 samples. Met.
   * - DR-22
     - G1 is the wrong output node: the buffer on G1 loads S1 and becomes the hold loop's second pole (G1 57.4 mV off after the rising step at ss_cold in a trial).
     - serious
     - The sense node SO with its own switches Ssa (VIN, PH1) and Ssb (node B, PH2), outside the weighting.
     - settle, droop and hold_loop, extracted: droop within 0.92 mV at every corner (met); settling 4.29 and 1.52 mV at ss_cold and 1.31 mV at tt (open, pending); hold_loop at 0.85 V prints SO (14.5, 67.0, 5.3%) and VOUT (6.0, 48.5, 2.2%) beside node B (9.4, 52.9, 3.5%; open at ss_cold, pending).
   * - DR-23
     - A wider unit for every switch repeats a measured miss: two and three S5 units missed droop and sfdr at ff_hot through S5's signal-dependent charge.
     - serious
     - S1 keeps one unit; the output's load goes to Ssa and Ssb, whose widths no weighting binds. On the compact core (DR-27) the hold loop lost node B's and G1's wiring capacitance and overshot 30% at ss_cold with one S5 unit, so S5 is two units there; three units break droop at ss_cold (design notes, section 15).
     - droop, sfdr and hold_loop, extracted: droop within 1.29 mV, sfdr at least 48.3 dB; hold_loop_overshoot 3.6%, 13.1% and 4.1%. Open at ss_cold, pending.
   * - DR-24
     - A third of the mirror gate leaves tau_A near 0.65 ns, since node A's loop also closes through YA and the input network takes its share before node A moves.
     - serious
     - Mirror cut to 6 x 20/0.2 um a side with the VCP replica at 25 um; core_tau prints node A's overshoot beside tau_A. The waveforms put about 0.35 ns of tau_A in the input network, so 0.35 ns is out of reach with the mirror and the Mcp pair alone (design notes, section 14).
     - core_tau, extracted: tau_A 0.63, 0.69 and 0.62 ns, tau_B 1.09, 1.12 and 1.15 ns on the compact core (0.71 to 0.78 ns and 1.31 to 1.36 ns before it). Open, pending with five recorded cuts and the redraw.
   * - DR-25
     - Benches that take node B from the OUT port would read the output node once the port moves.
     - serious
     - Node B, G1 to G4, A, XA and XB are labelled in the layout and probed by hierarchical name in core_tau, hold_loop, headroom, noise, hold, track_offset, track_loop and hold_offset; a missing name stops the bench.
     - port move alone at tt (schematic, Ssa and Ssb shorted): hold error -0.474 mV, tau_A 0.729 ns, tau_B 1.472 ns, lambda shares 0.400 and 0.142 mV, Mn headroom 87 mV, equal to the second cut's. Done.
   * - DR-26
     - The locked stability row no longer sees the track loop: its step passes through Ssa and the buffer.
     - serious
     - A project row on node B, PH1 held on, 30 mV steps about 0.55, 0.70 and 0.85 V (track_loop_overshoot, at most 10%), and hold_offset_lambda for the held value's channel-length offset.
     - track_loop and hold_offset, extracted: overshoot at most 2.4, 1.8 and 3.9% at tt, ss_cold and ff_hot; G1 - VIN in hold within 0.02, 0.06 and 0.09 mV. Met.
   * - DR-27
     - Extracted capacitance turns the schematic's settling into a miss: on the second cut the falling step at tt ended 0.82 mV off on the schematic, 3.64 mV extracted and 0.86 mV with every extracted capacitor removed.
     - serious
     - A compact floorplan: the wells side by side, node B's devices and the switch drains at one level, one cell a cascode on shared diffusion with li strips, the held gates' trunks apart from G1 and node B, and VSS lines between G1's bus and the held gates' buses (design notes, section 15).
     - node capacitances from the extraction: node B 28.7 fF, XA 20.0 fF, XB 20.4 fF, node A 38.0 fF (82, 48, 48 and 92 fF before); node B misses its 25 fF by 3.7 fF, and 14.9 fF of it lies inside the cascode cells. Settling on the drawn core, three recorded attempts with their capacitor splits: met at every corner (DR-28). Done.
   * - DR-28
     - After a 300 mV rising step at ss_cold G1 ends the track phase 2.4 mV high and the held gates are lifted while VCN, 11 to 13 mV low at the edge, settles the X nodes; the held value is 3.65 mV off on the drawn core and 2.40 mV on the schematic.
     - serious
     - Cso (6.2 x 6.2 um MIM) from G1 to SO, which carries part of VIN's step onto G1 and leaves G1 a little low at the edge against the X nodes' lift, and the VCN follower and sink doubled; Cff kept for the track loop. The balance moves about 1.3 mV a micrometre of Cso's side at ss_cold (design notes, sections 15 and 16).
     - settle, extracted, against the settled held sample: within 0.57 mV at the three corners, both steps; track_loop_overshoot at most 8.5%. Met at the nominal draw (DR-35).
   * - DR-35
     - The settle bench read its reference inside a microsecond bias tail; against the settled sample ss_cold's falling step was 1.64 mV.
     - serious
     - Own diodes for buffer gates, faster VCN chain, Cso 6.2 um.
     - settle: within 0.87 mV wherever run.

2 Fixes not taken
=================

The following fixes were considered and left out.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Fix
     - Reason
   * - A matched standing current in both mirror branches to speed node A
     - It breaks the cell's current equations (I_A = I_d1 + I_d2).
   * - Source degeneration of Mp1 and Mp2
     - The drop at the top current (about 0.5 mA at ss_cold, 0.85 V) takes away node A headroom.
   * - An input level shift
     - Node B would rise with it and leave Mp1 and the follower no headroom at 1.7 V.
   * - Unit switches 0.5 um long
     - For the same on-resistance they leave about ten times the charge of a 0.15 um switch on the held gates.
