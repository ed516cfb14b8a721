time constants of nodes A and B at the bottom of the range
* ---------------------------------------------------------------------------
* core_tau.spice   sv_core node A and node B settling in track
* ---------------------------------------------------------------------------

.include ../cells/sv_clkgen.spice
.include ../cells/sv_bias.spice
.include ../cells/sv_buffer.spice
.include strongarm_load.spice

* supplies
Vdd    vdd   0     {vdd}
Vsa    vsa   0     {vdd}
Vref   ref   0     1.35

* clock held high through 50 ohm, the core stays in track
Vclk   clks  0     {vdd}
Rclk   clks  clk   50

* 20 mV steps through 200 ohm, down to 0.55 V at 20 ns and back up at 40 ns
Vin    vins  0     pwl(0 0.57 20n 0.57 20.1n 0.55 40n 0.55 40.1n 0.57)
Rin    vins  vin   200

* comparator left in reset
Vsac   sac   0     0

* core with its own clock, bias and buffer
Xclkgen  vdd 0 clk ph1 ph2                        sv_clkgen
Xcore    vdd 0 vin ph1 ph2 vcn vcp vbb so         sv_core
Xbias    vdd 0 vbp vcp vbn vbb                    sv_bias
Xbuffer  vdd 0 so vbp vbn vout vcn                sv_buffer
Xload    vsa 0 vout ref sac                       strongarm_load

.save v(xcore.b) v(xcore.a)
.tran 2p 60n

.control
run

* Each figure is the time from the input step until the node has covered
* 63% of its move, read for the falling step that ends at 0.55 V.
meas tran a_start find v(xcore.a) at=19.9n
meas tran a_end   find v(xcore.a) at=39.9n
meas tran b_start find v(xcore.b) at=19.9n
meas tran b_end   find v(xcore.b) at=39.9n
let a_63 = a_start + 0.632*(a_end - a_start)
let b_63 = b_start + 0.632*(b_end - b_start)
meas tran t_a when v(xcore.a)=a_63 cross=1 from=20n
meas tran t_b when v(xcore.b)=b_63 cross=1 from=20n
let tau_a = (t_a - 20.05n)*1e9
let tau_b = (t_b - 20.05n)*1e9
let moved_mv = (b_end - b_start)*1000

* node A's overshoot, past its end value in the direction it moved
meas tran a_high max v(xcore.a) from=20n to=39.9n
meas tran a_low  min v(xcore.a) from=20n to=39.9n
if a_end > a_start
  let a_over = (a_high - a_end)/(a_end - a_start)*100
else
  let a_over = (a_end - a_low)/(a_start - a_end)*100
end

echo "b_step_mv = $&moved_mv"
if abs(moved_mv + 20) < 5
  echo "tau_a_ns = $&tau_a"
  echo "overshoot_a_pct = $&a_over"
  echo "tau_b_ns = $&tau_b"
else
  echo "node B did not follow the 20 mV step, no figure"
end
.endc

.end
