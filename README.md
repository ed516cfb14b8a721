# akisvtrackhold

akisvtrackhold is a track-and-hold for the supply-droop sensing ADC of a processor or accelerator. It samples at 100 MS/s in SKY130 at 1.8 V and holds its sample on MOS gates alone, with no hold capacitor and no trim. Its core is the compensated switched-voltage cell of "Switched-Voltage Sample/Hold Circuit Compensated for Clock Feedthrough and Channel-Length Modulation Effect" (section 3). Four nfet_01v8_lvt devices in the cell's 1:2 ratio sit under a two-PMOS mirror, and unit switches weighted S2 = 1, S3 = 3 and S4 = 2 on the held gates make the clock feedthrough cancel, with one unit of S1 onto G1 and two of S5 closing the hold loop. NMOS cascodes on VCN and common-gate PMOS devices on VCP give both sides of the cell equal drain voltages, so the channel-length error stays small at every corner. Mn1 to Mn4, their cascodes and the switches share an isolated p-well on VBB, whose forward bias falls with temperature and keeps the bottom of the input range fast when cold. The output is taken from a sense node SO, which two switches outside the weighting join to VIN in track (Ssa, PH1) and to the cell's node B in hold (Ssb, PH2), so that the held output is free of the cell's track offset. A bootstrapped pfet_01v8_lvt source follower on SO drives the ADC's StrongARM comparator.

```
            VDD
             |                  +---------+
  CLK ---> sv_clkgen --PH1,PH2->|         |
                                | sv_core |--SO------------> sv_buffer --> VOUT --> StrongARM pair
  VIN ---(200 ohm in bench)---->|  SV cell|<--VCN-----------/   ^  ^          + 100 fF cap_mim_m3_1
                                |         |<--VCP, VBB--+       |  |            (bench load)
                                +---------+             |       |  |
                     sv_bias (beta multiplier, start-up)+--VBP--+  |
                                                        +--VBN-----+

  SO: VIN through Ssa in track (PH1), node B through Ssb in hold (PH2)
```

sv_core is drawn (layout/sv_core.tcl, 4531 um2) and every row bench simulates its extracted netlist. The clock generator, the bias and the buffer are simulated from their schematics. A timed real-number SystemVerilog model (model/sv_trackhold.sv), characterised from the transistors at each corner, carries the long-record SFDR. The datasheet, doc/datasheet.rst, gives the ports, the operating conditions, every row by corner, the model's parameters, the noise estimate and the crossings.

There is no synthesised logic in this IP: the only clocked circuit, the clock generator, is drawn at transistor level, so there is no OpenROAD flow and no logic fault.

## 1 Results

The first table gives each row of the specification at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C) and ff_hot (1.9 V, 125 C). Every figure is from `signoff run` on each configuration at this revision (the run that CI makes), on the extracted sv_core with sv_clkgen, sv_bias and sv_buffer from their schematics; the sigma row is its fixed-seed run of 30 samples. signoff labels the rows of the akisvtrackhold configuration "on the schematic", because that configuration is of the models kind, but its decks hold the extracted sv_core: build/signoff/akisvtrackhold/netlists/sv_core.spice begins "extracted by Magic". The model rows are on the behavioural model, characterised from the same extracted core at each corner. Bold figures miss their limit and stand in signoff/pending.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| hold_error | hold | within 4 mV | 0.13 mV | 0.23 mV | -0.25 mV |
| hold_error_sigma | hold, 30 samples | at most 5 mV | 0.19 mV | | |
| gain_error | gain | within 3% | -1.17% | -1.58% | -1.98% |
| settling, rising step | settle | within 1 mV | 0.53 mV | 0.28 mV | -0.06 mV |
| settling, falling step | settle | within 1 mV | 0.04 mV | -0.57 mV | 0.27 mV |
| droop at 125 C, 0.55 V | droop | within 1.5 mV | -0.78 mV | -1.10 mV | -0.59 mV |
| droop at 125 C, 0.85 V | droop | within 1.5 mV | -0.42 mV | 0.21 mV | -0.44 mV |
| sfdr | sfdr | at least 44 dB | 52.1 dB | 49.3 dB | 51.8 dB |
| power | sfdr | at most 2.2 mW | 2.07 mW | | |
| function_tt, function | function | at most 5 mV | 1.37 mV | 1.77 mV | 1.34 mV |
| stability | step | at most 10% | 0% | 0% | 0% |
| startup_settle, bias current within 2% after a 20 us supply ramp | startup | at most 5 us | 0 us | 1.9 us | 0 us |
| startup_current | startup | at least 1 uA | 68.9 uA | 49.9 uA | 99.7 uA |
| model_agreement | model | at most 1.5 mV | 0.25 mV | 0.23 mV | 0.22 mV |
| hold_error_2mv (stretch) | hold | within 2 mV | 0.13 mV | 0.23 mV | -0.25 mV |
| sfdr_model (stretch) | model | at least 54 dB | **52.6 dB** | **50.1 dB** | **52.4 dB** |

