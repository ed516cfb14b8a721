* ---------------------------------------------------------------------------
* sv_buffer.spice   bootstrapped PMOS follower and cascode gate shift
* ---------------------------------------------------------------------------

.subckt sv_buffer VDD VSS IN VBP VBN OUT VCN

* ---------------------------------------------------------------------------
* Sizes
* ---------------------------------------------------------------------------
.param wpu = 14     lpu = 1      $ pull-up unit, 1.25 I_ref, half the contract unit's drain and gate charge per ampere
.param wf  = 20     lf  = 0.5    $ follower finger, eight of them: |Vgs| 0.70 V at ss_cold with 0.85 V in; twelve loaded SO, droop -1.86 against -1.32 mV (ss, 125 C, 0.55 V)
.param wc  = 20     lc  = 0.35   $ drain bootstrap finger, eight: its gate is on SO too; buffer_slope -1.77% at ss_cold against -1.49% with twelve
.param wsk = 5      lsk = 1      $ contract unit of the VBN diode
.param wbp = 20     lbp = 1.5    $ contract unit of the VBP diode
.param wn  = 5      ln0 = 0.9    $ native level-shift finger, longest bin for the least drain-induced lowering
.param wst = 10     lst = 1      $ floor reference diode finger, four in parallel at I_ref
.param wdc = 10     ldc = 10     $ decoupling capacitor finger, about 0.85 pF
.param wcc = 10     lcc = 0.5    $ replica sink cascode finger, four of them, and its gate's diode
.param lcb = 54                 $ cascode gate resistor, about 26 kOhm, 0.2 to 0.3 V at 1.25 I_ref
.param lsh = 9.2                $ about 4.5 kOhm, 5 I_ref across it sets VCN - IN (0.22 to 0.19 V at ss_cold, where McnA's headroom binds)

* ---------------------------------------------------------------------------
* Pull-up on its own gate node
* ---------------------------------------------------------------------------
XMpua   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}  $ 15 I_ref in all, rising slew 0.31 V/ns at ss_cold
XMpub   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuc   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpud   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpue   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuf   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpug   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuh   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpui   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuj   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuk   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpul   OUT     pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}

* pull-up gate diode and its feed
* Every output step kicks the pull-up gates through their gate-drain
* capacitance, most of it near the triode edge at the top of the range when
* cold. On the beta multiplier's decoupled VBP the kick took about a
* microsecond to recover and shifted the follower's level shift at the held
* read. A diode of the pull-up's own unit drains it in about 2 ns.
XMpda   pullgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}  $ eight units, tau about 2.3 ns at ss_cold with the 21 other gates on the node
XMpdb   pullgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpdc   pullgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpdd   pullgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpde   pullgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpdf   pullgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpdg   pullgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpdh   pullgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMkpa   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}  $ ten units, 1.25 I_ref for each diode unit; their drains hold still, so VBN takes no kick
XMkpb   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkpc   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkpd   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkpe   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkpf   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkpg   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkph   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkpi   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkpj   pullgate VBN      VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}

* sink gate diode and its feed
* The replica and VCN sinks' drains swing with the signal, and on VBN their
* kick reached the pull-up feed. They sit on a diode of their own unit.
XMpna   sinkgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}  $ four pull-up units, 5 I_ref
XMpnb   sinkgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpnc   sinkgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpnd   sinkgate pullgate VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMsda   sinkgate sinkgate VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}  $ five units at I_ref each, tau about 1 ns with the fourteen sinks
XMsdb   sinkgate sinkgate VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMsdc   sinkgate sinkgate VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMsdd   sinkgate sinkgate VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMsde   sinkgate sinkgate VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}

* VBP decoupling
* The bias nodes gate only devices whose drains hold still. The capacitors
* filter the beta multiplier's noise before the feeds: without them the track
* noise estimate at VOUT rises from 238 to 284 uV at tt (noise bench, extracted
* core).
XMdpa   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}  $ 12 pF in all, inverted at every corner
XMdpb   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpc   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpd   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpe   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpf   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpg   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdph   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpi   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpj   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpk   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpl   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpm   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdpn   VDD     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}

