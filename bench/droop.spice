droop over 20 ns extended holds
* ---------------------------------------------------------------------------
* droop.spice   extended holds at 0.55 V and 0.85 V
* ---------------------------------------------------------------------------

.include ../cells/akisvtrackhold.spice
.include strongarm_load.spice

* supplies
Vdd    vdd   0     {vdd}
Vsa    vsa   0     {vdd}
Vref   ref   0     1.35

* clock through 50 ohm, CLK kept low from 35 to 55 ns and from 80 to 100 ns
Vclk   clks  0     pwl(0 0  0.1n {vdd}  5n {vdd}
+                      5.1n 0  10n 0  10.1n {vdd}  15n {vdd}
+                      15.1n 0  20n 0  20.1n {vdd}  25n {vdd}
+                      25.1n 0  30n 0  30.1n {vdd}  35n {vdd}
+                      35.1n 0  55n 0  55.1n {vdd}  60n {vdd}
+                      60.1n 0  65n 0  65.1n {vdd}  70n {vdd}
+                      70.1n 0  75n 0  75.1n {vdd}  80n {vdd}
+                      80.1n 0  100n 0  100.1n {vdd}  105n {vdd}
+                      105.1n 0)
Rclk   clks  clk   50

* input through 200 ohm, pre-step at mid range, 0.55 V from 30 ns, 0.85 V from 55 ns
Vin    vins  0     pwl(0 0.68 20n 0.68 20.1n 0.70 30n 0.70 30.1n 0.55 55n 0.55 55.1n 0.85)
Rin    vins  vin   200

* comparator clock, decisions after each normal read point and none near the end reads
Vsac   sac   0     pwl(0 0  9.2n 0  9.3n {vdd}  12.2n {vdd}
+                      12.3n 0  19.2n 0  19.3n {vdd}  22.2n {vdd}
+                      22.3n 0  29.2n 0  29.3n {vdd}  32.2n {vdd}
+                      32.3n 0  39.2n 0  39.3n {vdd}  42.2n {vdd}
+                      42.3n 0  64.2n 0  64.3n {vdd}  67.2n {vdd}
+                      67.3n 0  74.2n 0  74.3n {vdd}  77.2n {vdd}
+                      77.3n 0  84.2n 0  84.3n {vdd}  87.2n {vdd}
+                      87.3n 0)

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load

.save v(vout)
.tran 10p 105n

.control
run

* pre-step
meas tran held_pre   find v(vout) at=19n
meas tran held_first find v(vout) at=29n
let follow = (held_first - held_pre)/0.02

* normal read point and end of each extended hold
meas tran read_low  find v(vout) at=39n
meas tran end_low   find v(vout) at=54.9n
meas tran read_high find v(vout) at=84n
meas tran end_high  find v(vout) at=99.9n
let droop_low  = (end_low - read_low)*1000
let droop_high = (end_high - read_high)*1000

echo "follow_ratio = $&follow"
if abs(follow - 1) < 0.25
  echo "droop_mv = $&droop_low"
  echo "droop_mv = $&droop_high"
else
  echo "output did not follow the 20 mV pre-step, no figure"
end
.endc

.end
