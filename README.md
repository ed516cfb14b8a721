# akisvtrackhold

akisvtrackhold is a track-and-hold for the supply-droop sensing ADC of a processor or accelerator. It samples at 100 MS/s in SKY130 at 1.8 V and holds its sample on MOS gates alone, with no hold capacitor and no trim. Its core is the compensated switched-voltage cell of "Switched-Voltage Sample/Hold Circuit Compensated for Clock Feedthrough and Channel-Length Modulation Effect" (section 3). Four nfet_01v8_lvt devices in the cell's 1:2 ratio sit under a two-PMOS mirror, and unit switches weighted S1 = S2 = S5 = 1, S3 = 3 and S4 = 2 make the clock feedthrough cancel on the held gate. NMOS cascodes on VCN and common-gate PMOS devices on VCP give both sides of the cell equal drain voltages, so the channel-length error stays small at every corner. Mn1 to Mn4, their cascodes and the switches share an isolated p-well on VBB, whose forward bias falls with temperature and keeps the bottom of the input range fast when cold. A bootstrapped pfet_01v8_lvt source follower drives the ADC's StrongARM comparator.

```
            VDD
             |                  +---------+
  CLK ---> sv_clkgen --PH1,PH2->|         |
                                | sv_core |--OUT (node B)--> sv_buffer --> VOUT --> StrongARM pair
  VIN ---(200 ohm in bench)---->|  SV cell|<--VCN-----------/   ^  ^          + 100 fF cap_mim_m3_1
                                |         |<--VCP, VBB--+       |  |            (bench load)
                                +---------+             |       |  |
                     sv_bias (beta multiplier, start-up)+--VBP--+  |
                                                        +--VBN-----+
```

sv_core is drawn (layout/sv_core.tcl, 4580 um2) and every row bench simulates its extracted netlist. The clock generator, the bias and the buffer are simulated from their schematics. A timed real-number SystemVerilog model (model/sv_trackhold.sv), characterised from the transistors at each corner, carries the long-record SFDR. The datasheet, doc/datasheet.rst, gives the ports, the operating conditions, every row by corner, the model's parameters, the noise estimate and the crossings.

There is no synthesised logic in this IP: the only clocked circuit, the clock generator, is drawn at transistor level, so there is no OpenROAD flow and no logic fault.

## 1 Results

The first table gives each row of the specification at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C) and ff_hot (1.9 V, 125 C). Every figure is from CI's sign-off of this revision (`signoff run` on each configuration), on the extracted sv_core with sv_clkgen, sv_bias and sv_buffer from their schematics; the sigma row is its fixed-seed run of 30 samples. The model rows are on the behavioural model, characterised from the same extracted core at each corner. Bold figures miss their limit and stand in signoff/pending.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| hold_error | hold | within 4 mV | -0.48 mV | 0.77 mV | -3.21 mV |
| hold_error_sigma | hold, 30 samples | at most 5 mV | 4.59 mV | | |
| gain_error | gain | within 3% | -1.47% | -1.77% | -2.39% |
| settling, rising step | settle | within 1 mV | -0.23 mV | **9.94 mV** | -0.85 mV |
| settling, falling step | settle | within 1 mV | **3.64 mV** | 0.55 mV | **5.27 mV** |
| droop at 125 C, 0.55 V | droop | within 1.5 mV | -1.20 mV | -1.25 mV | -1.22 mV |
| droop at 125 C, 0.85 V | droop | within 1.5 mV | -0.08 mV | 0.86 mV | -0.19 mV |
| sfdr | sfdr | at least 44 dB | 47.5 dB | 46.8 dB | 46.2 dB |
| power | sfdr | at most 2.2 mW | 1.76 mW | | |
| function_tt, function | function | at most 5 mV | 2.29 mV | 2.32 mV | 3.60 mV |
| stability | step | at most 10% | 1.4% | 0.3% | 3.7% |
| startup_settle | startup | at most 5 us | 0 us | 2.4 us | 0 us |
| startup_current | startup | at least 1 uA | 68.9 uA | 49.9 uA | 99.7 uA |
| model_agreement | model | at most 1.5 mV | 0.43 mV | 0.44 mV | 0.38 mV |
| hold_error_2mv (stretch) | hold | within 2 mV | -0.48 mV | 0.77 mV | **-3.21 mV** |
| sfdr_model (stretch) | model | at least 54 dB | **48.0 dB** | **47.9 dB** | **46.5 dB** |

The hold bench also prints the hold error at the ends of the range, for the datasheet: -0.22 mV at 0.55 V and 1.22 mV at 0.85 V at tt, 0.64 and 2.91 mV at ss_cold, and -1.55 and -2.79 mV at ff_hot. The sigma row's 30 samples scatter by about 13%; the 90 held errors of the same run (three track-and-holds) spread by 4.35 mV (doc/design_notes.rst, section 12).

