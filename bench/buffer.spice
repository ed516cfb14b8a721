sv_buffer levels, slope, drift, slew, cascode gate shift and power
* ---------------------------------------------------------------------------
* buffer.spice   sv_buffer levels, slope, drift, slew, VCN and power
* ---------------------------------------------------------------------------

* supplies
Vdd     vdd    0      {vdd}
Vbuf    vdd    vdd_b  0
Vbias   vdd    vdd_r  0

* input waveform
* Pre-step 0.53 to 0.55 V at 50 ns, 300 mV up at 200 ns and down at 400 ns,
* 10 mV at 600 ns, 0.10 to 0.85 V at 800 ns, 0 V from 900 ns for the floor.
.param tr = 100p
Vsrc    src    0      pwl(0 0.53  50n 0.53  {50n+tr} 0.55  200n 0.55  {200n+tr} 0.85  400n 0.85  {400n+tr} 0.55
+                         500n 0.55  {500n+tr} 0.70  600n 0.70  {600n+tr} 0.71  700n 0.71  {700n+tr} 0.10
+                         800n 0.10  {800n+tr} 0.85  900n 0.85  {900n+tr} 0     1000n 0)
Vsense  src    src_i  0
Rsrc    src_i  in     2k

* node B seen by the cascode load, an ideal copy of the input
Vcopy   nodeb  0      pwl(0 0.53  50n 0.53  {50n+tr} 0.55  200n 0.55  {200n+tr} 0.85  400n 0.85  {400n+tr} 0.55
+                         500n 0.55  {500n+tr} 0.70  600n 0.70  {600n+tr} 0.71  700n 0.71  {700n+tr} 0.10
+                         800n 0.10  {800n+tr} 0.85  900n 0.85  {900n+tr} 0     1000n 0)

* bias and buffer
Xbias   vdd_r  0      vbp    vcp    vbn    vbb    sv_bias
Xbuffer vdd_b  0      in     vbp    vbn    out    vcn    sv_buffer

* output load, sample capacitor and comparator gate
Vcmp    cmp    0      0.3
Xcap    out    0      sky130_fd_pr__cap_mim_m3_1  w=7 l=7
Xcmp    cmp    out    cmp    0     sky130_fd_pr__nfet_01v8  W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* VCN load, the core's sixteen cascodes over their Mn fingers
* ---------------------------------------------------------------------------
* Both sides take node B as their drain, and the Mn fingers take it as their
* gate, as in track. The p-well sits on the bias block's VBB.
.subckt cascode_side vcn nodeb vbb
XMc1  nodeb vcn   x     vbb  sky130_fd_pr__nfet_01v8_lvt  W=7   L=0.5 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMc2  nodeb vcn   x     vbb  sky130_fd_pr__nfet_01v8_lvt  W=7   L=0.5 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMc3  nodeb vcn   x     vbb  sky130_fd_pr__nfet_01v8_lvt  W=7   L=0.5 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMc4  nodeb vcn   x     vbb  sky130_fd_pr__nfet_01v8_lvt  W=7   L=0.5 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMc5  nodeb vcn   x     vbb  sky130_fd_pr__nfet_01v8_lvt  W=7   L=0.5 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMc6  nodeb vcn   x     vbb  sky130_fd_pr__nfet_01v8_lvt  W=7   L=0.5 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMc7  nodeb vcn   x     vbb  sky130_fd_pr__nfet_01v8_lvt  W=7   L=0.5 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMc8  nodeb vcn   x     vbb  sky130_fd_pr__nfet_01v8_lvt  W=7   L=0.5 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMn1  x     nodeb 0     vbb  sky130_fd_pr__nfet_01v8_lvt  W=3.5 L=0.7 ad=1.015 as=1.015 pd=7.58  ps=7.58
XMn2  x     nodeb 0     vbb  sky130_fd_pr__nfet_01v8_lvt  W=3.5 L=0.7 ad=1.015 as=1.015 pd=7.58  ps=7.58
XMn3  x     nodeb 0     vbb  sky130_fd_pr__nfet_01v8_lvt  W=3.5 L=0.7 ad=1.015 as=1.015 pd=7.58  ps=7.58
XMn4  x     nodeb 0     vbb  sky130_fd_pr__nfet_01v8_lvt  W=3.5 L=0.7 ad=1.015 as=1.015 pd=7.58  ps=7.58
XMn5  x     nodeb 0     vbb  sky130_fd_pr__nfet_01v8_lvt  W=3.5 L=0.7 ad=1.015 as=1.015 pd=7.58  ps=7.58
XMn6  x     nodeb 0     vbb  sky130_fd_pr__nfet_01v8_lvt  W=3.5 L=0.7 ad=1.015 as=1.015 pd=7.58  ps=7.58
.ends cascode_side
Xsideb  vcn    nodeb  vbb    cascode_side
Xsidea  vcn    nodeb  vbb    cascode_side

.tran 10p 1000n

.control
save v(in) v(out) v(vcn) v(vdd) i(vbuf)
+ @m.xbuffer.xmlc.msky130_fd_pr__nfet_03v3_nvt[id] @m.xbuffer.xmnva.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xbuffer.xmpua.msky130_fd_pr__pfet_01v8[vdsat] v(xbuffer.drain)
run

