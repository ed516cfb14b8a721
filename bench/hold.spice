hold error at a 0.70 V DC input
* ---------------------------------------------------------------------------
* hold.spice   hold error and node A offset at 0.70 V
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

* input through 200 ohm, 20 mV pre-step into the third track
Vin    vins  0     pwl(0 0.68 20n 0.68 20.1n 0.70)
Rin    vins  vin   200

* comparator clock
Vsac   sac   0     pulse(0 {vdd} 9.2n 100p 100p 2.9n 10n)

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load

.save v(vout) v(xdut.out) v(xdut.xcore.a)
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
meas tran node_b     find v(xdut.out) at=54.9n
let hold_error  = (held_last - track_last)*1000
let a_minus_b   = (node_a - node_b)*1000

echo "follow_ratio = $&follow"
if abs(follow - 1) < 0.25
  echo "hold_error_mv = $&hold_error"
  echo "va_minus_vb_mv = $&a_minus_b"
else
  echo "output did not follow the 20 mV pre-step, no figure"
end
.endc

.end
