held output over 16 shuffled levels
* ---------------------------------------------------------------------------
* function.spice   shuffled levels, input moved again in each hold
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

* input through 200 ohm
* Three lead-in periods carry the 20 mV pre-step. From 30 ns each period holds
* one level until 7 ns, 2 ns into the hold, and then jumps to the far end of
* the range, so a circuit that only tracks reads the wrong end at 9 ns.
Vin    vins  0     pwl(0 0.68  20n 0.68  20.1n 0.70  30n 0.70
+                      30.1n 0.69  37n 0.69  37.1n 0.85  40n 0.85
+                      40.1n 0.85  47n 0.85  47.1n 0.55  50n 0.55
+                      50.1n 0.55  57n 0.55  57.1n 0.85  60n 0.85
+                      60.1n 0.77  67n 0.77  67.1n 0.55  70n 0.55
+                      70.1n 0.61  77n 0.61  77.1n 0.85  80n 0.85
+                      80.1n 0.81  87n 0.81  87.1n 0.55  90n 0.55
+                      90.1n 0.65  97n 0.65  97.1n 0.85  100n 0.85
+                      100.1n 0.73  107n 0.73  107.1n 0.55  110n 0.55
+                      110.1n 0.57  117n 0.57  117.1n 0.85  120n 0.85
+                      120.1n 0.83  127n 0.83  127.1n 0.55  130n 0.55
+                      130.1n 0.67  137n 0.67  137.1n 0.85  140n 0.85
+                      140.1n 0.59  147n 0.59  147.1n 0.85  150n 0.85
+                      150.1n 0.79  157n 0.79  157.1n 0.55  160n 0.55
+                      160.1n 0.71  167n 0.71  167.1n 0.55  170n 0.55
+                      170.1n 0.63  177n 0.63  177.1n 0.85  180n 0.85
+                      180.1n 0.75  187n 0.75  187.1n 0.55)
Rin    vins  vin   200

* comparator clock
Vsac   sac   0     pulse(0 {vdd} 9.2n 100p 100p 2.9n 10n)

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load

.save v(vout)
.tran 10p 190n

.control
run

* held samples for residual.py, from the second lead-in period on
compose levels values 0.68 0.68 0.70 0.69 0.85 0.55 0.77 0.61 0.81 0.65 0.73 0.57 0.83 0.67 0.59 0.79 0.71 0.63 0.75
echo "# kind level_v held_v" > function_samples.txt
let k = 1
while k < 19
  let t_read = k*10n + 9n
  let level = levels[k]
  meas tran held find v(vout) at=$&t_read
  if k < 3
    echo "pre $&level $&held" >> function_samples.txt
  else
    echo "sample $&level $&held" >> function_samples.txt
  end
  let k = k + 1
end
.endc

.end
