=========================================
akisvtrackhold datasheet
=========================================

1 Design
========

akisvtrackhold is a track-and-hold for the supply-droop sensing ADC of a processor, in SKY130 at 1.8 V and 100 MS/s. It holds its sample on MOS gates alone, with no hold capacitor and no trim. The core is the compensated switched-voltage cell of "Switched-Voltage Sample/Hold Circuit Compensated for Clock Feedthrough and Channel-Length Modulation Effect" (section 3). Four nfet_01v8_lvt devices in the cell's 1:2 ratio sit under a two-PMOS mirror, and unit switches weighted S2 = 1, S3 = 3 and S4 = 2 on the held gates cancel the clock feedthrough in the held current sum, with one unit of S1 onto G1 and two of S5 closing the hold loop. Two capacitors sit on G1: Cff (9 fF) to node B, which damps both of the cell's loops, and Cso (82 fF) to SO, which carries part of the input's step onto G1 in track. NMOS cascodes on VCN and common-gate PMOS devices on VCP give both sides of the cell equal drain voltages. Mn1 to Mn4 and their cascodes share an isolated p-well whose forward bias falls with temperature. The output is taken from a sense node SO, joined to VIN in track by a switch Ssa on PH1 and to the cell's node B in hold by a switch Ssb on PH2; neither enters the weighting, and the held output carries none of the cell's track offset. A bootstrapped pfet_01v8_lvt source follower lifts SO to VOUT and drives the ADC's StrongARM comparator. Its pull-ups and sinks take their gates from diodes of their own, which recover from the kick of an output step within a few nanoseconds.

The IP has four blocks, each one hand-written SPICE file in cells/.

========== ==========================================================================
Block      Contents
========== ==========================================================================
sv_core    SV cell with cascodes, switch arrays and the sense switches, drawn (4531.2 um2)
sv_clkgen  non-overlapping PH1 and PH2 from CLK, PH1 high while CLK is high
sv_bias    beta multiplier on res_high_po with start-up, VBP, VCP, VBN and VBB
sv_buffer  bootstrapped PMOS follower, its pull-up, and the VCN follower
========== ==========================================================================

There is no synthesised logic in this IP. The only clocked circuit, the clock generator, is drawn at transistor level and simulated with the rest, so the IP has no OpenROAD flow and no logic fault.

2 Ports and pins
================

The top cell akisvtrackhold has five pins.

====== ========= ===================================================================
Pin    Direction Function
====== ========= ===================================================================
VDD    supply    1.7 to 1.9 V
VSS    ground    0 V, substrate
CLK    input     100 MHz clock, 0 to VDD; high tracks, the falling edge samples
VIN    input     0.55 to 0.85 V, from a source of 200 ohm in the benches
VOUT   output    held output, VIN plus a shift of 0.27 to 0.70 V, to the comparator
====== ========= ===================================================================

The shift from VIN to VOUT in track at 0.70 V is 503 mV at tt, 700 mV at ss_cold and 274 mV at ff_hot (model bench, extracted core).

3 Operating conditions
======================

The IP is specified and signed off over the following conditions.

======================= ====================================================
Condition               Value
======================= ====================================================
Supply                  1.7 V (ss_cold), 1.8 V (tt), 1.9 V (ff_hot)
Temperature             -40 C (ss_cold), 27 C (tt), 125 C (ff_hot)
Process                 ss, tt, ff; resistors and capacitors high at ss,
                        low at ff
Sample rate             100 MS/s, 10 ns period
Input range             0.55 to 0.85 V
Input source            200 ohm, 100 ps edges
Clock source            50 ohm, 100 ps edges
Load                    StrongARM comparator input pair and 100 fF MIM
======================= ====================================================

One period runs as follows.

=============================================== ===============
Event                                           Time in period
=============================================== ===============
CLK rises, PH2 falls, PH1 rises                 0
track output read                               4.9 ns
CLK falls, PH1 falls (sampling), PH2 rises      5.0 ns
held output read                                9.0 ns
comparator decides                              9.2 ns
=============================================== ===============

4 Performance
=============

Every figure in sections 4.1 and 4.2 is from the sign-off run of this revision (``signoff run signoff/akisvtrackhold.toml`` and ``signoff run signoff/sv_core.toml``, as CI runs them), on the extracted sv_core with sv_clkgen, sv_bias and sv_buffer simulated from their schematics. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 125 C). Figures marked "missed" stand on the project's pending list; a dash marks a corner at which the row is not held.

4.1 Specification rows
----------------------

The following table gives every row of the specification.

