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

* input through 200 ohm: 0.55 V for 1.5 us, 0.85 V for 2 us, 0.55 V for 2 us,
* each step at a clock rise
Vin    vins  0     pwl(0 0.55 1500n 0.55 1500.1n 0.85 3500n 0.85 3500.1n 0.55)
Rin    vins  vin   200

* comparator clock
Vsac   sac   0     pulse(0 {vdd} 9.2n 100p 100p 2.9n 10n)

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load

* read windows
* The buffer's bias recovers from a step over about a microsecond, so each
* level is held for microseconds at a 0.2 ns maximum step. These sources put
* a breakpoint every 10 ps from 1 ns before each read period's clock rise to
* its read, so the sampling is resolved as finely as with a 10 ps step.
Vwa    wa    0     pulse(0 1 999n  10p 10p 10p 40p 250)
Vwb    wb    0     pulse(0 1 1479n 10p 10p 10p 40p 750)
Vwc    wc    0     pulse(0 1 2979n 10p 10p 10p 40p 250)
Vwd    wd    0     pulse(0 1 3479n 10p 10p 10p 40p 750)
Vwe    we    0     pulse(0 1 4979n 10p 10p 10p 40p 250)
Vwf    wf    0     pulse(0 1 5479n 10p 10p 10p 40p 250)
Rwa    wa    0     1k
Rwb    wb    0     1k
Rwc    wc    0     1k
Rwd    wd    0     1k
Rwe    we    0     1k
Rwf    wf    0     1k

.save v(vout) v(vins) v(clk)
.tran 10p 5500n 0 200p

.control
run

* held samples, 9 ns into a period
meas tran start_early   find v(vout) at=1009n
meas tran start_late    find v(vout) at=1489n
meas tran held_up       find v(vout) at=1509n
meas tran settled_early find v(vout) at=2989n
meas tran settled_high  find v(vout) at=3489n
meas tran held_dn       find v(vout) at=3509n
meas tran final_early   find v(vout) at=4989n
meas tran settled_low   find v(vout) at=5489n

* Each level must hold still over its last 480 ns, and the two settled
* levels must differ by the 300 mV step.
let follow = (settled_high - settled_low)/0.3
let moving_start_mv = abs(start_late - start_early)*1000
let moving_high_mv = abs(settled_high - settled_early)*1000
let moving_low_mv = abs(settled_low - final_early)*1000
let moving = (moving_start_mv lt 0.01) and (moving_high_mv lt 0.01) and (moving_low_mv lt 0.01)

* first held sample after each step against the settled one
let error_up = (held_up - settled_high)*1000
let error_dn = (held_dn - settled_low)*1000

echo "follow_ratio = $&follow"
echo "moving_mv = $&moving_start_mv"
echo "moving_mv = $&moving_high_mv"
echo "moving_mv = $&moving_low_mv"
if abs(follow - 1) < 0.25
  if moving
    echo "settle_error_mv = $&error_up"
    echo "settle_error_mv = $&error_dn"
  else
    echo "a level did not hold still before its read, no figure"
  end
else
  echo "output did not follow the 300 mV steps, no figure"
end

* waveform for the datasheet's settling plot
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v(vout) v(vins) v(clk)
.endc

.end
