* ---------------------------------------------------------------------------
* sv_core.spice   cascoded compensated switched-voltage cell
* ---------------------------------------------------------------------------

.subckt sv_core VDD VSS VIN PH1 PH2 VCN VCP VBB SO

* ---------------------------------------------------------------------------
* Sizes
* ---------------------------------------------------------------------------
.param wf  = 5.5    $ half-unit finger, W/L 5: about 20 uA a unit at ss_cold, 0.55 V, 0.5 V body bias
.param lf  = 1.1    $ 6 um2 a finger: smaller pedestal steps at the edge, droop -1.25 mV at worst against -3.3 mV at 3.5 um2
.param wcn = 10     $ eight fingers a side, low V_DS(sat) for node A headroom at ss_cold, 0.85 V
.param lcn = 0.3    $ V_DS(sat) 0.10 V against 0.14 V at 0.5 um, McnA headroom at ss_cold, 0.85 V; 0.25 um broke the lambda_n share
.param wp  = 20     $ six fingers a side, 24 um2 against 50 um2 at ten of 0.25 um, V_SG 5 mV higher at ss_cold, 0.85 V
.param lp  = 0.2    $ shorter spreads V_SG over the corners: at 0.15 um node A rose to 1.46 V at ff_hot and Mcp left saturation
.param wcp = 20     $ eight fingers a side, V_SG moves 0.2 V over the current range
.param lcp = 0.5    $ gain near 35; 0.35 um halved it and doubled the lambda_p share at ff_hot, 1 um made node A ring
.param ws  = 1      $ unit switch, the one width that met the function row at every corner (design notes section 4)
.param ls  = 0.15
.param wssa = 11    $ VIN to SO: its charge at the PH1 fall offsets the PH2 kick of Ssb; droop at ss_cold, 125 C, 0.55 / 0.85 V: -1.54 / 0.04 mV at 8 um, -0.93 / -0.88 at 11, -0.72 / -1.19 at 12 (third cut's layout, extracted)
.param wssb = 4     $ node B to SO, 4/0.15 um; 8 um added 0.9 mV of droop at ss_cold, 0.55 V, 125 C (design notes section 14)
.param wff = 2      $ about 9 fF across S5; 18 to 50 fF damped the hold loop a little and slowed settling
.param wso = 6.2    $ about 82 fF from G1 to SO; balances the rising error at ss, 1.7 V between -40 and 125 C against the settled held sample
.param win = 12     $ about 300 fF on VIN, takes the switches' charge at the sampling edge

* ---------------------------------------------------------------------------
* Mirror, Mp2 on the A side and Mp1 into B, gates on A
* ---------------------------------------------------------------------------
XMp2a  YA   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp2b  YA   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp2c  YA   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp2d  YA   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp2e  YA   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp2f  YA   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp1a  YB   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp1b  YB   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp1c  YB   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp1d  YB   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp1e  YB   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMp1f  YB   A    VDD  VDD  sky130_fd_pr__pfet_01v8      W={wp}  L={lp}  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}

* ---------------------------------------------------------------------------
* Common-gate PMOS pair on VCP, equal drains for Mp1 and Mp2
* ---------------------------------------------------------------------------
XMcp2a A    VCP  YA   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp2b A    VCP  YA   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp2c A    VCP  YA   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp2d A    VCP  YA   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp2e A    VCP  YA   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp2f A    VCP  YA   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp2g A    VCP  YA   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp2h A    VCP  YA   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp1a B    VCP  YB   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp1b B    VCP  YB   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp1c B    VCP  YB   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp1d B    VCP  YB   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp1e B    VCP  YB   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp1f B    VCP  YB   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp1g B    VCP  YB   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
XMcp1h B    VCP  YB   VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcp} L={lcp} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

* ---------------------------------------------------------------------------
* NMOS cascodes on VCN, in the body-biased p-well
* ---------------------------------------------------------------------------
XMcnaa A    VCN  XA   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnab A    VCN  XA   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnac A    VCN  XA   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnad A    VCN  XA   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnae A    VCN  XA   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnaf A    VCN  XA   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnag A    VCN  XA   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnah A    VCN  XA   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnba B    VCN  XB   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnbb B    VCN  XB   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnbc B    VCN  XB   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnbd B    VCN  XB   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnbe B    VCN  XB   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnbf B    VCN  XB   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnbg B    VCN  XB   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
XMcnbh B    VCN  XB   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wcn} L={lcn} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}

* ---------------------------------------------------------------------------
* Mn1 and Mn2 under XB, one instance a half-unit finger
* ---------------------------------------------------------------------------
XMn1a  XB   G1   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn1b  XB   G1   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn2a  XB   G2   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn2b  XB   G2   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn2c  XB   G2   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn2d  XB   G2   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}

* ---------------------------------------------------------------------------
* Mn3 and Mn4 under XA
* ---------------------------------------------------------------------------
XMn3a  XA   G3   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn3b  XA   G3   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn4a  XA   G4   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn4b  XA   G4   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn4c  XA   G4   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}
XMn4d  XA   G4   VSS  VBB  sky130_fd_pr__nfet_01v8_lvt  W={wf}  L={lf}  ad={0.29*wf}  as={0.29*wf}  pd={2*(wf+0.29)}  ps={2*(wf+0.29)}