================================================================ ================= ============ ============ ============
Row                                                              Limit             tt           ss_cold      ff_hot
================================================================ ================= ============ ============ ============
hold_error                                                       within 4 mV       0.13 mV      0.23 mV      -0.25 mV
hold_error_sigma                                                 at most 5 mV      0.19 mV      --           --
gain_error                                                       within 3%         -1.17%       -1.58%       -1.98%
settling, rising step                                            within 1 mV       0.53 mV      0.28 mV      -0.06 mV
settling, falling step                                           within 1 mV       0.04 mV      -0.57 mV     0.27 mV
droop, 0.55 V at 125 C                                           within 1.5 mV     -0.78 mV     -1.10 mV     -0.59 mV
droop, 0.85 V at 125 C                                           within 1.5 mV     -0.42 mV     0.21 mV      -0.44 mV
sfdr, 1/64 of fs                                                 at least 44 dB    52.1 dB      49.3 dB      51.8 dB
power                                                            at most 2.2 mW    2.07 mW      --           --
function_tt                                                      at most 5 mV      1.37 mV      --           --
function                                                         at most 5 mV      1.37 mV      1.77 mV      1.34 mV
stability                                                        at most 10%       0%           0%           0%
startup_settle, bias current within 2% after a 20 us supply ramp at most 5 us      0 us         1.9 us       0 us
startup_current                                                  at least 1 uA     68.9 uA      49.9 uA      99.7 uA
model_agreement                                                  at most 1.5 mV    0.25 mV      0.23 mV      0.22 mV
sfdr_model (stretch)                                             at least 54 dB    52.6 dB      50.1 dB      52.4 dB
                                                                                   missed       missed       missed
hold_error_2mv (stretch)                                         within 2 mV       0.13 mV      0.23 mV      -0.25 mV
================================================================ ================= ============ ============ ============

The settling figures compare the first held sample after a 300 mV step at a track start with the held sample of the same level 1.98 us later, when the bias has settled. The sigma row is a fixed-seed mismatch run of 30 samples at tt; with the output on SO the cell's mismatch no longer reaches the held output (4.59 mV on the third cut's core with the output at node B). The stability row's step passes through Ssa and the buffer; node B's track loop has its own row, track_loop_overshoot (section 4.2). Power is the whole IP's supply power during the sfdr run. The model rows are on the behavioural model, characterised from the extracted core at each corner (section 6).

The hold error at the ends of the range comes from the hold bench's two more track-and-holds.

============ ============ ============ ============
Input        tt           ss_cold      ff_hot
============ ============ ============ ============
0.55 V       0.21 mV      0.45 mV      -0.11 mV
0.70 V       0.13 mV      0.23 mV      -0.25 mV
0.85 V       0.39 mV      0.16 mV      -0.13 mV
============ ============ ============ ============

4.2 Budget rows of the blocks
-----------------------------

The project holds each block to its share of the budgets with rows of its own.

=============================== ================= ========== ========== ==========
Row                             Limit             tt         ss_cold    ff_hot
=============================== ================= ========== ========== ==========
clkgen_nonoverlap               100 to 400 ps     194 ps     251 ps     165 ps
clkgen_nonoverlap_sampling      100 to 400 ps     167 ps     218 ps     140 ps
clkgen_ph1_fall                 at most 150 ps    27 ps      30 ps      29 ps
clkgen_track_time               at least 4.4 ns   4.80 ns    4.74 ns    4.82 ns
buffer_slope                    within 1.5%       -1.24%     -1.51%     -1.96%
                                                             missed     missed
buffer_headroom                 at most 1.60 V    1.353 V    1.547 V    1.129 V
buffer_drift                    within 0.2 mV     0.01 mV    --         0.003 mV
strongarm_load_decides          1                 1          1          1
track_offset_lambda_p           within 0.75 mV    0.49 mV    -0.40 mV   2.58 mV
                                                                        missed
track_offset_lambda_n           within 0.75 mV    0.16 mV    -0.19 mV   0.66 mV
headroom_mn                     at least 50 mV    87 mV      69 mV      84 mV
headroom_mcn                    at least 50 mV    217 mV     52.7 mV    128 mV
headroom_mp                     at least 50 mV    150 mV     204 mV     56 mV
headroom_mcp                    at least 50 mV    268 mV     263 mV     63 mV
hold_loop_overshoot             at most 10%       3.1%       11.8%      4.1%
                                                             missed
track_loop_overshoot            at most 10%       3.9%       2.2%       8.5%
hold_offset_lambda              within 0.75 mV    -0.02 mV   -0.06 mV   0.08 mV
model_pedestal                  within 4 mV       0.15 mV    0.22 mV    -0.18 mV
core_tau_a                      at most 0.35 ns   0.63 ns    0.69 ns    0.62 ns
                                                  missed     missed     missed
