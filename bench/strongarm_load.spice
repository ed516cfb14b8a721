* ---------------------------------------------------------------------------
* strongarm_load.spice   StrongARM comparator and 100 fF bench load
* ---------------------------------------------------------------------------

.subckt strongarm_load VDD VSS IN REF CLK

.param win   = 4      $ ordinary ADC comparator input size
.param lin   = 0.15
.param wtail = 4      $ tail as wide as one input device
.param wln   = 2      $ latch nfet, half the input width
.param wlp   = 2      $ latch pfet, as wide as the latch nfet
.param wrst  = 1      $ reset settles well inside the 7 ns low phase
.param wbn   = 1      $ output inverter nfet
.param wbp   = 2      $ output inverter pfet
.param l     = 0.15

* input capacitance
XCin  IN VSS  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92  $ 100 fF nominal, the kit adds 0.15 um to w and l

* clocked tail
XMtail  TAIL CLK VSS VSS  sky130_fd_pr__nfet_01v8  W={wtail} L={l}
+ ad={0.29*wtail} as={0.29*wtail} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}

* input pair
XMinp  DIP IN  TAIL VSS  sky130_fd_pr__nfet_01v8  W={win} L={lin}
+ ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}
XMinn  DIN REF TAIL VSS  sky130_fd_pr__nfet_01v8  W={win} L={lin}
+ ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}

* cross-coupled latch
XMlnp  LATP LATN DIP VSS  sky130_fd_pr__nfet_01v8  W={wln} L={l}
+ ad={0.29*wln} as={0.29*wln} pd={2*(wln+0.29)} ps={2*(wln+0.29)}
XMlnn  LATN LATP DIN VSS  sky130_fd_pr__nfet_01v8  W={wln} L={l}
+ ad={0.29*wln} as={0.29*wln} pd={2*(wln+0.29)} ps={2*(wln+0.29)}
XMlpp  LATP LATN VDD VDD  sky130_fd_pr__pfet_01v8  W={wlp} L={l}
+ ad={0.29*wlp} as={0.29*wlp} pd={2*(wlp+0.29)} ps={2*(wlp+0.29)}
XMlpn  LATN LATP VDD VDD  sky130_fd_pr__pfet_01v8  W={wlp} L={l}
+ ad={0.29*wlp} as={0.29*wlp} pd={2*(wlp+0.29)} ps={2*(wlp+0.29)}

* reset while CLK is low
XMrlp  LATP CLK VDD VDD  sky130_fd_pr__pfet_01v8  W={wrst} L={l}
+ ad={0.29*wrst} as={0.29*wrst} pd={2*(wrst+0.29)} ps={2*(wrst+0.29)}
XMrln  LATN CLK VDD VDD  sky130_fd_pr__pfet_01v8  W={wrst} L={l}
+ ad={0.29*wrst} as={0.29*wrst} pd={2*(wrst+0.29)} ps={2*(wrst+0.29)}
XMrdp  DIP  CLK VDD VDD  sky130_fd_pr__pfet_01v8  W={wrst} L={l}
+ ad={0.29*wrst} as={0.29*wrst} pd={2*(wrst+0.29)} ps={2*(wrst+0.29)}
XMrdn  DIN  CLK VDD VDD  sky130_fd_pr__pfet_01v8  W={wrst} L={l}
+ ad={0.29*wrst} as={0.29*wrst} pd={2*(wrst+0.29)} ps={2*(wrst+0.29)}

* output inverters
* OUTP goes high when IN is above REF.
XMbnp  OUTP LATP VSS VSS  sky130_fd_pr__nfet_01v8  W={wbn} L={l}
+ ad={0.29*wbn} as={0.29*wbn} pd={2*(wbn+0.29)} ps={2*(wbn+0.29)}
XMbpp  OUTP LATP VDD VDD  sky130_fd_pr__pfet_01v8  W={wbp} L={l}
+ ad={0.29*wbp} as={0.29*wbp} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)}
XMbnn  OUTN LATN VSS VSS  sky130_fd_pr__nfet_01v8  W={wbn} L={l}
+ ad={0.29*wbn} as={0.29*wbn} pd={2*(wbn+0.29)} ps={2*(wbn+0.29)}
XMbpn  OUTN LATN VDD VDD  sky130_fd_pr__pfet_01v8  W={wbp} L={l}
+ ad={0.29*wbp} as={0.29*wbp} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)}

.ends strongarm_load
