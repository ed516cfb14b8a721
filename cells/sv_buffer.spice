* ---------------------------------------------------------------------------
* sv_buffer.spice   bootstrapped PMOS follower and cascode gate shift
* ---------------------------------------------------------------------------

.subckt sv_buffer VDD VSS IN VBP VBN OUT VCN

* ---------------------------------------------------------------------------
* Sizes
* ---------------------------------------------------------------------------
.param wpu = 14     lpu = 1      $ pull-up, 1.24 I_ref each, half the contract unit's drain and gate charge per ampere
.param wf  = 20     lf  = 0.5    $ follower finger, eight of them: |Vgs| 0.70 V at ss_cold with 0.85 V in; twelve loaded SO, droop -1.86 against -1.32 mV (ss, 125 C, 0.55 V)
.param wc  = 20     lc  = 0.35   $ drain bootstrap finger, eight: its gate is on SO too; buffer_slope -1.77% at ss_cold against -1.49% with twelve
.param wsk = 5      lsk = 1      $ contract unit of the VBN diode
.param wbp = 20     lbp = 1.5    $ contract unit of the VBP diode
.param wn  = 5      ln0 = 0.9    $ native level-shift finger, longest bin for the least drain-induced lowering
.param wst = 10     lst = 1      $ floor reference diode finger, four in parallel at I_ref
.param wdc = 10     ldc = 10     $ decoupling capacitor finger, about 0.85 pF
.param lsh = 26.6                $ about 13 kOhm, 2 I_ref across it sets VCN - IN; 15.3 kOhm left McnA 38 mV of headroom at ss_cold, 0.85 V

* ---------------------------------------------------------------------------
* Pull-up on VBP
* ---------------------------------------------------------------------------
XMpua   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}  $ about 14 I_ref in all, rising slew 0.31 V/ns at ss_cold
XMpub   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuc   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpud   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpue   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuf   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpug   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuh   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpui   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuj   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpuk   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XMpul   OUT     VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wpu} L={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}

* VBP decoupling
* The pull-up drains kick VBP on every output step, and the bias diode takes
* tens of nanoseconds to pull it back, which shows as drift between held
* reads. The capacitor holds the kick to about 1 mV and slows its recovery past
* the read interval.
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
XMdna   VSS     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8_lvt  W={wdc} L={ldc} ad={0.29*wdc} as={0.29*wdc} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}  $ 6.8 pF in all, against the kick of the sinks on VCN and the replica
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
XMkra   replica VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}  $ 5 I_ref, 3 through the replica diode and 2 from the shift chain
XMkrb   replica VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkrc   replica VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkrd   replica VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkre   replica VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}

* ---------------------------------------------------------------------------
* Cascode gate shift, VCN = replica + 2 I_ref x Rshift
* ---------------------------------------------------------------------------
XMpla   lift    VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wbp} L={lbp} ad={0.29*wbp} as={0.29*wbp} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)}  $ 2 I_ref into the chain
XMplb   lift    VBP     VDD     VDD     sky130_fd_pr__pfet_01v8      W={wbp} L={lbp} ad={0.29*wbp} as={0.29*wbp} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)}
XMnda   lift    lift    shift   VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ diode at the density of the VCN follower, cancels its Vgs
XMndb   lift    lift    shift   VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XRsh    shift   replica VSS     sky130_fd_pr__res_high_po_0p69 l={lsh}

* The natives sit in the substrate. Diode and follower carry the same density
* and their sources sit within about 35 mV of each other, so their body effects cancel.
XMnva   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ VCN follower, six fingers at the diode's density, 6 I_ref
XMnvb   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnvc   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnvd   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnve   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnvf   VDD     lift    VCN     VSS     sky130_fd_pr__nfet_03v3_nvt  W={wn} L={ln0} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMkva   VCN     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}  $ six units: at three VCN still fell 40 mV/ns at the ss_cold sampling edge after a falling step
XMkvb   VCN     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkvc   VCN     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkvd   VCN     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkve   VCN     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}
XMkvf   VCN     VBN     VSS     VSS     sky130_fd_pr__nfet_01v8      W={wsk} L={lsk} ad={0.29*wsk} as={0.29*wsk} pd={2*(wsk+0.29)} ps={2*(wsk+0.29)}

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
