overshoot for a 30 mV step with the track phase held on
* ---------------------------------------------------------------------------
* step.spice   buffer output step response in track
* ---------------------------------------------------------------------------

.include ../cells/akisvtrackhold.spice
.include strongarm_load.spice

* supplies
Vdd    vdd   0     {vdd}
Vsa    vsa   0     {vdd}
Vref   ref   0     1.35

* clock held high through 50 ohm, PH1 stays on
Vclk   clks  0     {vdd}
Rclk   clks  clk   50

* 30 mV step about 0.70 V through 200 ohm
Vin    vins  0     pwl(0 0.685 10n 0.685 10.1n 0.715)
Rin    vins  vin   200

* The comparator is left in reset so that no kickback reads as overshoot.
Vsac   sac   0     0

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load

.save v(vout)
.tran 5p 40n

.control
run

meas tran before find v(vout) at=9.9n
meas tran after  find v(vout) at=39.9n
meas tran peak   max  v(vout) from=10n to=39.9n
let moved     = after - before
let overshoot = (peak - after)/moved*100
let moved_mv  = moved*1000

echo "output_step_mv = $&moved_mv"
if moved > 0.9*0.030
  echo "overshoot_pct = $&overshoot"
else
  echo "output moved under 90% of the 30 mV step, no figure"
end
.endc

.end
