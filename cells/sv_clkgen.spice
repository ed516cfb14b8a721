* ---------------------------------------------------------------------------
* sv_clkgen.spice   non-overlapping two-phase clock generator
* ---------------------------------------------------------------------------

.subckt sv_clkgen VDD VSS CLK PH1 PH2

.param lmin = 0.15   $ minimum length on every device, speed first
.param wni  = 0.5    $ small inverters, light load on CLK and on PH1, PH2
.param wpi  = 1
.param wnn  = 1      $ NAND pull-down stack, doubled against the series pair
.param wpn  = 1
.param wn1a = 0.7    $ ph1 chain tapers by about three per stage
.param wp1a = 1.4
.param wn1b = 2
.param wp1b = 4
.param wn1c = 6      $ PH1 fall near 30 ps into seven switch gates and wire
.param wp1c = 8
.param wn2a = 0.5    $ ph2 chain sized for about 20 fF
.param wp2a = 1
.param wn2b = 0.7
.param wp2b = 1.4
.param wn2c = 1.5
.param wp2c = 3

* ---------------------------------------------------------------------------
* Clock complement
* ---------------------------------------------------------------------------

XMin_p   CLKB  CLK   VDD  VDD  sky130_fd_pr__pfet_01v8  W={wpi}  L={lmin}  ad={0.29*wpi}  as={0.29*wpi}  pd={2*(wpi+0.29)}  ps={2*(wpi+0.29)}
XMin_n   CLKB  CLK   VSS  VSS  sky130_fd_pr__nfet_01v8  W={wni}  L={lmin}  ad={0.29*wni}  as={0.29*wni}  pd={2*(wni+0.29)}  ps={2*(wni+0.29)}

* ---------------------------------------------------------------------------
* PH1 path
* ---------------------------------------------------------------------------

* gate, CLK and not PH2
XM1na_p  A1    CLK   VDD  VDD  sky130_fd_pr__pfet_01v8  W={wpn}  L={lmin}  ad={0.29*wpn}  as={0.29*wpn}  pd={2*(wpn+0.29)}  ps={2*(wpn+0.29)}
XM1nb_p  A1    FB2   VDD  VDD  sky130_fd_pr__pfet_01v8  W={wpn}  L={lmin}  ad={0.29*wpn}  as={0.29*wpn}  pd={2*(wpn+0.29)}  ps={2*(wpn+0.29)}
XM1na_n  A1    CLK   M1   VSS  sky130_fd_pr__nfet_01v8  W={wnn}  L={lmin}  ad={0.29*wnn}  as={0.29*wnn}  pd={2*(wnn+0.29)}  ps={2*(wnn+0.29)}  $ CLK on top, fast PH1 fall
XM1nb_n  M1    FB2   VSS  VSS  sky130_fd_pr__nfet_01v8  W={wnn}  L={lmin}  ad={0.29*wnn}  as={0.29*wnn}  pd={2*(wnn+0.29)}  ps={2*(wnn+0.29)}

* delay chain and driver
XM1a_p   B1    A1    VDD  VDD  sky130_fd_pr__pfet_01v8  W={wp1a} L={lmin}  ad={0.29*wp1a} as={0.29*wp1a} pd={2*(wp1a+0.29)} ps={2*(wp1a+0.29)}
XM1a_n   B1    A1    VSS  VSS  sky130_fd_pr__nfet_01v8  W={wn1a} L={lmin}  ad={0.29*wn1a} as={0.29*wn1a} pd={2*(wn1a+0.29)} ps={2*(wn1a+0.29)}
XM1b_p   C1    B1    VDD  VDD  sky130_fd_pr__pfet_01v8  W={wp1b} L={lmin}  ad={0.29*wp1b} as={0.29*wp1b} pd={2*(wp1b+0.29)} ps={2*(wp1b+0.29)}
XM1b_n   C1    B1    VSS  VSS  sky130_fd_pr__nfet_01v8  W={wn1b} L={lmin}  ad={0.29*wn1b} as={0.29*wn1b} pd={2*(wn1b+0.29)} ps={2*(wn1b+0.29)}
XM1c_p   PH1   C1    VDD  VDD  sky130_fd_pr__pfet_01v8  W={wp1c} L={lmin}  ad={0.29*wp1c} as={0.29*wp1c} pd={2*(wp1c+0.29)} ps={2*(wp1c+0.29)}
XM1c_n   PH1   C1    VSS  VSS  sky130_fd_pr__nfet_01v8  W={wn1c} L={lmin}  ad={0.29*wn1c} as={0.29*wn1c} pd={2*(wn1c+0.29)} ps={2*(wn1c+0.29)}

