hold-loop step in extended holds at 0.55 V and 0.85 V
* ---------------------------------------------------------------------------
* hold_loop.spice   current step into node B while S5 closes the hold loop
* ---------------------------------------------------------------------------
* Two track-and-holds at each level sample the same input and then hold
* for the last 33 ns of the run. Ten ns into the hold one of them takes a
* 2 uA current step into node B. The difference of the two node B voltages
* is the hold loop's step response, with droop and the sampling transient
* removed. ngspice joins a flattened inner node such as xs55.xcore.b to the
* top-level element that names it, which is how the step reaches node B.

.include ../cells/akisvtrackhold.spice
.include strongarm_load.spice

* supplies
Vdd    vdd   0     {vdd}
Vsa    vsa   0     {vdd}
Vref   ref   0     1.35

* clock through 50 ohm, three periods, then CLK low from 35 ns on
Vclk   clks  0     pwl(0 0  0.1n {vdd}  5n {vdd}
+                      5.1n 0  10n 0  10.1n {vdd}  15n {vdd}
+                      15.1n 0  20n 0  20.1n {vdd}  25n {vdd}
+                      25.1n 0  30n 0  30.1n {vdd}  35n {vdd}
+                      35.1n 0)
Rclk   clks  clk   50

* inputs through 200 ohm
V55    v55s  0     0.55
R55    v55s  v55   200
V85    v85s  0     0.85
R85    v85s  v85   200

* comparator clock, decisions in the normal periods only
Vsac   sac   0     pwl(0 0  9.2n 0  9.3n {vdd}  12.2n {vdd}
+                      12.3n 0  19.2n 0  19.3n {vdd}  22.2n {vdd}
+                      22.3n 0  29.2n 0  29.3n {vdd}  32.2n {vdd}
+                      32.3n 0)

* stepped and reference track-and-holds with their loads
Xs55   vdd 0 clk v55 vout_s55  akisvtrackhold
Xr55   vdd 0 clk v55 vout_r55  akisvtrackhold
Xs85   vdd 0 clk v85 vout_s85  akisvtrackhold
Xr85   vdd 0 clk v85 vout_r85  akisvtrackhold
Xls55  vsa 0 vout_s55 ref sac  strongarm_load
Xlr55  vsa 0 vout_r55 ref sac  strongarm_load
Xls85  vsa 0 vout_s85 ref sac  strongarm_load
Xlr85  vsa 0 vout_r85 ref sac  strongarm_load

* 2 uA into node B, 100 ps rise, 10 ns into the hold
Is55   0 xs55.xcore.b  pwl(0 0 45n 0 45.1n 2u)
Is85   0 xs85.xcore.b  pwl(0 0 45n 0 45.1n 2u)

.save v(xs55.xcore.b) v(xr55.xcore.b) v(xs85.xcore.b) v(xr85.xcore.b)
+     v(xs85.so) v(xr85.so) v(vout_s85) v(vout_r85)
.tran 10p 68n

.control
run
let d55 = v(xs55.xcore.b) - v(xr55.xcore.b)
let d85 = v(xs85.xcore.b) - v(xr85.xcore.b)
let s85 = v(xs85.so) - v(xr85.so)
let o85 = v(vout_s85) - v(vout_r85)

* before the step, its peak, and the settled value 22.8 ns after it
meas tran pre55   find d55 at=44.9n
meas tran peak55  max  d55 from=45n to=67.9n
meas tran end55   find d55 at=67.9n
meas tran pre85   find d85 at=44.9n
meas tran peak85  max  d85 from=45n to=67.9n
meas tran end85   find d85 at=67.9n
meas tran pres85  find s85 at=44.9n
meas tran peaks85 max  s85 from=45n to=67.9n
meas tran ends85  find s85 at=67.9n
meas tran preo85  find o85 at=44.9n
meas tran peako85 max  o85 from=45n to=67.9n
meas tran endo85  find o85 at=67.9n

let step55 = (end55 - pre55)*1000
let step85 = (end85 - pre85)*1000
let over55 = (peak55 - end55)/(end55 - pre55)*100
let over85 = (peak85 - end85)/(end85 - pre85)*100
let over_so  = (peaks85 - ends85)/(ends85 - pres85)*100
let over_out = (peako85 - endo85)/(endo85 - preo85)*100

echo "step_055_mv = $&step55"
echo "step_085_mv = $&step85"
* a loop that does not hold node B moves it far more than 2 uA over one
* unit's gm would, and a loop cut open moves it less than 0.5 mV
if step55 > 0.5 & step55 < 100
  echo "overshoot_pct = $&over55"
else
  echo "node B did not take a step at 0.55 V, no figure"
end
if step85 > 0.5 & step85 < 100
  echo "overshoot_pct = $&over85"
  echo "overshoot_so_085_pct = $&over_so"
  echo "overshoot_vout_085_pct = $&over_out"
else
  echo "node B did not take a step at 0.85 V, no figure"
end
.endc

.end
