* ---------------------------------------------------------------------------
* sv_bias.spice   beta multiplier with cascode and body bias outputs
* ---------------------------------------------------------------------------

.subckt sv_bias VDD VSS VBP VCP VBN VBB

* ---------------------------------------------------------------------------
* Sizes
* ---------------------------------------------------------------------------
.param wmirror = 20     lmirror = 1.5
.param wcore   = 5      lcore   = 1
.param lres    = 24
.param wweak   = 0.42   lweak   = 20
.param wsense  = 5      lsense  = 1
.param winject = 1      linject = 1
.param wrubber = 25     $ six fingers at 3.4 uA each at tt; VCP splits the ff_hot window of the 0.2 um mirror, 28 um left Mp2 48 mV
.param lrubber = 0.2    $ V_SG falls faster when hot than at the mirror's 0.3 um, as the ff_hot window needs
.param lchain  = 20     $ 19 kOhm segments of 0.35 um poly, 2.7 uA across the divider at tt
.param wcpcap  = 10     lcpcap  = 5    $ ten fingers, 3.6 to 3.8 pF inverted at every corner
.param wbbcap  = 10     lbbcap  = 4    $ eight fingers, 1.3 to 1.6 pF at 0.15 to 0.40 V

* ---------------------------------------------------------------------------
* Beta multiplier
* ---------------------------------------------------------------------------

* pmos mirror
XMpa    vbn      VBP      VDD  VDD  sky130_fd_pr__pfet_01v8      W={wmirror} L={lmirror} ad={0.29*wmirror} as={0.29*wmirror} pd={2*(wmirror+0.29)} ps={2*(wmirror+0.29)}  $ unit of the buffer pull-up
XMpb    VBP      VBP      VDD  VDD  sky130_fd_pr__pfet_01v8      W={wmirror} L={lmirror} ad={0.29*wmirror} as={0.29*wmirror} pd={2*(wmirror+0.29)} ps={2*(wmirror+0.29)}  $ VBP diode, same unit

* nmos core, ratio 1 to 8
XMn1    vbn      vbn      VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}  $ near weak inversion at 8 uA
XMn2a   VBP      vbn      src  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2b   VBP      vbn      src  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2c   VBP      vbn      src  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2d   VBP      vbn      src  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2e   VBP      vbn      src  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2f   VBP      vbn      src  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2g   VBP      vbn      src  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMn2h   VBP      vbn      src  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}

* gm-setting resistor
XR      src      VSS      VSS  sky130_fd_pr__res_high_po_0p69  l={lres}  $ sets about 8 uA a branch at tt

* start-up
* The injector shorts VBP to vbn while kick is high. It must be released
* firmly, because with VBP tied to vbn the pfet and nfet diodes stack across
* the supply and hold a false state of about 1 uA at ss_cold.
XMkp    kick     VSS      VDD  VDD  sky130_fd_pr__pfet_01v8      W={wweak} L={lweak} ad={0.29*wweak} as={0.29*wweak} pd={2*(wweak+0.29)} ps={2*(wweak+0.29)}  $ weak pull-up, about 0.1 uA
XMks    kick     vbn      VSS  VSS  sky130_fd_pr__nfet_01v8      W={wsense} L={lsense} ad={0.29*wsense} as={0.29*wsense} pd={2*(wsense+0.29)} ps={2*(wsense+0.29)}  $ core unit, outweighs the pull-up even at low vbn
XMki    VBP      kick     vbn  VSS  sky130_fd_pr__nfet_01v8      W={winject} L={linject} ad={0.29*winject} as={0.29*winject} pd={2*(winject+0.29)} ps={2*(winject+0.29)}

* ---------------------------------------------------------------------------
* VBN, nmos unit for the buffer
* ---------------------------------------------------------------------------
XMpn    VBN      VBP      VDD  VDD  sky130_fd_pr__pfet_01v8      W={wmirror} L={lmirror} ad={0.29*wmirror} as={0.29*wmirror} pd={2*(wmirror+0.29)} ps={2*(wmirror+0.29)}  $ one mirror unit, I_ref
XMnn    VBN      VBN      VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}  $ the unit that the VCN sink mirrors

* ---------------------------------------------------------------------------
* VCP, rubber diode of the mirror's device type
* ---------------------------------------------------------------------------

