// ---------------------------------------------------------------------------
// sv_trackhold.sv   timed real-number model of the track-and-hold
// ---------------------------------------------------------------------------
// The parameters are localparams of sv_trackhold_params.svh, which
// model/characterise.py writes for one corner; compile with -I to its folder.

`timescale 1ps / 1fs

module sv_trackhold (
  input  logic clk,
  input  real  vin,
  output real  vout
);

  `include "sv_trackhold_params.svh"

  // ---------------------------------------------------------------------------
  // Equations
  // ---------------------------------------------------------------------------
  localparam real VMID   = 0.70;     // centre of the input range, V
  localparam real STEP_S = 10e-12;   // integration step, well under TAU_S

  // static transfer of a sample, without the pedestal
  function automatic real transfer(input real v);
    real u;
    u = v - VMID;
    return v + OFFSET_V + K1 * u + K2_PER_V * u * u + K3_PER_V2 * u * u * u;
  endfunction

  // acquisition lead over the tracked input
  function automatic real lead(input real v);
    return LEAD_S + LEAD_S_PER_V * (v - VMID);
  endfunction

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  real  sample;       // input as the held gates see it
  real  rate;         // its slope, V/s
  real  held;         // held output
  real  last_s;       // time of the last update
  logic tracking;     // phase of the interval since then

  initial begin
    sample   = VMID;
    rate     = 0.0;
    held     = transfer(VMID) + PEDESTAL_V;
    last_s   = 0.0;
    tracking = 1'b0;
  end

  // gates follow the input in track, output droops in hold
  task automatic advance();
    real now_s, dt, last_sample;
    now_s  = $realtime * 1e-12;
    dt     = now_s - last_s;
    last_s = now_s;
    if (dt <= 0.0)
      return;
    if (tracking) begin
      last_sample = sample;
      sample = vin + (sample - vin) * $exp(-dt / TAU_S);
      rate = (sample - last_sample) / dt;
    end else
      held = held + DROOP_V_PER_S * dt;
  endtask

  // an unknown clock gives an unknown output
  task automatic drive();
    if (clk !== 1'b0 && clk !== 1'b1)
      vout = 0.0 / 0.0;
    else if (tracking)
      vout = sample + OFFSET_V;
    else
      vout = held;
  endtask

  // ---------------------------------------------------------------------------
  // Time steps and clock edges
  // ---------------------------------------------------------------------------
  always #(STEP_S * 1e12) begin
    advance();
    drive();
  end

  always @(posedge clk) begin
    advance();
    tracking = 1'b1;
    drive();
  end

  // sampling edge: the held gates take the input an acquisition lead ahead
  always @(negedge clk) begin
    advance();
    tracking = 1'b0;
    held = transfer(sample + lead(sample) * rate) + PEDESTAL_V;
    drive();
  end

endmodule