The hold bench also prints the hold error at the ends of the range, for the datasheet: 0.21 mV at 0.55 V and 0.39 mV at 0.85 V at tt, 0.45 and 0.16 mV at ss_cold, and -0.11 and -0.13 mV at ff_hot. The stability row's step now passes through Ssa and the buffer; node B's own track loop is held by the project row track_loop_overshoot below.

The project's own budget rows hold each block to its share (architecture budgets), from the block benches at this revision. The track_offset split and the headroom bench read the extracted core's node voltages and take lambda, gm/Id and V_DS(sat) from kit fingers set to the same operating point.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| clkgen_nonoverlap, PH2 fall to PH1 rise | clkgen | 100 to 400 ps | 194 ps | 251 ps | 165 ps |
| clkgen_nonoverlap_sampling, PH1 fall to PH2 rise | clkgen | 100 to 400 ps | 167 ps | 218 ps | 140 ps |
| clkgen_ph1_fall | clkgen | at most 150 ps | 27 ps | 30 ps | 29 ps |
| clkgen_track_time | clkgen | at least 4.4 ns | 4.80 ns | 4.74 ns | 4.82 ns |
| buffer_slope | buffer | within 1.5% | -1.24% | **-1.51%** | **-1.96%** |
| buffer_headroom, VOUT at 0.85 V | buffer | at most 1.60 V | 1.353 V | 1.547 V | 1.129 V |
| buffer_drift, 9 ns against 19 ns after a 300 mV step | buffer | within 0.2 mV | 0.01 mV | | 0.003 mV |
| strongarm_load_decides, both 2 mV cases | strongarm | 1 | 1 | 1 | 1 |
| track_offset_lambda_p | track_offset | within 0.75 mV | 0.49 mV | -0.40 mV | **2.58 mV** |
| track_offset_lambda_n | track_offset | within 0.75 mV | 0.16 mV | -0.19 mV | 0.66 mV |
| headroom_mn, Mn1 to Mn4 | headroom | at least 50 mV | 87 mV | 69 mV | 84 mV |
| headroom_mcn, McnA and McnB | headroom | at least 50 mV | 217 mV | 52.7 mV | 128 mV |
| headroom_mp, Mp1 and Mp2 | headroom | at least 50 mV | 150 mV | 204 mV | 56 mV |
| headroom_mcp, Mcp1 and Mcp2 | headroom | at least 50 mV | 268 mV | 263 mV | 63 mV |
| hold_loop_overshoot, 2 uA into node B in hold, 0.85 V | hold_loop | at most 10% | 3.1% | **11.8%** | 4.1% |
| track_loop_overshoot, node B, PH1 on, 30 mV steps | track_loop | at most 10% | 3.9% | 2.2% | 8.5% |
| hold_offset_lambda, G1 - VIN in hold at DC | hold_offset | within 0.75 mV | -0.02 mV | -0.06 mV | 0.08 mV |
| model_pedestal, the model's step at the sampling edge at 0.70 V | model | within 4 mV | 0.15 mV | 0.22 mV | -0.18 mV |

Each headroom figure is the least of its devices at 0.55 V and 0.85 V; the hold loop's step at 0.55 V is monotonic at every corner, and at 0.85 V the hold_loop bench also prints the overshoot of SO (7.3%, 20.4% and 6.1%) and of VOUT (0%, 4.2% and 1.5%). track_loop_overshoot and hold_offset_lambda give the worst of their levels (0.55, 0.70 and 0.85 V). The model misses the 54 dB stretch row for the reason that the transistors' sfdr row sits near 49 to 52 dB: the cell's acquisition lead falls from about 1.1 to 1.3 ns at 0.60 V to 0.38 to 0.69 ns at 0.80 V, and its variation makes a second harmonic (doc/design_notes.rst, sections 13 and 14).