* VBN decoupling
XMdna   VSS     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}  $ 6.8 pF in all
XMdnb   VSS     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdnc   VSS     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdnd   VSS     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdne   VSS     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdnf   VSS     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdng   VSS     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
XMdnh   VSS     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}

* ---------------------------------------------------------------------------
* Follower and drain bootstrap
* ---------------------------------------------------------------------------
XMfa    drain   IN      OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}  $ n-well on OUT, no body effect
XMfb    drain   IN      OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMfc    drain   IN      OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMfd    drain   IN      OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMfe    drain   IN      OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMff    drain   IN      OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMfg    drain   IN      OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMfh    drain   IN      OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}

* The bootstrap device is a second follower from IN. It holds the follower's
* drain about 0.2 V under OUT over the whole range, so the follower's
* drain-induced barrier lowering no longer tilts the slope.
XMb1    VSS     IN      drain   drain   sky130_fd_pr__pfet_01v8_lvt  W={wc} L={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}  $ n-well on its source
XMb2    VSS     IN      drain   drain   sky130_fd_pr__pfet_01v8_lvt  W={wc} L={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMb3    VSS     IN      drain   drain   sky130_fd_pr__pfet_01v8_lvt  W={wc} L={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMb4    VSS     IN      drain   drain   sky130_fd_pr__pfet_01v8_lvt  W={wc} L={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMb5    VSS     IN      drain   drain   sky130_fd_pr__pfet_01v8_lvt  W={wc} L={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMb6    VSS     IN      drain   drain   sky130_fd_pr__pfet_01v8_lvt  W={wc} L={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMb7    VSS     IN      drain   drain   sky130_fd_pr__pfet_01v8_lvt  W={wc} L={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMb8    VSS     IN      drain   drain   sky130_fd_pr__pfet_01v8_lvt  W={wc} L={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}

* ---------------------------------------------------------------------------
* Replica of the input IN (SO: VIN in track, node B in hold)
* ---------------------------------------------------------------------------
XMra    replica replica OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}  $ two fingers for eight followers, as three were for twelve, so replica sits at IN; three left VCN 20 mV high and McnA 33 mV of headroom at ss_cold
XMrb    replica replica OUT     OUT     sky130_fd_pr__pfet_01v8_lvt  W={wf} L={lf} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XMkra   replicasink sinkgate VSS VSS sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}  $ 8 I_ref, 3 through the replica diode and 5 from the shift chain
XMkrb   replicasink sinkgate VSS VSS sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkrc   replicasink sinkgate VSS VSS sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkrd   replicasink sinkgate VSS VSS sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkre   replicasink sinkgate VSS VSS sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkrf   replicasink sinkgate VSS VSS sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkrg   replicasink sinkgate VSS VSS sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkrh   replicasink sinkgate VSS VSS sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMrca   replica cascode replicasink VSS sky130_fd_pr__nfet_01v8_lvt  W={wcc} L={lcc} ad={0.29*wcc} as={0.29*wcc} pd={2*(wcc+0.29)} ps={2*(wcc+0.29)}  $ holds the sinks' drains still; their channel-length modulation moved the replica current with IN and took buffer_slope at tt to -1.70%
XMrcb   replica cascode replicasink VSS sky130_fd_pr__nfet_01v8_lvt  W={wcc} L={lcc} ad={0.29*wcc} as={0.29*wcc} pd={2*(wcc+0.29)} ps={2*(wcc+0.29)}
XMrcc   replica cascode replicasink VSS sky130_fd_pr__nfet_01v8_lvt  W={wcc} L={lcc} ad={0.29*wcc} as={0.29*wcc} pd={2*(wcc+0.29)} ps={2*(wcc+0.29)}
XMrcd   replica cascode replicasink VSS sky130_fd_pr__nfet_01v8_lvt  W={wcc} L={lcc} ad={0.29*wcc} as={0.29*wcc} pd={2*(wcc+0.29)} ps={2*(wcc+0.29)}

* cascode gate
* The gate sits one cascode Vgs above a resistor drop of 1.25 I_ref, which
* rises when hot as the sinks' V_DS(sat) does. It leaves each sink 98 to 149 mV
* and each cascode at least 148 mV above saturation at the three corners.
XMpcb   cascode pullgate VDD    VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}  $ one pull-up unit, 1.25 I_ref
XMdcb   cascode cascode cascrail VSS    sky130_fd_pr__nfet_01v8_lvt  W={wcc} L={lcc} ad={0.29*wcc} as={0.29*wcc} pd={2*(wcc+0.29)} ps={2*(wcc+0.29)}  $ a cascode finger
XRcb    cascrail VSS    VSS     sky130_fd_pr__res_high_po_0p69 l={lcb}

* ---------------------------------------------------------------------------
* Cascode gate shift, VCN = replica + 5 I_ref x Rshift
* ---------------------------------------------------------------------------
XMpla   lift    pullgate VDD    VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}  $ 5 I_ref into the chain; at 2 I_ref the lift node lagged a rising step by 16 mV at the sampling edge at ss, 1.9 V, -40 C
XMplb   lift    pullgate VDD    VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMplc   lift    pullgate VDD    VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpld   lift    pullgate VDD    VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMnda   lift    lift    shift   VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ diode at the density of the VCN follower, cancels its Vgs
XMndb   lift    lift    shift   VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMndc   lift    lift    shift   VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMndd   lift    lift    shift   VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnde   lift    lift    shift   VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XRsh    shift   replica VSS     sky130_fd_pr__res_high_po_0p69 l={lsh}

* The natives sit in the substrate. Diode and follower carry the same density
* and their sources sit within about 35 mV of each other, so their body effects cancel.
XMnva   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ VCN follower, six fingers at the diode's density, 6 I_ref
XMnvb   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnvc   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnvd   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnve   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnvf   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMkva   VCN     sinkgate VSS    VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}  $ six units: at three VCN still fell 40 mV/ns at the ss_cold sampling edge after a falling step
XMkvb   VCN     sinkgate VSS    VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkvc   VCN     sinkgate VSS    VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkvd   VCN     sinkgate VSS    VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkve   VCN     sinkgate VSS    VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkvf   VCN     sinkgate VSS    VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}