* ---------------------------------------------------------------------------
* PH2 path
* ---------------------------------------------------------------------------

* gate, not CLK and not PH1
XM2na_p  A2    CLKB  VDD  VDD  sky130_fd_pr__pfet_01v8  W={wpn}  L={lmin}  ad={0.29*wpn}  as={0.29*wpn}  pd={2*(wpn+0.29)}  ps={2*(wpn+0.29)}
XM2nb_p  A2    FB1   VDD  VDD  sky130_fd_pr__pfet_01v8  W={wpn}  L={lmin}  ad={0.29*wpn}  as={0.29*wpn}  pd={2*(wpn+0.29)}  ps={2*(wpn+0.29)}
XM2na_n  A2    CLKB  M2   VSS  sky130_fd_pr__nfet_01v8  W={wnn}  L={lmin}  ad={0.29*wnn}  as={0.29*wnn}  pd={2*(wnn+0.29)}  ps={2*(wnn+0.29)}
XM2nb_n  M2    FB1   VSS  VSS  sky130_fd_pr__nfet_01v8  W={wnn}  L={lmin}  ad={0.29*wnn}  as={0.29*wnn}  pd={2*(wnn+0.29)}  ps={2*(wnn+0.29)}

* delay chain and driver
XM2a_p   B2    A2    VDD  VDD  sky130_fd_pr__pfet_01v8  W={wp2a} L={lmin}  ad={0.29*wp2a} as={0.29*wp2a} pd={2*(wp2a+0.29)} ps={2*(wp2a+0.29)}
XM2a_n   B2    A2    VSS  VSS  sky130_fd_pr__nfet_01v8  W={wn2a} L={lmin}  ad={0.29*wn2a} as={0.29*wn2a} pd={2*(wn2a+0.29)} ps={2*(wn2a+0.29)}
XM2b_p   C2    B2    VDD  VDD  sky130_fd_pr__pfet_01v8  W={wp2b} L={lmin}  ad={0.29*wp2b} as={0.29*wp2b} pd={2*(wp2b+0.29)} ps={2*(wp2b+0.29)}
XM2b_n   C2    B2    VSS  VSS  sky130_fd_pr__nfet_01v8  W={wn2b} L={lmin}  ad={0.29*wn2b} as={0.29*wn2b} pd={2*(wn2b+0.29)} ps={2*(wn2b+0.29)}
XM2c_p   PH2   C2    VDD  VDD  sky130_fd_pr__pfet_01v8  W={wp2c} L={lmin}  ad={0.29*wp2c} as={0.29*wp2c} pd={2*(wp2c+0.29)} ps={2*(wp2c+0.29)}
XM2c_n   PH2   C2    VSS  VSS  sky130_fd_pr__nfet_01v8  W={wn2c} L={lmin}  ad={0.29*wn2c} as={0.29*wn2c} pd={2*(wn2c+0.29)} ps={2*(wn2c+0.29)}

* ---------------------------------------------------------------------------
* Output sense
* ---------------------------------------------------------------------------

* The cross-coupling is taken from the loaded PH1 and PH2 nets, not from
* inside the chains, so the non-overlap holds at the switches themselves.
XMs1_p   FB1   PH1   VDD  VDD  sky130_fd_pr__pfet_01v8  W={wpi}  L={lmin}  ad={0.29*wpi}  as={0.29*wpi}  pd={2*(wpi+0.29)}  ps={2*(wpi+0.29)}
XMs1_n   FB1   PH1   VSS  VSS  sky130_fd_pr__nfet_01v8  W={wni}  L={lmin}  ad={0.29*wni}  as={0.29*wni}  pd={2*(wni+0.29)}  ps={2*(wni+0.29)}
XMs2_p   FB2   PH2   VDD  VDD  sky130_fd_pr__pfet_01v8  W={wpi}  L={lmin}  ad={0.29*wpi}  as={0.29*wpi}  pd={2*(wpi+0.29)}  ps={2*(wpi+0.29)}
XMs2_n   FB2   PH2   VSS  VSS  sky130_fd_pr__nfet_01v8  W={wni}  L={lmin}  ad={0.29*wni}  as={0.29*wni}  pd={2*(wni+0.29)}  ps={2*(wni+0.29)}

.ends sv_clkgen
