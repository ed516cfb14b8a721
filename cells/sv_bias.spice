* ---------------------------------------------------------------------------
* sv_bias.spice   constant-gm bias with start-up
* ---------------------------------------------------------------------------

.subckt sv_bias VDD VSS VBP

.param wmirror = 20     lmirror = 1.5
.param wcore   = 5      lcore   = 1
.param lres    = 24
.param wweak   = 0.42   lweak   = 20
.param wsense  = 5      lsense  = 1
.param winject = 1      linject = 1

* pmos mirror
XMpa   vbn   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8  W={wmirror} L={lmirror} ad={0.29*wmirror} as={0.29*wmirror} pd={2*(wmirror+0.29)} ps={2*(wmirror+0.29)}  $ unit of the buffer pull-up
XMpb   VBP   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8  W={wmirror} L={lmirror} ad={0.29*wmirror} as={0.29*wmirror} pd={2*(wmirror+0.29)} ps={2*(wmirror+0.29)}  $ VBP diode, same unit

* nmos core, ratio 1 to 8
XMn1   vbn   vbn   VSS   VSS   sky130_fd_pr__nfet_01v8  W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}  $ near weak inversion at 8 uA
XMn2a  VBP   vbn   src   VSS   sky130_fd_pr__nfet_01v8  W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2b  VBP   vbn   src   VSS   sky130_fd_pr__nfet_01v8  W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2c  VBP   vbn   src   VSS   sky130_fd_pr__nfet_01v8  W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2d  VBP   vbn   src   VSS   sky130_fd_pr__nfet_01v8  W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2e  VBP   vbn   src   VSS   sky130_fd_pr__nfet_01v8  W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2f  VBP   vbn   src   VSS   sky130_fd_pr__nfet_01v8  W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2g  VBP   vbn   src   VSS   sky130_fd_pr__nfet_01v8  W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2h  VBP   vbn   src   VSS   sky130_fd_pr__nfet_01v8  W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}

* gm-setting resistor
XR     src   VSS   VSS         sky130_fd_pr__res_high_po_0p69  l={lres}  $ sets about 8 uA a branch at tt

* start-up
* The injector shorts VBP to vbn while kick is high. It must be released
* firmly, because with VBP tied to vbn the pfet and nfet diodes stack across
* the supply and hold a false state of about 1 uA at ss_cold.
XMkp   kick  VSS   VDD   VDD   sky130_fd_pr__pfet_01v8  W={wweak} L={lweak} ad={0.29*wweak} as={0.29*wweak} pd={2*(wweak+0.29)} ps={2*(wweak+0.29)}  $ weak pull-up, about 0.1 uA
XMks   kick  vbn   VSS   VSS   sky130_fd_pr__nfet_01v8  W={wsense} L={lsense} ad={0.29*wsense} as={0.29*wsense} pd={2*(wsense+0.29)} ps={2*(wsense+0.29)}  $ core unit, outweighs the pull-up even at low vbn
XMki   VBP   kick  vbn   VSS   sky130_fd_pr__nfet_01v8  W={winject} L={linject} ad={0.29*winject} as={0.29*winject} pd={2*(winject+0.29)} ps={2*(winject+0.29)}

.ends sv_bias
