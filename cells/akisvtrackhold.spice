* ---------------------------------------------------------------------------
* akisvtrackhold.spice   track-and-hold top level
* ---------------------------------------------------------------------------

.subckt akisvtrackhold VDD VSS CLK VIN VOUT

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
Xclkgen  VDD VSS CLK PH1 PH2              sv_clkgen
Xcore    VDD VSS VIN PH1 PH2 OUT          sv_core
Xbias    VDD VSS VBP                      sv_bias
Xbuffer  VDD VSS OUT VBP VOUT             sv_buffer

* ---------------------------------------------------------------------------
* Wire estimates between blocks
* ---------------------------------------------------------------------------
CwPH1    PH1   VSS  10f    $ one net along seven switch gates
CwPH2    PH2   VSS  4f
CwOUT    OUT   VSS  4f     $ node B to follower gate
CwVBP    VBP   VSS  4f
CwVOUT   VOUT  VSS  8f     $ pin route to the comparator
CwVIN    VIN   VSS  6f

.ends akisvtrackhold
