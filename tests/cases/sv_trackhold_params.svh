// ---------------------------------------------------------------------------
// sv_trackhold_params.svh   made-up model parameters for the self-test
// ---------------------------------------------------------------------------
localparam real OFFSET_V      =  0.650;
localparam real PEDESTAL_V    =  1.0e-3;
localparam real K1            = -0.015;
localparam real K2_PER_V      =  0.020;
localparam real K3_PER_V2     =  0.100;
localparam real TAU_S         =  0.5e-9;
localparam real LEAD_S        =  1.5e-9;
localparam real LEAD_S_PER_V  = -5.0e-9;
localparam real DROOP_V_PER_S = -5.0e4;
