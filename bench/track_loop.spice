node B overshoot for 30 mV steps with the track phase held on
* ---------------------------------------------------------------------------
* track_loop.spice   node B step response in track at three levels
* ---------------------------------------------------------------------------
* With the output on SO the buffer sees VIN through Ssa in track, so node B's
* own loop through S3, G2 and Mn2 is stepped here and read by name.

.include ../cells/akisvtrackhold.spice
.include strongarm_load.spice

* supplies
Vdd    vdd   0     {vdd}
Vsa    vsa   0     {vdd}
Vref   ref   0     1.35

* clock held high through 50 ohm, PH1 stays on
Vclk   clks  0     {vdd}
Rclk   clks  clk   50

* 30 mV steps through 200 ohm, up at 10 ns and back down at 30 ns
Vlo    vlos  0     pwl(0 0.535 10n 0.535 10.1n 0.565 30n 0.565 30.1n 0.535)
Rlo    vlos  vlo   200
Vmid   vmids 0     pwl(0 0.685 10n 0.685 10.1n 0.715 30n 0.715 30.1n 0.685)
Rmid   vmids vmid  200
Vhi    vhis  0     pwl(0 0.835 10n 0.835 10.1n 0.865 30n 0.865 30.1n 0.835)
Rhi    vhis  vhi   200

* comparators left in reset
Vsac   sac   0     0

* track-and-holds and their loads
Xlo    vdd 0 clk vlo  vout_lo   akisvtrackhold
Xmid   vdd 0 clk vmid vout_mid  akisvtrackhold
Xhi    vdd 0 clk vhi  vout_hi   akisvtrackhold
Xll    vsa 0 vout_lo  ref sac   strongarm_load
Xlm    vsa 0 vout_mid ref sac   strongarm_load
Xlh    vsa 0 vout_hi  ref sac   strongarm_load

.save v(xlo.xcore.b) v(xmid.xcore.b) v(xhi.xcore.b)
.tran 5p 50n

.control
run

foreach level lo mid hi
  let b = v(x{$level}.xcore.b)

  * rising step
  meas tran base_up  find b at=9.9n
  meas tran end_up   find b at=29.9n
  meas tran peak_up  max  b from=10n to=29.9n
  let moved_up = end_up - base_up
  let over_up  = (peak_up - end_up)/moved_up*100

  * falling step
  meas tran end_dn   find b at=49.9n
  meas tran dip_dn   min  b from=30n to=49.9n
  let moved_dn = end_up - end_dn
  let over_dn  = (end_dn - dip_dn)/moved_dn*100

  let moved_up_mv = moved_up*1000
  let moved_dn_mv = moved_dn*1000
  echo "b_step_up_{$level}_mv = $&moved_up_mv"
  echo "b_step_down_{$level}_mv = $&moved_dn_mv"
  if moved_up > 0.9*0.030 & moved_dn > 0.9*0.030
    echo "overshoot_pct = $&over_up"
    echo "overshoot_pct = $&over_dn"
  else
    echo "node B moved under 90% of a 30 mV step at $level, no figure"
  end
end
.endc

.end
