// ---------------------------------------------------------------------------
// sv_trackhold_bench.sv   ramp and sine records of the model
// ---------------------------------------------------------------------------
// model/characterise.py passes the stimulus as plusargs, with the same
// numbers that it writes into the transistor deck.

`timescale 1ps / 1fs

module sv_trackhold_bench;

  localparam real PERIOD_PS = 10000.0;
  localparam real READ_PS   = 9000.0;   // held read in each period

  logic   clk;
  real    vin;
  real    vout;
  string  stimulus, path;
  real    low_v, high_v, start_s, stop_s, mid_v, amplitude_v, frequency_hz;
  integer first, count, handle;

  sv_trackhold dut (.clk(clk), .vin(vin), .vout(vout));

  // ---------------------------------------------------------------------------
  // Input, as the transistor deck's source gives it
  // ---------------------------------------------------------------------------
  function automatic real source(input real t);
    if (stimulus == "ramp") begin
      if (t <= start_s) return low_v;
      if (t >= stop_s)  return high_v;
      return low_v + (high_v - low_v) * (t - start_s) / (stop_s - start_s);
    end
    return mid_v + amplitude_v * $sin(2.0 * 3.14159265358979 * frequency_hz * t);
  endfunction

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("samples=%s", path)
        || !$value$plusargs("first=%d", first) || !$value$plusargs("count=%d", count))
      $fatal(1, "plusargs stimulus, samples, first and count are needed");
    if (stimulus == "ramp") begin
      if (!$value$plusargs("low=%f", low_v) || !$value$plusargs("high=%f", high_v)
          || !$value$plusargs("start=%f", start_s) || !$value$plusargs("stop=%f", stop_s))
        $fatal(1, "a ramp needs low, high, start and stop");
    end else if (stimulus == "sine") begin
      if (!$value$plusargs("mid=%f", mid_v) || !$value$plusargs("amplitude=%f", amplitude_v)
          || !$value$plusargs("frequency=%f", frequency_hz))
        $fatal(1, "a sine needs mid, amplitude and frequency");
    end else
      $fatal(1, "unknown stimulus %s", stimulus);
    vin = source(0.0);
  end

  always #10 vin = source($realtime * 1e-12);

  sv_trackhold_clock clock (.clk(clk));

  // ---------------------------------------------------------------------------
  // Held samples, one a line
  // ---------------------------------------------------------------------------
  initial begin
    #1;
    handle = $fopen(path, "w");
    if (handle == 0)
      $fatal(1, "cannot write %s", path);
    #(first * PERIOD_PS + READ_PS - 1);
    repeat (count) begin
      if (!(vout == vout))
        $fatal(1, "model output unknown at %.3f ns", $realtime / 1000.0);
      $fdisplay(handle, "%.9f", vout);
      #(PERIOD_PS);
    end
    $fclose(handle);
    $finish;
  end

endmodule
