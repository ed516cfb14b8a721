StrongARM bench load, decision time, 2 mV resolution, kickback and power
* ---------------------------------------------------------------------------
* strongarm.spice   StrongARM load decision, kickback and power
* ---------------------------------------------------------------------------

.include strongarm_load.spice

* supplies
Vsa   vdd  0  {vdd}

* input through the buffer output resistance
* IN moves 4 ns into each period, after the reset of the previous decision.
Vsrc  src  0  pwl(0 1.352  14n 1.352  14.1n 1.348  24n 1.348  24.1n 1.352
+                34n 1.352  34.1n 1.348  44n 1.348  44.1n 1.15   54n 1.15
+                54.1n 1.55  70n 1.55)
Rout  src  in  700

* reference through a network matched to the input
* REF gets the same 700 ohm and 100 fF as IN. With a stiff REF the common kick of the
* clock edge lands on IN alone and shows as an input offset of 15 to 20 mV.
Vref  refsrc  0  1.35
Rref  refsrc  ref  700
XCref ref  0  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92

* clock, 50% rise at 9.2 ns and 50% fall at 12.2 ns of each period
Vclk  clk  0  pulse(0 {vdd} 9.15n 100p 100p 2.9n 10n)

* load under test
Xsa   vdd  0  in  ref  clk  strongarm_load

.tran 5p 63n

.control
run

* supply level
meas tran vsup find v(vdd) at=1n
let half = vsup/2

* decision times
meas tran d0 trig v(clk) val=$&half rise=1 targ v(xsa.outp) val=$&half rise=1 td=8n
meas tran d1 trig v(clk) val=$&half rise=2 targ v(xsa.outn) val=$&half rise=1 td=18n
meas tran d2 trig v(clk) val=$&half rise=3 targ v(xsa.outp) val=$&half rise=1 td=28n
meas tran d3 trig v(clk) val=$&half rise=4 targ v(xsa.outn) val=$&half rise=1 td=38n
meas tran d4 trig v(clk) val=$&half rise=5 targ v(xsa.outn) val=$&half rise=1 td=48n
meas tran d5 trig v(clk) val=$&half rise=6 targ v(xsa.outp) val=$&half rise=1 td=58n

* output levels 1.8 ns after each rise
let outd = v(xsa.outp) - v(xsa.outn)
meas tran p0 find outd at=11n
meas tran p1 find outd at=21n
meas tran p2 find outd at=31n
meas tran p3 find outd at=41n
meas tran p4 find outd at=51n
meas tran p5 find outd at=61n

* kickback while CLK is high
let kick = abs(v(in) - v(src))
meas tran k0 max kick from=9.1n  to=12.2n
meas tran k1 max kick from=19.1n to=22.2n
meas tran k2 max kick from=29.1n to=32.2n
meas tran k3 max kick from=39.1n to=42.2n
meas tran k4 max kick from=49.1n to=52.2n
meas tran k5 max kick from=59.1n to=62.2n

* kickback of the reset edge
meas tran kr max kick from=22.2n to=23.5n

* supply current over five whole periods
meas tran isup avg i(Vsa) from=10n to=60n

* figures
let decide = d0
if d1 gt decide
  let decide = d1
end
if d2 gt decide
  let decide = d2
end
if d3 gt decide
  let decide = d3
end
let decide_ps = 1e12*decide
let decide_low_ps = 1e12*d4
let decide_high_ps = 1e12*d5

let correct_2mv = (p0 gt half) * (p1 lt -half) * (p2 gt half) * (p3 lt -half)
let correct_ends = (p4 lt -half) * (p5 gt half)

let kick_near = k0
if k1 gt kick_near
  let kick_near = k1
end
if k2 gt kick_near
  let kick_near = k2
end
if k3 gt kick_near
  let kick_near = k3
end
let kickback_mv = 1e3*kick_near
let kickback_low_mv = 1e3*k4
let kickback_high_mv = 1e3*k5
let reset_kick_mv = 1e3*kr
let supply_uw = -1e6*isup*vsup

echo "decide_ps = $&decide_ps"
echo "decide_low_ps = $&decide_low_ps"
echo "decide_high_ps = $&decide_high_ps"
echo "correct_2mv = $&correct_2mv"
echo "correct_ends = $&correct_ends"
echo "kickback_mv = $&kickback_mv"
echo "kickback_low_mv = $&kickback_low_mv"
echo "kickback_high_mv = $&kickback_high_mv"
echo "reset_kick_mv = $&reset_kick_mv"
echo "supply_uw = $&supply_uw"
.endc

.end
