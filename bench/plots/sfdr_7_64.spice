spurious-free range for a 10.9375 MHz sine
* ---------------------------------------------------------------------------
* sfdr_7_64.spice   64 held samples of a coherent sine at 7/64 of fs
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

* 300 mVpp about 0.70 V at 7 fs/64 through 200 ohm
Vin    vins  0     sin(0.70 0.15 10.9375Meg)
Rin    vins  vin   200

* comparator clock
Vsac   sac   0     pulse(0 {vdd} 9.2n 100p 100p 2.9n 10n)

* track-and-hold and its load
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load

.save v(vout)
.tran 10p 720n

.control
run

* held samples, 8 lead-in periods skipped
echo "# held_v" > sfdr_samples.txt
let k = 8
while k < 72
  let t_read = k*10n + 9n
  meas tran held find v(vout) at=$&t_read
  echo "$&held" >> sfdr_samples.txt
  let k = k + 1
end
.endc

.end