The project's own budget rows hold each block to its share (architecture budgets), from the block benches at this revision. The track_offset split and the headroom bench read the extracted core's node voltages and take lambda, gm/Id and V_DS(sat) from kit fingers set to the same operating point.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| clkgen_nonoverlap, PH2 fall to PH1 rise | clkgen | 100 to 400 ps | 194 ps | 251 ps | 165 ps |
| clkgen_nonoverlap_sampling, PH1 fall to PH2 rise | clkgen | 100 to 400 ps | 167 ps | 218 ps | 140 ps |
| clkgen_ph1_fall | clkgen | at most 150 ps | 27 ps | 30 ps | 29 ps |
| clkgen_track_time | clkgen | at least 4.4 ns | 4.80 ns | 4.74 ns | 4.82 ns |
| buffer_slope | buffer | within 1.5% | -1.29% | -1.49% | **-1.84%** |
| buffer_headroom, VOUT at 0.85 V | buffer | at most 1.60 V | 1.321 V | 1.525 V | 1.081 V |
| buffer_drift, 9 ns against 19 ns after a 300 mV step | buffer | within 0.2 mV | 0.12 mV | | 0.13 mV |
| strongarm_load_decides, both 2 mV cases | strongarm | 1 | 1 | 1 | 1 |
| track_offset_lambda_p | track_offset | within 0.75 mV | 0.40 mV | -0.40 mV | **2.35 mV** |
| track_offset_lambda_n | track_offset | within 0.75 mV | 0.14 mV | -0.20 mV | 0.72 mV |
| headroom_mn, Mn1 to Mn4 | headroom | at least 50 mV | 87 mV | 70 mV | 71 mV |
| headroom_mcn, McnA and McnB | headroom | at least 50 mV | 214 mV | 52 mV | 140 mV |
| headroom_mp, Mp1 and Mp2 | headroom | at least 50 mV | 193 mV | 242 mV | 105 mV |
| headroom_mcp, Mcp1 and Mcp2 | headroom | at least 50 mV | 268 mV | 250 mV | 62 mV |
| hold_loop_overshoot, 2 uA into node B in hold, 0.85 V | hold_loop | at most 10% | **12.4%** | **68.8%** | 3.9% |
| model_pedestal, the model's step at the sampling edge at 0.70 V | model | within 4 mV | -0.46 mV | 0.79 mV | -3.17 mV |

Each headroom figure is the least of its devices at 0.55 V and 0.85 V; the hold loop's step at 0.55 V is monotonic at every corner. The model misses the 54 dB stretch row for the reason that the transistors' sfdr row sits near 47 dB: the cell's acquisition lead falls from about 1.9 ns at 0.60 V to about 1 ns at 0.80 V, and its variation makes a second harmonic of -46.5 to -48 dBc (doc/design_notes.rst, section 13).

The drawn core is judged by its own configuration, `signoff run signoff/sv_core.toml`: zero DRC errors in Magic's full rules and in KLayout's deck, an LVS match in netgen, sv_core.area_um2 = 4580.5 and two rows on the core alone.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| core_tau_a, node A 63% time after a 20 mV step to 0.55 V | core_tau | at most 0.35 ns | **0.84 ns** | **0.90 ns** | **0.84 ns** |
| core_tau_b, node B 63% time after the same step | core_tau | at most 0.35 ns | **1.68 ns** | **1.69 ns** | **1.80 ns** |

The switch_charge bench has no row: it is a design bench whose figures for the first cut are in doc/design_notes.rst, section 2, and the sign-off does not run it.

The droop figures are read at 125 C at each corner's supply and process, as the row asks. Droop is met since the Mn fingers grew to 5.5/1.1 um, which shrinks the steps on the held gates at the sampling edge and node B's excursion after it. Settling misses because the cascodes' X nodes rise behind VCN after a step and pull the large Mn gates, which the unit switches do not restore before the edge at ss_cold, and because the follower's gate charge couples the buffer output's transients into node B (doc/design_notes.rst, sections 9 and 12). The hold loop rings at 0.85 V, where S5 has little overdrive; wider S5 damps it but costs the sfdr or droop rows (section 12).

## 2 Use

`signoff` is a tool the project needs: it runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

The core's layout is built from its Magic script into build/layout/ (never committed) with

```
make layout
```

The whole track-and-hold runs at the typical corner and prints its figures with

```
make sim
```

and one bench at one corner with `make sim BENCH=hold CORNER=ss_cold`. Every bench runs and prints its figures; the target exits non-zero when a bench misses a row or fails to run. The tests and the sign-off of both configurations (signoff/sv_core.toml, then signoff/akisvtrackhold.toml) run as CI runs them with

```
make check
```

`make model` compiles the behavioural model with Icarus Verilog and runs its self-test on the parameters in tests/cases/; the model bench compiles it again for each corner with the parameters that it fits.

CI (.ci/run) checks the tools it needs (ngspice, Icarus Verilog, signoff, Magic, netgen, KLayout and the kit under PDK_ROOT), installs the Python packages (numpy, pytest and matplotlib), calls `make check` and prints signoff/pending. Two more targets stay outside CI. `make plots` redraws doc/plots/sv_core_layout.png through KLayout's Python module ($PYTHON_EXE) and the datasheet's plots from fresh tt runs of the benches in bench/plots/plots.toml and of the settle, sfdr and model benches (about 7 minutes). `make crossings` runs each block's shortest bench at six crossings of the ranges and writes doc/crossings.rst, misses included (about 7 minutes).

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
