switch charge on the held gates at both ends of the range
* ---------------------------------------------------------------------------
* switch_charge.spice   gate steps at the sampling edge, 0.55 and 0.85 V
* ---------------------------------------------------------------------------

.include ../cells/akisvtrackhold.spice
.include strongarm_load.spice

* supplies
Vdd    vdd   0     {vdd}
Vsa    vsa   0     {vdd}
Vref   ref   0     1.35

* clock through 50 ohm
Vclk   clks  0     pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk   clks  clk   50

* inputs through 200 ohm
Vlow   lows  0     0.55
Rlow   lows  vlow  200
Vhigh  highs 0     0.85
Rhigh  highs vhigh 200

* comparator clock
Vsac   sac   0     pulse(0 {vdd} 9.2n 100p 100p 2.9n 10n)

* one track-and-hold at each end
Xlow   vdd 0 clk vlow vout_low    akisvtrackhold
Xhigh  vdd 0 clk vhigh vout_high  akisvtrackhold
Xll    vsa 0 vout_low ref sac     strongarm_load
Xlh    vsa 0 vout_high ref sac    strongarm_load

.save v(xlow.ph1) v(xhigh.ph1) v(xlow.xcore.g2) v(xlow.xcore.g3) v(xlow.xcore.g4)
+     v(xhigh.xcore.g2) v(xhigh.xcore.g3) v(xhigh.xcore.g4)
.tran 5p 30n

.control
run

* Each gate is read 300 ps before and 150 ps after the third PH1 fall, inside
* the non-overlap, so node B has not moved yet.
foreach side low high
  meas tran edge when v(x{$side}.ph1)=0.9 fall=3
  let before = edge - 300p
  let after  = edge + 150p
  meas tran g2_before find v(x{$side}.xcore.g2) at=$&before
  meas tran g3_before find v(x{$side}.xcore.g3) at=$&before
  meas tran g4_before find v(x{$side}.xcore.g4) at=$&before
  meas tran g2_after  find v(x{$side}.xcore.g2) at=$&after
  meas tran g3_after  find v(x{$side}.xcore.g3) at=$&after
  meas tran g4_after  find v(x{$side}.xcore.g4) at=$&after

  * steps, and each step per switch onto one unit of gate
  let step2 = (g2_after - g2_before)*1000
  let step3 = (g3_after - g3_before)*1000
  let step4 = (g4_after - g4_before)*1000
  let unit2 = step2/1.5
  let unit3 = step3/2
  let unit4 = step4/0.5
  let pedestal = step3 + 2*step4 - 2*step2
  echo "step_g2_{$side}_mv = $&step2"
  echo "step_g3_{$side}_mv = $&step3"
  echo "step_g4_{$side}_mv = $&step4"
  echo "unit_g2_{$side}_mv = $&unit2"
  echo "unit_g3_{$side}_mv = $&unit3"
  echo "unit_g4_{$side}_mv = $&unit4"
  echo "pedestal_{$side}_mv = $&pedestal"
end
.endc

.end