* ---------------------------------------------------------------------------
* Unit switches, S2 = 1, S3 = 3, S4 = 2 on the held gates, S1 = 1, S5 = 2
* ---------------------------------------------------------------------------
XS1    VIN  PH1  G1   VBB  sky130_fd_pr__nfet_01v8_lvt  W={ws}  L={ls}  ad={0.29*ws}  as={0.29*ws}  pd={2*(ws+0.29)}  ps={2*(ws+0.29)}
XS2    VIN  PH1  G4   VBB  sky130_fd_pr__nfet_01v8_lvt  W={ws}  L={ls}  ad={0.29*ws}  as={0.29*ws}  pd={2*(ws+0.29)}  ps={2*(ws+0.29)}
XS3a   B    PH1  G2   VBB  sky130_fd_pr__nfet_01v8_lvt  W={ws}  L={ls}  ad={0.29*ws}  as={0.29*ws}  pd={2*(ws+0.29)}  ps={2*(ws+0.29)}
XS3b   B    PH1  G2   VBB  sky130_fd_pr__nfet_01v8_lvt  W={ws}  L={ls}  ad={0.29*ws}  as={0.29*ws}  pd={2*(ws+0.29)}  ps={2*(ws+0.29)}
XS3c   B    PH1  G2   VBB  sky130_fd_pr__nfet_01v8_lvt  W={ws}  L={ls}  ad={0.29*ws}  as={0.29*ws}  pd={2*(ws+0.29)}  ps={2*(ws+0.29)}
XS4a   VIN  PH1  G3   VBB  sky130_fd_pr__nfet_01v8_lvt  W={ws}  L={ls}  ad={0.29*ws}  as={0.29*ws}  pd={2*(ws+0.29)}  ps={2*(ws+0.29)}
XS4b   VIN  PH1  G3   VBB  sky130_fd_pr__nfet_01v8_lvt  W={ws}  L={ls}  ad={0.29*ws}  as={0.29*ws}  pd={2*(ws+0.29)}  ps={2*(ws+0.29)}
XS5a   B    PH2  G1   VBB  sky130_fd_pr__nfet_01v8_lvt  W={ws}  L={ls}  ad={0.29*ws}  as={0.29*ws}  pd={2*(ws+0.29)}  ps={2*(ws+0.29)}  $ two units: S5's resistance on G1 is the hold loop's second pole, and one unit overshot 30% at ss_cold, 0.85 V
XS5b   B    PH2  G1   VBB  sky130_fd_pr__nfet_01v8_lvt  W={ws}  L={ls}  ad={0.29*ws}  as={0.29*ws}  pd={2*(ws+0.29)}  ps={2*(ws+0.29)}

* ---------------------------------------------------------------------------
* Sense switches, SO is VIN in track and node B in hold
* ---------------------------------------------------------------------------
XSsa   VIN  PH1  SO   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wssa} L={ls}  ad={0.29*wssa} as={0.29*wssa} pd={2*(wssa+0.29)} ps={2*(wssa+0.29)}
XSsb   B    PH2  SO   VBB  sky130_fd_pr__nfet_01v8_lvt  W={wssb} L={ls}  ad={0.29*wssb} as={0.29*wssb} pd={2*(wssb+0.29)} ps={2*(wssb+0.29)}

* hold-loop damping
* The capacitor lets G1 follow B above the loop's crossover, where S5 alone
* lags, and in track it damps the track loop through Mn1. It carries no
* charge in either phase, because G1 sits at B in hold and both sit at VIN
* in track.
XCff   G1   B    sky130_fd_pr__cap_mim_m3_1  w={wff} l={wff}

* G1's track path
* One unit switch leaves G1 behind VIN at ss_cold after a rising step, and
* the X nodes, rising behind VCN, lift the Mn gates. The capacitor puts part
* of SO's step, which is VIN's, straight onto G1 and slows the rest through
* S1, so that G1 ends the track phase a little low and cancels the lift.
* The balance moves by about 1.3 mV a micrometre of wso at ss_cold, 1.6 mV
* at ss and 125 C, and hardly at tt, ff_hot or 1.9 V, where S1 is strong. It
* carries no charge in either phase: SO sits at VIN in track and at node B,
* which is G1, in hold.
XCso   G1   SO   sky130_fd_pr__cap_mim_m3_1  w={wso} l={wso}

* input decoupling
* The channel charge of S1, S2 and S4 leaves through VIN while the edge falls.
* Through the 200 ohm source alone VIN dips about 11 mV at ff_hot, G3 and G4
* sample the dip, and the held output falls 4 mV. The capacitor holds the dip
* under 1 mV and adds 60 ps to the input time constant.
XCin   VIN  VSS  sky130_fd_pr__cap_mim_m3_1  w={win} l={win}

.ends sv_core