The drawn core is judged by its own configuration, `signoff run signoff/sv_core.toml`: zero DRC errors in Magic's full rules and in KLayout's deck, an LVS match in netgen, sv_core.area_um2 = 4531.2, the four planted faults caught, and two rows on the core alone.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| core_tau_a, node A 63% time after a 20 mV step to 0.55 V | core_tau | at most 0.35 ns | **0.63 ns** | **0.69 ns** | **0.62 ns** |
| core_tau_b, node B 63% time after the same step | core_tau | at most 0.35 ns | **1.09 ns** | **1.12 ns** | **1.15 ns** |

core_tau also prints node A's overshoot on that step: 3.1%, 1.9% and 9.0%. The switch_charge bench has no row: it is a design bench whose figures for the first cut are in doc/design_notes.rst, section 2, and the sign-off does not run it.

The droop figures are read at 125 C at each corner's supply and process, as the row asks. Droop is met since the sense node took the output and Ssa was widened to 11 um, whose charge at the PH1 fall balances Ssb's kick at the PH2 rise (doc/design_notes.rst, section 14). The settle bench compares the first held sample after each step with the held sample of the same level about 2 us later, since the buffer's bias once recovered from a step over a microsecond. The buffer's pull-ups and sinks now take their gates from diodes of their own, which recover in about 2 ns, and the VCN shift chain runs at 5 I_ref; Cso (6.2 x 6.2 um, G1 to SO) balances the rising error at ss, 1.7 V between -40 and 125 C (section 16). Settling also holds at ss with 1.7 V and 125 C (-0.41 and 0.64 mV) and with 1.9 V and -40 C (0.82 and -0.26 mV), from `make crossings` on the extracted core (doc/crossings.rst). Over 10 fixed-seed mismatch samples at ss_cold (`signoff sim` of the settle bench with 10 samples, extracted core) the rising step still spreads from -4.38 to +1.98 mV (5 samples outside 1 mV), so settling is met at the nominal draw only (section 16). The hold loop rings at 0.85 V when cold, where S5 has little overdrive; two S5 units take it from 30% to 11.8% at ss_cold, and three break the droop row (section 15). core_tau_a and core_tau_b miss because about 0.35 ns of node A's time is the input network before node A moves (section 14).

## 2 Use

`signoff` is a tool the project needs: it runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

The core's layout is built from its Magic script into build/layout/ (never committed) with

```
make layout
```

The whole track-and-hold runs at the typical corner and prints its figures, its benches side by side on the machine's cores (`JOBS`, by default the count that nproc gives), with

```
make sim
```

and one bench at one corner with `make sim BENCH=hold CORNER=ss_cold`. Every bench runs and prints its figures; the target exits non-zero when a bench misses a row or fails to run. The tests and the sign-off of both configurations (signoff/sv_core.toml, then signoff/akisvtrackhold.toml) run as CI runs them with

```
make check
```

`make model` compiles the behavioural model with Icarus Verilog and runs its self-test on the parameters in tests/cases/; the model bench compiles it again for each corner with the parameters that it fits.

CI (.ci/run) checks the tools it needs (ngspice, Icarus Verilog, signoff, Magic, netgen, KLayout and the kit under PDK_ROOT), installs the Python packages (numpy, pytest and matplotlib), calls `make check` and prints signoff/pending. Two more targets stay outside CI. `make plots` redraws doc/plots/sv_core_layout.png through KLayout's Python module ($PYTHON_EXE) and the datasheet's plots from fresh tt runs of the benches in bench/plots/plots.toml and of the settle, sfdr and model benches (about 15 minutes). `make crossings` runs each block's shortest bench and the settle bench at seven crossings of the ranges and writes doc/crossings.rst, misses included (about 30 minutes, two runs at a time).

## 3 Files

The project is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | sv_core, sv_clkgen, sv_bias, sv_buffer and the top akisvtrackhold, one hand-written SPICE file each |
| layout/ | sv_core.tcl, the Magic script of the core, and plot_layout.py, its picture |
| model/ | the behavioural model sv_trackhold.sv, its self-test, its ramp and sine bench with their clock, and characterise.py, the model bench that fits it from the transistors |
| bench/ | row benches, block benches (noise.spice among them), the StrongARM load, the post scripts sfdr.py and residual.py, the command benches track_offset.sh and headroom.sh with their shared core_track.sh, crossings.py, and the plot decks in plots/ |
| signoff/ | the locked limits copy, the two configurations and the pending list |
| tests/ | tests of the post scripts, the model and its fits, the crossings and plot scripts, their cases and the planted faults |
| doc/ | datasheet, design review table, design notes, the crossings run (generated by bench/crossings.py) and the plots with make_plots.py |
