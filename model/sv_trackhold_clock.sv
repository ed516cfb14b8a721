// ---------------------------------------------------------------------------
// sv_trackhold_clock.sv   bench clock at 100 MHz
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

// The edges sit where the transistor decks' 100 ps CLK ramps cross mid-swing:
// high (track) from 50 ps to 5.05 ns of each 10 ns period.
module sv_trackhold_clock (
  output logic clk
);

  initial begin
    clk = 1'b0;
    #50;
    forever begin
      clk = 1'b1;
      #5000;
      clk = 1'b0;
      #5000;
    end
  end

endmodule
