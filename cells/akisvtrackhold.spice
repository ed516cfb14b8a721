* ---------------------------------------------------------------------------
* akisvtrackhold.spice   track-and-hold top level
* ---------------------------------------------------------------------------

.subckt akisvtrackhold VDD VSS CLK VIN VOUT

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
Xclkgen  VDD VSS CLK PH1 PH2                        sv_clkgen
Xcore    VDD VSS VIN PH1 PH2 VCN VCP VBB SO         sv_core
Xbias    VDD VSS VBP VCP VBN VBB                    sv_bias
Xbuffer  VDD VSS SO VBP VBN VOUT VCN                sv_buffer

* ---------------------------------------------------------------------------
* Wire estimates between blocks
* ---------------------------------------------------------------------------
CwPH1    PH1   VSS  10f    $ one net along eight switch gates
CwPH2    PH2   VSS  4f
CwSO     SO    VSS  4f     $ sense node to follower gate
CwVBP    VBP   VSS  4f
CwVBN    VBN   VSS  4f
CwVCN    VCN   VSS  6f     $ follower to sixteen cascode gates
CwVCP    VCP   VSS  6f
CwVBB    VBB   VSS  6f
CwVOUT   VOUT  VSS  8f     $ pin route to the comparator
CwVIN    VIN   VSS  6f

.ends akisvtrackhold
