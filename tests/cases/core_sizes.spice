* ---------------------------------------------------------------------------
* core_sizes.spice   sizes for the command-bench tests, each value distinct
* ---------------------------------------------------------------------------
* Test input, written for tests/test_command_benches.py. Every width and
* length differs from every other, so a swapped W and L or a finger of the
* wrong device shows in the deck that a bench writes.

.subckt sv_core VDD VSS VIN PH1 PH2 VCN VCP VBB OUT
.param wf  = 5.5    $ Mn finger
.param lf  = 1.1
.param wcn = 10     $ Mcn finger
.param lcn = 0.3
.param wp  = 20     $ mirror finger
.param lp  = 0.25
.param wcp = 21     $ Mcp finger
.param lcp = 0.5
.param ws  = 1
.param ls  = 0.15
.ends sv_core
