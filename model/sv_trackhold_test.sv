// ---------------------------------------------------------------------------
// sv_trackhold_test.sv   self-checking test of the track-and-hold model
// ---------------------------------------------------------------------------
// Compile with -I to a folder holding sv_trackhold_params.svh; the expected
// values are worked out here from the same parameters.

`timescale 1ps / 1fs

module sv_trackhold_test;

  `include "sv_trackhold_params.svh"

  localparam real VMID      = 0.70;
  localparam real PERIOD_PS = 10000.0;
  localparam real EDGE_S    = 5.05e-9;   // clock mid-fall in the period

  logic clk;
  real  vin;
  real  vout;
  real  slope;        // input ramp, V/s
  real  edge_vin;
  int   failures;

  sv_trackhold dut (.clk(clk), .vin(vin), .vout(vout));

  sv_trackhold_clock clock (.clk(clk));

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  function automatic real held_at(input real v, input real after_edge_s);
    real u;
    u = v - VMID;
    return v + OFFSET_V + K1 * u + K2_PER_V * u * u + K3_PER_V2 * u * u * u
           + PEDESTAL_V + DROOP_V_PER_S * after_edge_s;
  endfunction

  task automatic check(input string what, input real want, input real tolerance);
    if (!(vout == vout) || vout > 1.0e3 || vout < -1.0e3) begin
      $display("FAIL %s: output unknown at %.3f ns", what, $realtime / 1000.0);
      failures++;
    end else if (vout - want > tolerance || want - vout > tolerance) begin
      $display("FAIL %s: %.6f V, expected %.6f V", what, vout, want);
      failures++;
    end else
      $display("ok   %s: %.6f V", what, vout);
  endtask

  // the sample taken at the edge from the tracked input, which lags a ramp
  function automatic real sampled(input real v_edge);
    real tracked;
    tracked = v_edge - TAU_S * slope;
    return tracked + (LEAD_S + LEAD_S_PER_V * (tracked - VMID)) * slope;
  endfunction

  // input ramp
  always #10 vin = vin + slope * 10e-12;

  // no unknown output at any time
  always #100 begin
    if ($time > 0 && !(vout == vout)) begin
      $display("FAIL output unknown at %.3f ns", $realtime / 1000.0);
      failures++;
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  initial begin
    failures = 0;
    slope = 0.0;

    // DC level, read in the hold of the fourth period
    vin = 0.80;
    #(3 * PERIOD_PS + 9000);
    check("dc held at 9 ns", held_at(0.80, 9e-9 - EDGE_S), 2e-6);

    // the input moves in hold, the output does not
    vin = 0.60;
    #500;
    check("hold, input moved", held_at(0.80, 9.5e-9 - EDGE_S), 2e-6);

    // step to 0.55 V at the start of track, read 1 ns later
    vin = 0.55;
    #550;
    #1000;
    check("step, 1 ns into track", 0.55 + OFFSET_V + 0.25 * $exp(-1.0e-9 / TAU_S), 1e-3);
    #3900;
    check("step, track end", 0.55 + OFFSET_V + 0.25 * $exp(-4.9e-9 / TAU_S), 1e-3);

    // held sample of the step, then the droop over 3 ns
    #4000;
    check("step held at 9 ns", held_at(0.55, 9e-9 - EDGE_S), 0.3e-3);
    #900;
    check("droop at 9.9 ns", held_at(0.55, 9.9e-9 - EDGE_S), 0.3e-3);

    // a 1 mV/ns ramp through 0.70 V at the next edge, held with its lead
    #50;
    vin = 0.70 - 1e6 * 5.15e-9;
    slope = 1e6;
    #5150;
    edge_vin = vin;
    #3950;
    check("ramp held at 9 ns", held_at(sampled(edge_vin), 9e-9 - EDGE_S), 50e-6);

    if (failures == 0)
      $display("PASS sv_trackhold self-test");
    else
      $fatal(1, "sv_trackhold self-test: %0d failures", failures);
    $finish;
  end

endmodule
