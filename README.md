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
| hold_error | hold | within 4 mV | 2.67 mV | **6.36 mV** | **-4.31 mV** |
| hold_error_sigma | hold, 30 samples | at most 5 mV | 3.26 mV | | |
| gain_error | gain | within 3% | **-3.35%** | **-7.62%** | -2.41% |
| settling, rising step | settle | within 1 mV | **-1.83 mV** | **-15.5 mV** | **-1.52 mV** |
| settling, falling step | settle | within 1 mV | **3.79 mV** | **-14.2 mV** | 0.39 mV |
| droop at 125 C, 0.55 V | droop | within 1.5 mV | 0.60 mV | -0.50 mV | 0.45 mV |
| droop at 125 C, 0.85 V | droop | within 1.5 mV | 0.60 mV | 0.35 mV | 0.85 mV |
| sfdr | sfdr | at least 44 dB | 45.8 dB | **33.8 dB** | 50.8 dB |
| power | sfdr | at most 2.2 mW | 0.84 mW | | |
| function_tt, function | function | at most 5 mV | 3.79 mV | **14.1 mV** | 1.31 mV |
| stability | step | at most 10% | 0% | 0% | 0% |
| startup_settle | startup | at most 5 us | 0 us | 0.055 us | 0 us |
| startup_current | startup | at least 1 uA | 15.7 uA | 11.6 uA | 22.5 uA |
| model_agreement | model | at most 1.5 mV | not built | not built | not built |

The hold error at ss_cold and ff_hot comes from the channel-length term of the track offset. Node A sits 235 mV under node B at ss_cold and 153 mV over it at ff_hot, and the track_offset bench splits the resulting offset between the PMOS mirror and the NMOS pairs (doc/design_review.rst, DR-4). The slow corner misses at the bottom of the input range, where the cell's current is about a hundredth of its value at the top.

## 2 Use

`signoff` is a tool the project needs: it runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

The whole track-and-hold runs at the typical corner and prints its figures with

```
make sim
```

and one bench at one corner with `make sim BENCH=hold CORNER=ss_cold`. The tests and the sign-off run as CI runs them with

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