core_tau_b                      at most 0.35 ns   1.09 ns    1.12 ns    1.15 ns
                                                  missed     missed     missed
=============================== ================= ========== ========== ==========

The core_tau rows are sv_core's own configuration; core_tau also prints node A's overshoot on its step, 3.1%, 1.9% and 9.0%. The hold loop's step at 0.55 V is monotonic at every corner; the figure is the 0.85 V step's, on node B, and at 0.85 V SO overshoots 7.3%, 20.4% and 6.1% and VOUT 0%, 4.2% and 1.5%. track_loop_overshoot is node B's overshoot with PH1 held on after 30 mV steps about 0.55, 0.70 and 0.85 V, and hold_offset_lambda is G1 - VIN in hold at DC at the same levels; each gives its worst level.

4.3 Spectra and curves
----------------------

The plots in doc/plots/ are made by ``make plots`` (doc/plots/make_plots.py), which runs every simulation that it draws at tt on the extracted core. Its decks beyond the sign-off's are in bench/plots/.

====================== ==============================================================
Plot                   Content
====================== ==============================================================
transfer.png           held VOUT at 13 DC levels, with the error from the end-point
                       line (at most 0.21 mV, end-point gain error -1.17%)
settle.png             VOUT in the period of each 300 mV step against the settled
                       period 1.98 us later, first held sample 0.53 mV (rising)
                       and 0.04 mV (falling) off
sfdr_1_64.png          64 held samples at 1.5625 MHz, SFDR 52.1 dB set by H2
sfdr_7_64.png          64 held samples at 10.9375 MHz, SFDR 35.4 dB set by H2
sfdr_model_4096.png    the model's 4096 samples at 65/4096 of fs, SFDR 52.6 dB
sv_core_layout.png     the drawn core
====================== ==============================================================

The second harmonic at both tones comes from the cell's acquisition lead, which falls with the input level (section 6). At 7/64 of fs the input moves seven times faster, and the SFDR is 35.4 dB at tt; this tone is not a row of the specification.

5 Layout
========

sv_core is drawn by layout/sv_core.tcl in Magic from the kit's device generators, in 4531.2 um2 (sv_core.area_um2). The PMOS well, with the mirror under the Mcp pair, stands beside the cell's own deep n-well, where McnA, the two common-centroid rows of Mn1 to Mn4 with their dummies, McnB and the switch row rise in that order, so that node B joins Mcp1, McnB and the switch drains at one level. Each cascode is one generator cell on shared diffusion with its strips on li. The sense switches Ssa (11/0.15 um) and Ssb (4/0.15 um), Cso (6.2 x 6.2 um) and Cff (2 x 2 um) sit left of the switch row beside node B's and G1's trunks, and the held gates' trunks run on the right. Node B, G1 to G4, A, XA and XB are labelled. The following table gives the extracted wiring capacitance of the internal nodes, summed over the capacitors that name each node (``signoff run signoff/sv_core.toml``).

============ ========
Node         Wiring
============ ========
node B       28.8 fF
node A       38.0 fF
XA, XB       20.0 fF, 20.4 fF
G1 to G4     22.9, 22.1, 18.5, 21.1 fF
SO           11.7 fF
============ ========

Magic's full DRC and KLayout's deck find no error, netgen matches the extracted netlist to cells/sv_core.spice, and every row bench simulates the capacitance-only extraction.

6 Behavioural model
===================

model/sv_trackhold.sv is a timed real-number SystemVerilog model that runs in Icarus Verilog. In track its gates follow the input with the settling time constant tau, and the output is the tracked input plus the offset. At the falling CLK edge the gates take the tracked input a lead ahead along its slope, and the output takes the cubic static transfer of that sample plus the offset and the pedestal. In hold the output droops at the droop rate. The model bench (model/characterise.py) fits every parameter from the extracted transistors at the corner and writes them to sv_trackhold_params.svh in its run folder. The following table lists them (``signoff sim signoff/akisvtrackhold.toml model --corner CORNER``, extracted core).

=================================== ============ ============ ============
Parameter                           tt           ss_cold      ff_hot
=================================== ============ ============ ============
offset, VOUT - VIN in track         504.87 mV    699.54 mV    282.14 mV
pedestal at 0.70 V                  0.15 mV      0.22 mV      -0.18 mV
linear term of the cubic            -1.04%       -0.94%       -1.81%
quadratic term                      0.007 /V     -0.018 /V    0.011 /V
cubic term                          -0.058 /V2   -0.282 /V2   -0.068 /V2
cubic fit residual, 7 levels        0.03 mV      0.08 mV      0.03 mV
tau, rising and falling steps       0.62, 0.37   0.84, 0.37   0.48, 0.36
                                    ns           ns           ns
