hold error at a 0.70 V DC input, and at 0.55 V and 0.85 V
* ---------------------------------------------------------------------------
* hold.spice   hold error and node A offset at 0.70 V; hold error at the ends
* ---------------------------------------------------------------------------
* The row's figure is the 0.70 V track-and-hold's. Two more, at 0.55 V and
* 0.85 V, print the hold error at the ends of the range for the datasheet.

.include ../cells/akisvtrackhold.spice
.include strongarm_load.spice

* supplies
Vdd    vdd   0     {vdd}
Vsa    vsa   0     {vdd}
Vref   ref   0     1.35

* clock through 50 ohm
Vclk   clks  0     pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk   clks  clk   50

* inputs through 200 ohm, 20 mV pre-steps into the third track, each from
* inside the input range
Vin    vins  0     pwl(0 0.68 20n 0.68 20.1n 0.70)
Rin    vins  vin   200
Vlo    vlos  0     pwl(0 0.57 20n 0.57 20.1n 0.55)
Rlo    vlos  vlo   200
Vhi    vhis  0     pwl(0 0.83 20n 0.83 20.1n 0.85)
Rhi    vhis  vhi   200

* comparator clock
Vsac   sac   0     pulse(0 {vdd} 9.2n 100p 100p 2.9n 10n)

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load
Xlo    vdd 0 clk vlo vout_lo   akisvtrackhold
Xloadl vsa 0 vout_lo ref sac   strongarm_load
Xhi    vdd 0 clk vhi vout_hi   akisvtrackhold
Xloadh vsa 0 vout_hi ref sac   strongarm_load

.save v(vout) v(xdut.xcore.b) v(xdut.xcore.a) v(vout_lo) v(vout_hi)
.tran 10p 60n

.control
run

* pre-step
meas tran held_pre   find v(vout) at=19n
meas tran held_first find v(vout) at=29n
let follow = (held_first - held_pre)/0.02

* track and held reads of the last period
meas tran track_last find v(vout) at=54.9n
meas tran held_last  find v(vout) at=59n
meas tran node_a     find v(xdut.xcore.a) at=54.9n
meas tran node_b     find v(xdut.xcore.b) at=54.9n
let hold_error  = (held_last - track_last)*1000
let a_minus_b   = (node_a - node_b)*1000

* the same reads at 0.55 V and 0.85 V
meas tran pre_lo   find v(vout_lo) at=19n
meas tran first_lo find v(vout_lo) at=29n
meas tran track_lo find v(vout_lo) at=54.9n
meas tran held_lo  find v(vout_lo) at=59n
meas tran pre_hi   find v(vout_hi) at=19n
meas tran first_hi find v(vout_hi) at=29n
meas tran track_hi find v(vout_hi) at=54.9n
meas tran held_hi  find v(vout_hi) at=59n
let follow_lo = (pre_lo - first_lo)/0.02
let follow_hi = (first_hi - pre_hi)/0.02
let error_lo  = (held_lo - track_lo)*1000
let error_hi  = (held_hi - track_hi)*1000

echo "follow_ratio = $&follow"
if abs(follow - 1) < 0.25
  echo "hold_error_mv = $&hold_error"
  echo "va_minus_vb_mv = $&a_minus_b"
else
  echo "output did not follow the 20 mV pre-step, no figure"
end
if abs(follow_lo - 1) < 0.25
  echo "hold_error_055_mv = $&error_lo"
else
  echo "output at 0.55 V did not follow the 20 mV pre-step, no figure"
end
if abs(follow_hi - 1) < 0.25
  echo "hold_error_085_mv = $&error_hi"
else
  echo "output at 0.85 V did not follow the 20 mV pre-step, no figure"
end
.endc

.end