* VDD - VCP is 1.47 times the V_SG of the six replica fingers. It follows
* the pfet threshold over process and temperature, where a fixed divider
* would not, and keeps the sink's drain above 0.3 V at ss_cold, which a
* stack of two diodes cannot.
* replica fingers
XMra    VCP      vcpgate  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wrubber} L={lrubber} ad={0.29*wrubber} as={0.29*wrubber} pd={2*(wrubber+0.29)} ps={2*(wrubber+0.29)}
XMrb    VCP      vcpgate  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wrubber} L={lrubber} ad={0.29*wrubber} as={0.29*wrubber} pd={2*(wrubber+0.29)} ps={2*(wrubber+0.29)}
XMrc    VCP      vcpgate  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wrubber} L={lrubber} ad={0.29*wrubber} as={0.29*wrubber} pd={2*(wrubber+0.29)} ps={2*(wrubber+0.29)}
XMrd    VCP      vcpgate  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wrubber} L={lrubber} ad={0.29*wrubber} as={0.29*wrubber} pd={2*(wrubber+0.29)} ps={2*(wrubber+0.29)}
XMre    VCP      vcpgate  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wrubber} L={lrubber} ad={0.29*wrubber} as={0.29*wrubber} pd={2*(wrubber+0.29)} ps={2*(wrubber+0.29)}
XMrf    VCP      vcpgate  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wrubber} L={lrubber} ad={0.29*wrubber} as={0.29*wrubber} pd={2*(wrubber+0.29)} ps={2*(wrubber+0.29)}

* divider, 15 over 7 segments
XRta    VDD      top1     VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtb    top1     top2     VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtc    top2     top3     VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtd    top3     top4     VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRte    top4     top5     VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtf    top5     top6     VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtg    top6     top7     VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRth    top7     top8     VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRti    top8     top9     VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtj    top9     top10    VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtk    top10    top11    VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtl    top11    top12    VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtm    top12    top13    VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRtn    top13    top14    VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRto    top14    vcpgate  VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRba    vcpgate  bottom1  VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRbb    bottom1  bottom2  VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRbc    bottom2  bottom3  VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRbd    bottom3  bottom4  VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRbe    bottom4  bottom5  VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRbf    bottom5  bottom6  VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}
XRbg    bottom6  VCP      VSS  sky130_fd_pr__res_high_po_0p35  l={lchain}

* sink, 3 I_ref
XMsca   VCP      vbn      VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}  $ core units, the divider takes an eighth of their current
XMscb   VCP      vbn      VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMscc   VCP      vbn      VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}

* decoupling to VDD
XMcpa   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}
XMcpb   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}
XMcpc   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}
XMcpd   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}
XMcpe   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}
XMcpf   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}
XMcpg   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}
XMcph   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}
XMcpi   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}
XMcpj   VDD      VCP      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W={wcpcap} L={lcpcap} ad={0.29*wcpcap} as={0.29*wcpcap} pd={2*(wcpcap+0.29)} ps={2*(wcpcap+0.29)}

* ---------------------------------------------------------------------------
* VBB, scaled V_BE less a PTAT share
* ---------------------------------------------------------------------------

* VBB = 0.844 V_BE - 2.96 I_ref R, where R is one multiplier resistor unit.
* Scaled V_BE alone falls by 0.24% of its value a kelvin, and VBB must fall
* by 0.7%. Subtracting the nearly PTAT I_ref R makes up the difference and
* places VBB near 0.49, 0.35 and 0.14 V at -40, 27 and 125 C. The chain and
* the multiplier share one resistor unit, and VBB depends only on their ratio.
* pnp and its feed
XMfa    emitter  VBP      VDD  VDD  sky130_fd_pr__pfet_01v8      W={wmirror} L={lmirror} ad={0.29*wmirror} as={0.29*wmirror} pd={2*(wmirror+0.29)} ps={2*(wmirror+0.29)}  $ two units, 5 uA left in the pnp at ss_cold
XMfb    emitter  VBP      VDD  VDD  sky130_fd_pr__pfet_01v8      W={wmirror} L={lmirror} ad={0.29*wmirror} as={0.29*wmirror} pd={2*(wmirror+0.29)} ps={2*(wmirror+0.29)}
XQ      VSS      VSS      emitter  sky130_fd_pr__pnp_05v5_W3p40L3p40  $ vertical pnp, collector and base at VSS