acquisition lead at 0.70 V          1.30 ns      1.33 ns      1.39 ns
lead slope over the input           -3.08 ns/V   -3.70 ns/V   -3.03 ns/V
droop rate at 0.70 V                -6.2 mV/us   2.4 mV/us    -19.7 mV/us
=================================== ============ ============ ============

The lead is the model's, counted from its tracked input, which lags the input by tau. Over a 32-period ramp from 0.55 to 0.85 V the model's held samples agree with the transistors' within 0.25, 0.23 and 0.22 mV. Its 4096-sample SFDR at 65/4096 of fs (1.587 MHz) is 52.6, 50.1 and 52.4 dB, close to the transistors' 52.1, 49.3 and 51.8 dB at 1/64 of fs, and set by the same second harmonic. A model without the lead agreed only within 2.84 mV at tt on the second cut (design notes, section 13). The droop rate is the change from the normal held read to a read 20 ns later in an extended hold at 0.70 V; at ss_cold, where leakage is least, it is 2.4 mV/us (0.05 mV over those 20 ns), a cause that was not traced. The model's own test (model/sv_trackhold_test.sv, ``make model``) checks a DC level, a hold, a step and a ramp against the equations and fails on any unknown output.

7 Noise estimate
================

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the track-and-hold is an estimate from .noise on static operating points (bench/noise.spice). The input is held at 0.70 V behind a noiseless 200 ohm source, and each figure is integrated from 1 kHz to 100 GHz. In track the sampling edge freezes the noise of G3 + 2 G4 - 2 G2 onto the held gates. Hold is represented by a static stand-in with PH1 low and PH2 high, in which inductors of 1 TH hold G2, G3 and G4 at their track values at DC and leave them floating over the band. One held read carries the sampled part through the track gain, with the hold noise added as uncorrelated. The hand check is kT/C of the held gates, from 36 fF for each 5.5/1.1 um finger.

The following table gives the estimates from ``signoff sim signoff/akisvtrackhold.toml noise --corner CORNER`` on the extracted sv_core, in uV rms.

=================================== ========== ========== ==========
Estimate                            tt         ss_cold    ff_hot
=================================== ========== ========== ==========
track noise at VOUT                 238        192        299
sampled onto the held gates         1038       862        1276
kT/C hand check                     535        471        616
hold noise at VOUT                  570        472        711
follower and bias alone, hold       355        263        504
one held read at VOUT               1173       975        1439
=================================== ========== ========== ==========

In track VOUT follows VIN through Ssa, so the cell's own noise is not in the track noise at VOUT. The sampled part exceeds kT/C because G2 samples node B, which carries the cell's channel noise. The poly resistors make noise in .noise: the buffer's level-shift resistor adds 20.2 uV and the bias resistor 13.9 uV to the track noise at VOUT at tt, and the bench prints no figure if either share is zero.

8 Crossings
===========

``make crossings`` runs each block's shortest bench, and the settle bench, at seven crossings that the sign-off corners leave out: ff at 1.7 V and 125 C, ss at 1.9 V and -40 C, ss at 1.7 V and 125 C, tt with resistors and capacitors high and low, and sf and fs at tt supply. It is a make target outside CI, and doc/crossings.rst holds its results, misses included, on the extracted sv_core with the other blocks from their schematics. Every block runs at every crossing. Settling is met at every crossing, at most 0.87 mV (tt with resistors and capacitors high), and so are the hold error (at most 0.35 mV), stability, the clock generator's rows and start-up. track_offset_lambda_p misses at ff with 1.7 V and 125 C (1.56 mV), at ss with 1.7 V and 125 C (0.79 mV) and at fs (0.79 mV) against 0.75 mV, and buffer_slope misses at ff with 1.7 V and 125 C (-2.11%) and at ss with 1.7 V and 125 C (-1.78%) against 1.5%; both rows are already on the pending list. headroom_mp misses at ss with 1.7 V and 125 C, 9.2 mV against 50 mV, where Mp1 and Mp2 keep 0.21 V of V_DS at the top of the range; the revision before the buffer's gate nodes gives 9.0 mV there, and the miss stands on the pending list.

9 Rows not met
==============

The following rows miss at one or more corners and stand on signoff/pending with their causes and best figures: hold_loop_overshoot (ss_cold), track_offset_lambda_p (ff_hot), buffer_slope (ss_cold and ff_hot), core_tau_a and core_tau_b, and the stretch row sfdr_model. The design notes record the attempts on each. Settling is met at the nominal draw only: over 10 fixed-seed mismatch samples at ss_cold (``signoff sim`` of the settle bench with 10 samples, extracted core) the rising step spreads from -4.38 to +1.98 mV, and the yield row settling_mismatch is not built.
