settling of 300 mV steps at a track start
* ---------------------------------------------------------------------------
* settle.spice   held error after rising and falling steps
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

* input through 200 ohm, pre-step at mid range, 0.55 V, step up at 50 ns, step down at 80 ns
Vin    vins  0     pwl(0 0.68 20n 0.68 20.1n 0.70 30n 0.70 30.1n 0.55 50n 0.55 50.1n 0.85 80n 0.85 80.1n 0.55)
Rin    vins  vin   200

* comparator clock
Vsac   sac   0     pulse(0 {vdd} 9.2n 100p 100p 2.9n 10n)

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load

.save v(vout) v(vins) v(clk)
.tran 10p 110n

.control
run

* pre-step
meas tran held_pre   find v(vout) at=19n
meas tran held_first find v(vout) at=29n
let follow = (held_first - held_pre)/0.02

* first held sample after each step against the settled one
meas tran held_up    find v(vout) at=59n
meas tran settled_up find v(vout) at=79n
meas tran held_dn    find v(vout) at=89n
meas tran settled_dn find v(vout) at=109n
let error_up = (held_up - settled_up)*1000
let error_dn = (held_dn - settled_dn)*1000

echo "follow_ratio = $&follow"
if abs(follow - 1) < 0.25
  echo "settle_error_mv = $&error_up"
  echo "settle_error_mv = $&error_dn"
else
  echo "output did not follow the 20 mV pre-step, no figure"
end

* waveform for the datasheet's settling plot
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v(vout) v(vins) v(clk)
.endc

.end