* chain, 7 over 38 multiplier units
XR1a    emitter  upper1   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR1b    upper1   upper2   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR1c    upper2   upper3   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR1d    upper3   upper4   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR1e    upper4   upper5   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR1f    upper5   upper6   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR1g    upper6   VBB      VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3aa   VBB      lower1   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ab   lower1   lower2   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ac   lower2   lower3   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ad   lower3   lower4   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ae   lower4   lower5   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3af   lower5   lower6   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ag   lower6   lower7   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ah   lower7   lower8   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ai   lower8   lower9   VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3aj   lower9   lower10  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ak   lower10  lower11  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3al   lower11  lower12  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3am   lower12  lower13  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3an   lower13  lower14  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ao   lower14  lower15  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ap   lower15  lower16  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3aq   lower16  lower17  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ar   lower17  lower18  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3as   lower18  lower19  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3at   lower19  lower20  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3au   lower20  lower21  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3av   lower21  lower22  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3aw   lower22  lower23  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ax   lower23  lower24  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ay   lower24  lower25  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3az   lower25  lower26  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3ba   lower26  lower27  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bb   lower27  lower28  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bc   lower28  lower29  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bd   lower29  lower30  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3be   lower30  lower31  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bf   lower31  lower32  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bg   lower32  lower33  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bh   lower33  lower34  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bi   lower34  lower35  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bj   lower35  lower36  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bk   lower36  lower37  VSS  sky130_fd_pr__res_high_po_0p69  l={lres}
XR3bl   lower37  VSS      VSS  sky130_fd_pr__res_high_po_0p69  l={lres}

* PTAT sink, I_ref / 2
* The sink mirrors a diode of four units, so that at a quarter of the unit
* density it stays saturated at 0.15 V on VBB when hot.
XMpl    sinkref  VBP      VDD  VDD  sky130_fd_pr__pfet_01v8      W={wmirror} L={lmirror} ad={0.29*wmirror} as={0.29*wmirror} pd={2*(wmirror+0.29)} ps={2*(wmirror+0.29)}  $ one mirror unit
XMnla   sinkref  sinkref  VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMnlb   sinkref  sinkref  VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMnlc   sinkref  sinkref  VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMnld   sinkref  sinkref  VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMsba   VBB      sinkref  VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}  $ two units, 60 mV above V_DS(sat) at ff_hot
XMsbb   VBB      sinkref  VSS  VSS  sky130_fd_pr__nfet_01v8      W={wcore} L={lcore} ad={0.29*wcore} as={0.29*wcore} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}

* decoupling to VSS
XMcba   VSS      VBB      VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W={wbbcap} L={lbbcap} ad={0.29*wbbcap} as={0.29*wbbcap} pd={2*(wbbcap+0.29)} ps={2*(wbbcap+0.29)}
XMcbb   VSS      VBB      VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W={wbbcap} L={lbbcap} ad={0.29*wbbcap} as={0.29*wbbcap} pd={2*(wbbcap+0.29)} ps={2*(wbbcap+0.29)}
XMcbc   VSS      VBB      VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W={wbbcap} L={lbbcap} ad={0.29*wbbcap} as={0.29*wbbcap} pd={2*(wbbcap+0.29)} ps={2*(wbbcap+0.29)}
XMcbd   VSS      VBB      VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W={wbbcap} L={lbbcap} ad={0.29*wbbcap} as={0.29*wbbcap} pd={2*(wbbcap+0.29)} ps={2*(wbbcap+0.29)}
XMcbe   VSS      VBB      VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W={wbbcap} L={lbbcap} ad={0.29*wbbcap} as={0.29*wbbcap} pd={2*(wbbcap+0.29)} ps={2*(wbbcap+0.29)}
XMcbf   VSS      VBB      VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W={wbbcap} L={lbbcap} ad={0.29*wbbcap} as={0.29*wbbcap} pd={2*(wbbcap+0.29)} ps={2*(wbbcap+0.29)}
XMcbg   VSS      VBB      VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W={wbbcap} L={lbbcap} ad={0.29*wbbcap} as={0.29*wbbcap} pd={2*(wbbcap+0.29)} ps={2*(wbbcap+0.29)}
XMcbh   VSS      VBB      VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W={wbbcap} L={lbbcap} ad={0.29*wbbcap} as={0.29*wbbcap} pd={2*(wbbcap+0.29)} ps={2*(wbbcap+0.29)}

.ends sv_bias
