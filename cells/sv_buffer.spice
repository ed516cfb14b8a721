* ---------------------------------------------------------------------------
* sv_buffer.spice   PMOS source follower with current source
* ---------------------------------------------------------------------------

.subckt sv_buffer VDD VSS IN VBP OUT

.param wpullup   = 20     lpullup   = 1.5
.param wfollower = 100    lfollower = 1

* current source, eight bias units
XMcs1  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wpullup} L={lpullup} ad={0.29*wpullup} as={0.29*wpullup} pd={2*(wpullup+0.29)} ps={2*(wpullup+0.29)}  $ bias unit, V_SD(sat) under 0.1 V at ss_cold
XMcs2  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wpullup} L={lpullup} ad={0.29*wpullup} as={0.29*wpullup} pd={2*(wpullup+0.29)} ps={2*(wpullup+0.29)}
XMcs3  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wpullup} L={lpullup} ad={0.29*wpullup} as={0.29*wpullup} pd={2*(wpullup+0.29)} ps={2*(wpullup+0.29)}
XMcs4  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wpullup} L={lpullup} ad={0.29*wpullup} as={0.29*wpullup} pd={2*(wpullup+0.29)} ps={2*(wpullup+0.29)}
XMcs5  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wpullup} L={lpullup} ad={0.29*wpullup} as={0.29*wpullup} pd={2*(wpullup+0.29)} ps={2*(wpullup+0.29)}
XMcs6  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wpullup} L={lpullup} ad={0.29*wpullup} as={0.29*wpullup} pd={2*(wpullup+0.29)} ps={2*(wpullup+0.29)}
XMcs7  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wpullup} L={lpullup} ad={0.29*wpullup} as={0.29*wpullup} pd={2*(wpullup+0.29)} ps={2*(wpullup+0.29)}
XMcs8  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8      W={wpullup} L={lpullup} ad={0.29*wpullup} as={0.29*wpullup} pd={2*(wpullup+0.29)} ps={2*(wpullup+0.29)}

* follower
* The follower is long because its drain-induced barrier lowering sets the
* slope error. At L = 0.35 um the slope falls 5 to 7% short of one.
XMsf   VSS  IN   OUT  OUT  sky130_fd_pr__pfet_01v8_lvt  W={wfollower} L={lfollower} ad={0.29*wfollower} as={0.29*wfollower} pd={2*(wfollower+0.29)} ps={2*(wfollower+0.29)}  $ n-well on OUT, |Vgs| under 0.75 V at ss_cold

.ends sv_buffer
