held transfer over 13 DC levels, 0.55 to 0.85 V
* ---------------------------------------------------------------------------
* transfer.spice   held output against a staircase of DC levels
* ---------------------------------------------------------------------------

.include ../../cells/akisvtrackhold.spice
.include ../strongarm_load.spice

* supplies
Vdd    vdd   0     {vdd}
Vsa    vsa   0     {vdd}
Vref   ref   0     1.35

* clock through 50 ohm
Vclk   clks  0     pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk   clks  clk   50

* input through 200 ohm, 25 mV steps at track starts, four periods a level
Vin    vins  0     pwl(0 0.550  60n 0.550  60.1n 0.575  100n 0.575
+                      100.1n 0.600  140n 0.600  140.1n 0.625  180n 0.625
+                      180.1n 0.650  220n 0.650  220.1n 0.675  260n 0.675
+                      260.1n 0.700  300n 0.700  300.1n 0.725  340n 0.725
+                      340.1n 0.750  380n 0.750  380.1n 0.775  420n 0.775
+                      420.1n 0.800  460n 0.800  460.1n 0.825  500n 0.825
+                      500.1n 0.850  540n 0.850)
Rin    vins  vin   200

* comparator clock
Vsac   sac   0     pulse(0 {vdd} 9.2n 100p 100p 2.9n 10n)

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load

.save v(vout)
.tran 10p 540n

.control
run

* Each level's last two held samples are written as VOUT - VIN in mV, which
* echo prints to 1 uV where it would print VOUT itself to 10 uV.
compose levels values 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850
echo "# level_v shift_mv shift_before_mv" > transfer_samples.txt
let k = 0
while k < 13
  let level = levels[k]
  let t_before = k*40n + 49n
  let t_read = k*40n + 59n
  meas tran held_before find v(vout) at=$&t_before
  meas tran held find v(vout) at=$&t_read
  let shift = (held - level)*1000
  let shift_before = (held_before - level)*1000
  echo "$&level $&shift $&shift_before" >> transfer_samples.txt
  let k = k + 1
end
.endc

.end
