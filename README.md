# akisvtrackhold

akisvtrackhold is a track-and-hold for the supply-droop sensing ADC of a processor or accelerator. It samples at 100 MS/s in SKY130 at 1.8 V and holds its sample on MOS gates alone, with no hold capacitor and no trim. Its core is the compensated switched-voltage cell of "Switched-Voltage Sample/Hold Circuit Compensated for Clock Feedthrough and Channel-Length Modulation Effect" (section 3). Four nfet_01v8_lvt devices in the cell's 1:2 ratio sit under a two-PMOS mirror, and unit switches weighted S1 = S2 = S5 = 1, S3 = 3 and S4 = 2 make the clock feedthrough and the channel-length error cancel on the held gate. A pfet_01v8_lvt source follower drives the ADC's StrongARM comparator.

```
            VDD
             |                 +---------+
  CLK ---> sv_clkgen --PH1,PH2->|         |
                               | sv_core |--OUT (node B)--> sv_buffer --> VOUT --> StrongARM pair
  VIN ---(200 ohm in bench)--->|  SV cell|                     ^             + 100 fF cap_mim_m3_1
                               +---------+                     |               (bench load)
                    sv_bias (beta multiplier, start-up) --VBP--+
```

The circuit is a first cut on transistors. Every block is built and simulated, the typical corner works end to end, and the layout, the behavioural model and the datasheet are not built yet.

## 1 Results

The table gives each row of the specification at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C) and ff_hot (1.9 V, 125 C). Every figure is a schematic simulation of the whole track-and-hold with estimated wire loads, made by `signoff sim signoff/akisvtrackhold.toml BENCH --corner CORNER --samples 0` on this revision (the sigma row with `--samples 30`). Bold figures miss their limit and stand in signoff/pending.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| hold_error | hold | within 4 mV | 3.04 mV | **7.28 mV** | **-5.09 mV** |
| hold_error_sigma | hold, 30 samples | at most 5 mV | 2.72 mV | | |
| gain_error | gain | within 3% | -2.83% | **-9.94%** | -1.91% |
| settling, rising step | settle | within 1 mV | **-1.50 mV** | **-8.30 mV** | **-1.29 mV** |
| settling, falling step | settle | within 1 mV | 0.99 mV | **-3.37 mV** | 0.83 mV |
| droop at 125 C, 0.55 V | droop | within 1.5 mV | 0.51 mV | -0.38 mV | 0.45 mV |
| droop at 125 C, 0.85 V | droop | within 1.5 mV | 0.52 mV | 0.68 mV | 0.46 mV |
| sfdr | sfdr | at least 44 dB | 49.3 dB | **31.5 dB** | 54.8 dB |
| power | sfdr | at most 2.2 mW | 1.38 mW | 0.96 mW | 1.88 mW |
| function_tt, function | function | at most 5 mV | 1.59 mV | 4.12 mV | 0.75 mV |
| stability | step | at most 10% | 0% | 0% | 0% |
| startup_settle | startup | at most 5 us | 0 us | 0.055 us | 0 us |
| startup_current | startup | at least 1 uA | 15.7 uA | 11.6 uA | 22.5 uA |
| model_agreement | model | at most 1.5 mV | not built | not built | not built |
| hold_error_2mv (stretch) | hold | within 2 mV | **3.04 mV** | **7.28 mV** | **-5.09 mV** |
| sfdr_model (stretch) | model | at least 54 dB | not built | not built | not built |

The project's own budget rows hold each block to its share (architecture budgets), from the block benches on the same runs:

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| clkgen_nonoverlap, PH2 fall to PH1 rise | clkgen | 100 to 400 ps | 194 ps | 251 ps | 165 ps |
| clkgen_nonoverlap_sampling, PH1 fall to PH2 rise | clkgen | 100 to 400 ps | 167 ps | 218 ps | 140 ps |
| clkgen_ph1_fall | clkgen | at most 150 ps | 27 ps | 30 ps | 29 ps |
| clkgen_track_time | clkgen | at least 4.4 ns | 4.80 ns | 4.74 ns | 4.82 ns |
| buffer_slope | buffer | within 1.5% | **-1.59%** | **-3.00%** | **-1.57%** |
| buffer_headroom, VOUT at 0.85 V | buffer | at most 1.60 V | 1.436 V | 1.597 V | 1.246 V |
| strongarm_load_decides, both 2 mV cases | strongarm | 1 | 1 | 1 | 1 |
| track_offset_lambda_p | track_offset | within 0.75 mV | **-0.750 mV** | **-2.27 mV** | **2.73 mV** |
| track_offset_lambda_n | track_offset | within 0.75 mV | **-1.17 mV** | **-4.05 mV** | **4.06 mV** |

The switch_charge bench has no row: it is a design bench whose figures are in doc/design_notes.rst, section 2, and the sign-off does not run it.

The two droop figures are read at 125 C at each corner's supply and process, as the row asks. The stability figure is the overshoot of a 27 mV output step; the bench prints no figure when the output moves less than 90% of its step.

The hold error at ss_cold and ff_hot comes from the channel-length term of the track offset. Node A sits 226 mV under node B at ss_cold and 158 mV over it at ff_hot, and the track_offset bench splits the resulting offset between the PMOS mirror and the NMOS pairs (doc/design_review.rst, DR-4). The slow corner misses at the bottom of the input range, where the cell's current is about a hundredth of its value at the top.

## 2 Use

`signoff` is a tool the project needs: it runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

The whole track-and-hold runs at the typical corner and prints its figures with

```
make sim
```

and one bench at one corner with `make sim BENCH=hold CORNER=ss_cold`. Every bench runs and prints its figures; the target exits non-zero when a bench misses a row or fails to run, which it does at tt while settling stands in signoff/pending. The tests and the sign-off run as CI runs them with

```
make check
```

CI (.ci/run) installs what it uses, calls `make check` and prints signoff/pending.

## 3 Files

The project is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | sv_core, sv_clkgen, sv_bias, sv_buffer and the top akisvtrackhold, one hand-written SPICE file each |
| bench/ | row benches, block benches, the StrongARM load and the post scripts sfdr.py and residual.py |
| signoff/ | the locked limits copy, the configuration and the pending list |
| tests/ | tests of the post scripts, their cases and the planted faults |
| doc/ | design review table and design notes |
