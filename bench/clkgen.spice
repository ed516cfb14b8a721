clkgen bench
* ---------------------------------------------------------------------------
* clkgen.spice   sv_clkgen timing and power at 100 MHz
* ---------------------------------------------------------------------------

* supplies
Vdd   vdd   0  {vdd}
Vsw   vsw   0  0.7

* clock through 50 ohm
Vclk  clks  0  pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk  clks  clk  50

* device under test
X1  vdd 0 clk ph1 ph2  sv_clkgen

* ph1 load, 7 switch gates and wire
XL1  vsw ph1 vsw 0  sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2  vsw ph1 vsw 0  sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3  vsw ph1 vsw 0  sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4  vsw ph1 vsw 0  sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL5  vsw ph1 vsw 0  sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL6  vsw ph1 vsw 0  sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL7  vsw ph1 vsw 0  sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw1  ph1 0  15f

* ph2 load, 1 switch gate and wire
XL8  vsw ph2 vsw 0  sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw2  ph2 0  5f

.tran 2p 62n

.control
run

* thresholds
let vsup = v(vdd)[0]
let vhalf = 0.5*vsup
let vhi = 0.9*vsup
let vlo = 0.1*vsup

* timing in the fifth period
meas tran t_nor  trig v(ph2) val=$&vhalf fall=1 td=40n  targ v(ph1) val=$&vhalf rise=1 td=40n
meas tran t_nof  trig v(ph1) val=$&vhalf fall=1 td=40n  targ v(ph2) val=$&vhalf rise=1 td=40n
meas tran t_fall trig v(ph1) val=$&vhi   fall=1 td=40n  targ v(ph1) val=$&vlo   fall=1 td=40n
meas tran t_dly  trig v(clk) val=$&vhalf fall=1 td=40n  targ v(ph1) val=$&vhalf fall=1 td=40n
meas tran t_trk  trig v(ph1) val=$&vhalf rise=1 td=40n  targ v(ph1) val=$&vhalf fall=1 td=40n

* swing
meas tran ph1_high find v(ph1) at=44n
meas tran ph1_low  find v(ph1) at=49n
meas tran ph2_high find v(ph2) at=49n
meas tran ph2_low  find v(ph2) at=44n

* supply power over four periods
meas tran i_avg avg i(vdd) from=20n to=60n

let nonoverlap_rise = t_nor*1e12
let nonoverlap_fall = t_nof*1e12
let ph1_fall        = t_fall*1e12
let ph1_delay       = t_dly*1e12
let track           = t_trk*1e9
let power           = -i_avg*vsup*1e6
let ph1_swing       = (ph1_high - ph1_low)/vsup*100
let ph2_swing       = (ph2_high - ph2_low)/vsup*100
echo "nonoverlap_rise_ps = $&nonoverlap_rise"
echo "nonoverlap_fall_ps = $&nonoverlap_fall"
echo "ph1_fall_ps = $&ph1_fall"
echo "ph1_delay_ps = $&ph1_delay"
echo "track_ns = $&track"
echo "power_uw = $&power"
echo "ph1_swing_pct = $&ph1_swing"
echo "ph2_swing_pct = $&ph2_swing"
.endc

.end
