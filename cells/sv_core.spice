* ---------------------------------------------------------------------------
* sv_core.spice   compensated switched-voltage cell
* ---------------------------------------------------------------------------

.subckt sv_core VDD VSS VIN PH1 PH2 OUT

* ---------------------------------------------------------------------------
* Sizes
* ---------------------------------------------------------------------------
.param wf  = 5.6    $ half-unit finger, 2 fingers a unit, 24 uA a unit at tt and 0.55 V
.param lf  = 0.7    $ 3.9 um2 a finger holds switch feedthrough near 7 mV a unit
.param wp  = 28     $ node A 57 mV under node B at tt and 0.70 V
.param lp  = 0.5    $ lambda_p 0.08 per V, shorter lengths move V_A further over corners
.param ws  = 1      $ tau_G4 under 1 ns at tt and 0.85 V, feedthrough near 10 mV a unit
.param ls  = 0.15   $ charge times on-resistance goes as the square of length
.param cwa = 5f     $ wire estimate, node A
.param cwb = 5f     $ wire estimate, node B
.param cwg = 2f     $ wire estimate, each gate

* ---------------------------------------------------------------------------
* Mirror, Mp2 diode on A and Mp1 into B
* ---------------------------------------------------------------------------
XMp2a A   A   VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp2b A   A   VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp2c A   A   VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp2d A   A   VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp1a OUT A   VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp1b OUT A   VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp1c OUT A   VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp1d OUT A   VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* ---------------------------------------------------------------------------
* Mn1 and Mn2 on B, one instance a half-unit finger
* ---------------------------------------------------------------------------
XMn1a OUT G1  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn1b OUT G1  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn2a OUT G2  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn2b OUT G2  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn2c OUT G2  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn2d OUT G2  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}

* ---------------------------------------------------------------------------
* Mn3 and Mn4 on A
* ---------------------------------------------------------------------------
XMn3a A   G3  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn3b A   G3  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn4a A   G4  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn4b A   G4  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn4c A   G4  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMn4d A   G4  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}

* ---------------------------------------------------------------------------
* Unit switches, S1 = S2 = S5 = 1, S3 = 3, S4 = 2
* ---------------------------------------------------------------------------
XS1   VIN PH1 G1  VSS sky130_fd_pr__nfet_01v8_lvt W={ws} L={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XS2   VIN PH1 G4  VSS sky130_fd_pr__nfet_01v8_lvt W={ws} L={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XS3a  OUT PH1 G2  VSS sky130_fd_pr__nfet_01v8_lvt W={ws} L={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XS3b  OUT PH1 G2  VSS sky130_fd_pr__nfet_01v8_lvt W={ws} L={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XS3c  OUT PH1 G2  VSS sky130_fd_pr__nfet_01v8_lvt W={ws} L={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XS4a  VIN PH1 G3  VSS sky130_fd_pr__nfet_01v8_lvt W={ws} L={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XS4b  VIN PH1 G3  VSS sky130_fd_pr__nfet_01v8_lvt W={ws} L={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XS5   OUT PH2 G1  VSS sky130_fd_pr__nfet_01v8_lvt W={ws} L={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
CwA   A   VSS {cwa}
CwB   OUT VSS {cwb}
Cw1   G1  VSS {cwg}
Cw2   G2  VSS {cwg}
Cw3   G3  VSS {cwg}
Cw4   G4  VSS {cwg}

.ends sv_core