* pre-step, the output must follow before a difference is reported
meas tran pre_a    avg v(out) from=30n  to=50n
meas tran pre_b    avg v(out) from=180n to=200n
let follow = (pre_b - pre_a)/0.02

* levels at the ends of the input range
meas tran vout_lo  avg v(out) from=180n to=200n
meas tran vout_hi  avg v(out) from=380n to=400n
meas tran vin_lo   avg v(in)  from=180n to=200n
meas tran vin_hi   avg v(in)  from=380n to=400n
meas tran vcn_lo   avg v(vcn) from=180n to=200n
meas tran vcn_hi   avg v(vcn) from=380n to=400n
meas tran vdrn_lo  avg v(xbuffer.drain) from=180n to=200n
meas tran vdrn_hi  avg v(xbuffer.drain) from=380n to=400n
meas tran vsupply  avg v(vdd) from=380n to=400n
meas tran vdsat_pu avg @m.xbuffer.xmpua.msky130_fd_pr__pfet_01v8[vdsat] from=380n to=400n
let slope_err = ((vout_hi - vout_lo)/(vin_hi - vin_lo) - 1)*100
let shift_lo  = vcn_lo - vin_lo
let shift_hi  = vcn_hi - vin_hi
let vsd_pu    = vsupply - vout_hi
let vgs_hi    = vout_hi - vin_hi
let vsd_f_lo  = vout_lo - vdrn_lo
let vsd_f_hi  = vout_hi - vdrn_hi

* drift between held reads, step + 9 ns against step + 19 ns
meas tran rise_9   find v(out) at=209n
meas tran rise_19  find v(out) at=219n
meas tran fall_9   find v(out) at=409n
meas tran fall_19  find v(out) at=419n
let drift_rise = (rise_19 - rise_9)*1000
let drift_fall = (fall_19 - fall_9)*1000

* VCN settling to 90% of each 300 mV step
let vcn_r90 = vcn_lo + 0.9*(vcn_hi - vcn_lo)
let vcn_f90 = vcn_hi - 0.9*(vcn_hi - vcn_lo)
meas tran t_vr when v(vcn)=vcn_r90 rise=1 from=200n
meas tran t_vf when v(vcn)=vcn_f90 fall=1 from=400n
let vcn_rise_ns = (t_vr - 200n)*1e9
let vcn_fall_ns = (t_vf - 400n)*1e9

* rising slew, 20 to 80% of the output step for 0.10 to 0.85 V in
meas tran sl_a     avg v(out) from=780n to=800n
meas tran sl_b     avg v(out) from=880n to=900n
let sl_20 = sl_a + 0.2*(sl_b - sl_a)
let sl_80 = sl_a + 0.8*(sl_b - sl_a)
meas tran t_s20 when v(out)=sl_20 rise=1 from=800n
meas tran t_s80 when v(out)=sl_80 rise=1 from=800n
let slew  = 0.6*(sl_b - sl_a)/(t_s80 - t_s20)*1e-9
let swing = sl_b - sl_a

* time constant for a 10 mV step at 0.70 V
meas tran tc_a     avg v(out) from=580n to=600n
meas tran tc_b     avg v(out) from=680n to=700n
let tc_63 = tc_a + 0.632*(tc_b - tc_a)
meas tran t_63 when v(out)=tc_63 rise=1 from=600n
let tau = (t_63 - 600n - 50p)*1e9

* floor with node B at 0 V, and the clamp's share at 0.55 V
meas tran vcn_fl   avg v(vcn) from=980n to=1000n
meas tran i_clamp  avg @m.xbuffer.xmlc.msky130_fd_pr__nfet_03v3_nvt[id] from=180n to=200n
meas tran i_vcnf   avg @m.xbuffer.xmnva.msky130_fd_pr__nfet_03v3_nvt[id] from=180n to=200n
let floor_share = i_clamp/(3*i_vcnf)*100

* buffer supply power at 0.70 V
meas tran ibuf     avg i(vbuf) from=580n to=600n
let pbuf = ibuf*vsupply*1e3

* figures
echo "vout_055_v = $&vout_lo"
echo "vout_085_v = $&vout_hi"
echo "slope_error_pct = $&slope_err"
echo "vcn_shift_055_v = $&shift_lo"
echo "vcn_shift_085_v = $&shift_hi"
if follow > 0.9
  echo "drift_mv = $&drift_rise"
  echo "drift_mv = $&drift_fall"
end
echo "slew_rise_v_per_ns = $&slew"
echo "out_rise_v = $&swing"
echo "tau_ns = $&tau"
echo "vcn_follow_rise_ns = $&vcn_rise_ns"
echo "vcn_follow_fall_ns = $&vcn_fall_ns"
echo "vcn_floor_v = $&vcn_fl"
echo "floor_share_055_pct = $&floor_share"
echo "vsd_pullup_085_v = $&vsd_pu"
echo "vdsat_pullup_085_v = $&vdsat_pu"
echo "vgs_follower_085_v = $&vgs_hi"
echo "vsd_follower_055_v = $&vsd_f_lo"
echo "vsd_follower_085_v = $&vsd_f_hi"
echo "power_mw = $&pbuf"
.endc
.end
