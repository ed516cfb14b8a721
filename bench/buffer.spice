sv_buffer levels, slope, speed and power
* ---------------------------------------------------------------------------
* buffer.spice   sv_buffer levels, slope, speed and power
* ---------------------------------------------------------------------------

* supplies
Vdd     vdd    0      {vdd}
Vbuf    vdd    vdd_b  0
Vbias   vdd    vdd_r  0

* input, node B through 5 kOhm
Vsrc    src    0      pwl(0 0.55  300n 0.55  300.01n 0.85  600n 0.85  600.01n 0.70  900n 0.70  900.01n 0.71)
Vsense  src    src_i  0
Rsrc    src_i  in     5k

* bias and buffer
Xbias   vdd_r  0      vbp          sv_bias
Xbuffer vdd_b  0      in     vbp   out  sv_buffer

* load, sample capacitor and comparator gate
Vcmp    cmp    0      0.3
Xcap    out    0      sky130_fd_pr__cap_mim_m3_1  w=7 l=7
Xcmp    cmp    out    cmp    0     sky130_fd_pr__nfet_01v8  W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 10p 1200n

.control
save all @m.xbuffer.xmcs1.msky130_fd_pr__pfet_01v8[vdsat] @m.xbuffer.xmsf.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xbuffer.xmsf.msky130_fd_pr__pfet_01v8_lvt[cgg]
run

* levels at the ends of the input range
meas tran vout_lo   avg v(out) from=280n to=300n
meas tran vout_hi   avg v(out) from=580n to=600n
meas tran vin_lo    avg v(in)  from=280n to=300n
meas tran vin_hi    avg v(in)  from=580n to=600n
meas tran vsupply   avg v(vdd) from=280n to=300n
meas tran vdsat_pu  avg @m.xbuffer.xmcs1.msky130_fd_pr__pfet_01v8[vdsat]    from=580n to=600n
meas tran vth_lo    avg @m.xbuffer.xmsf.msky130_fd_pr__pfet_01v8_lvt[vth]   from=280n to=300n
meas tran vth_hi    avg @m.xbuffer.xmsf.msky130_fd_pr__pfet_01v8_lvt[vth]   from=580n to=600n
meas tran cgg       avg @m.xbuffer.xmsf.msky130_fd_pr__pfet_01v8_lvt[cgg]   from=880n to=900n
let slope_err = ((vout_hi - vout_lo)/(vin_hi - vin_lo) - 1)*100
let vsd_pu    = vsupply - vout_hi
let vgs_hi    = vout_hi - vin_hi
let vov_lo    = vout_lo - vin_lo - abs(vth_lo)
let vov_hi    = vout_hi - vin_hi - abs(vth_hi)

* rising slew for the 300 mV step
* Two figures are kept. The 20 to 80% average includes part of the
* exponential tail and reads low, while the peak rate is the true slew.
let v20 = vout_lo + 0.2*(vout_hi - vout_lo)
let v80 = vout_lo + 0.8*(vout_hi - vout_lo)
meas tran t20 when v(out)=v20 rise=1 from=300n
meas tran t80 when v(out)=v80 rise=1 from=300n
let slew_avg = 0.6*(vout_hi - vout_lo)/(t80 - t20)*1e-9
let rate = deriv(v(out))
meas tran rate_max max rate from=300n to=310n
let slew_peak = rate_max*1e-9

* time constant for a 10 mV step at 0.70 V
meas tran vout_a avg v(out) from=880n  to=900n
meas tran vout_b avg v(out) from=1180n to=1200n
let v63 = vout_a + 0.632*(vout_b - vout_a)
meas tran t63 when v(out)=v63 rise=1 from=900n
let tau = (t63 - 900.01n)*1e9

* capacitance seen by node B, from the charge of the same step
meas tran qin integ i(Vsense) from=899n to=1000n
let cin = qin/0.01*1e15

* buffer supply power at 0.70 V
meas tran ibuf avg i(Vbuf) from=850n to=900n
let pbuf    = ibuf*vsupply*1e3
let ibuf_ua = ibuf*1e6

* figures
echo "vout_055_v = $&vout_lo"
echo "vout_085_v = $&vout_hi"
echo "slope_error_pct = $&slope_err"
echo "vsd_pullup_085_v = $&vsd_pu"
echo "vdsat_pullup_085_v = $&vdsat_pu"
echo "vgs_follower_085_v = $&vgs_hi"
echo "overdrive_055_v = $&vov_lo"
echo "overdrive_085_v = $&vov_hi"
echo "slew_2080_v_per_ns = $&slew_avg"
echo "slew_peak_v_per_ns = $&slew_peak"
echo "tau_ns = $&tau"
let cgg_ff = cgg*1e15
echo "cgg_follower_ff = $&cgg_ff"
echo "cin_effective_ff = $&cin"
echo "ibuf_ua = $&ibuf_ua"
echo "power_mw = $&pbuf"
.endc
.end
