gain error over 0.55 to 0.85 V
* ---------------------------------------------------------------------------
* gain.spice   end-point gain of the held output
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

* input through 200 ohm, pre-step at mid range, then 4 periods at each end
Vin    vins  0     pwl(0 0.68 20n 0.68 20.1n 0.70 30n 0.70 30.1n 0.55 70n 0.55 70.1n 0.85)
Rin    vins  vin   200

* comparator clock
Vsac   sac   0     pulse(0 {vdd} 9.2n 100p 100p 2.9n 10n)

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load

.save v(vout) v(vin)
.tran 10p 110n

.control
run

* pre-step
meas tran held_pre   find v(vout) at=19n
meas tran held_first find v(vout) at=29n
let follow = (held_first - held_pre)/0.02

* end points
meas tran held_low   find v(vout) at=69n
meas tran held_high  find v(vout) at=109n
meas tran input_low  find v(vin) at=64.9n
meas tran input_high find v(vin) at=104.9n
let gain_error = ((held_high - held_low)/(input_high - input_low) - 1)*100

echo "follow_ratio = $&follow"
if abs(follow - 1) < 0.25
  echo "gain_error_pct = $&gain_error"
else
  echo "output did not follow the 20 mV pre-step, no figure"
end
.endc

.end