* ---------------------------------------------------------------------------
* VCN floor
* ---------------------------------------------------------------------------
* With IN at 0 V the replica falls to ground and VCN would cut the core's
* cascodes off. The clamp holds the lift node so that VCN stays near the
* reference diode's Vgs (0.62 to 0.64 V), and it is off by 0.15 V or more
* once IN is at 0.55 V.
XMpf    floor   VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wbp} L={lbp} ad={0.29*wbp} as={0.29*wbp} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)}  $ I_ref into the reference stack
XMla    floor   floor   stack2  VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ matches the clamp
XMlb    stack2  stack2  stack1  VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ matches a VCN follower finger
XMlra   stack1  stack1  VSS     VSS     sky130_fd_pr__nfet_01v8      W={wst} L={lst} ad={0.29*wst} as={0.29*wst} pd={2*(wst+0.29)} ps={2*(wst+0.29)}  $ reference, 70 mV under VBN
XMlrb   stack1  stack1  VSS     VSS     sky130_fd_pr__nfet_01v8      W={wst} L={lst} ad={0.29*wst} as={0.29*wst} pd={2*(wst+0.29)} ps={2*(wst+0.29)}
XMlrc   stack1  stack1  VSS     VSS     sky130_fd_pr__nfet_01v8      W={wst} L={lst} ad={0.29*wst} as={0.29*wst} pd={2*(wst+0.29)} ps={2*(wst+0.29)}
XMlrd   stack1  stack1  VSS     VSS     sky130_fd_pr__nfet_01v8      W={wst} L={lst} ad={0.29*wst} as={0.29*wst} pd={2*(wst+0.29)} ps={2*(wst+0.29)}
XMlc    VDD     floor   lift    VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ clamp

* ---------------------------------------------------------------------------
* VCN pull-down on a falling input
* ---------------------------------------------------------------------------
* The shift chain lets VCN fall slowly after a falling step of IN, and
* the core's cascodes then leave saturation until the track phase ends. The
* device conducts only while VCN sits more than its threshold above IN,
* so it is off at the shift's steady values.
XMclamp VSS     IN      VCN     VDD     sky130_fd_pr__pfet_01v8_lvt  W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ ff_hot falling-step error 26 mV without it, 3.2 mV with it

.ends sv_buffer
