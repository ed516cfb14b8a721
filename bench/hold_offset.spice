held output's channel-length offset at DC, 0.55 V, 0.70 V and 0.85 V
* ---------------------------------------------------------------------------
* hold_offset.spice   G1 - VIN in hold with the held gates at track values
* ---------------------------------------------------------------------------
* Each level has two cores from the same input. The first sits in track and
* gives G2, G3 and G4. The second sits in hold with those three gates forced
* to the first one's values, so that the hold loop sets G1 with node A and
* node B at their hold voltages. Switch charge plays no part at DC, which
* leaves the drain-voltage (channel-length) share of the held value.

.include ../cells/sv_bias.spice
.include ../cells/sv_buffer.spice

* supplies and static phases
Vdd      vdd     0      {vdd}
Vph1t    ph1t    0      {vdd}
Vph2t    ph2t    0      0
Vph1h    ph1h    0      0
Vph2h    ph2h    0      {vdd}

* inputs, one for each level
Vlo      vlo     0      0.55
Vmid     vmid    0      0.70
Vhi      vhi     0      0.85

* cores in track with bias, buffer and a comparator-sized load
Xtlo     vdd 0 vlo  ph1t ph2t vcntl vcptl vbbtl sotl  sv_core
Xbtlo    vdd 0 vbptl vcptl vbntl vbbtl                 sv_bias
Xftlo    vdd 0 sotl vbptl vbntl vouttl vcntl           sv_buffer
XCtlo    vouttl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xtmid    vdd 0 vmid ph1t ph2t vcntm vcptm vbbtm sotm  sv_core
Xbtmid   vdd 0 vbptm vcptm vbntm vbbtm                 sv_bias
Xftmid   vdd 0 sotm vbptm vbntm vouttm vcntm           sv_buffer
XCtmid   vouttm 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xthi     vdd 0 vhi  ph1t ph2t vcnth vcpth vbbth soth  sv_core
Xbthi    vdd 0 vbpth vcpth vbnth vbbth                 sv_bias
Xfthi    vdd 0 soth vbpth vbnth voutth vcnth           sv_buffer
XCthi    voutth 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* cores in hold, the same
Xhlo     vdd 0 vlo  ph1h ph2h vcnhl vcphl vbbhl sohl  sv_core
Xbhlo    vdd 0 vbphl vcphl vbnhl vbbhl                 sv_bias
Xfhlo    vdd 0 sohl vbphl vbnhl vouthl vcnhl           sv_buffer
XChlo    vouthl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xhmid    vdd 0 vmid ph1h ph2h vcnhm vcphm vbbhm sohm  sv_core
Xbhmid   vdd 0 vbphm vcphm vbnhm vbbhm                 sv_bias
Xfhmid   vdd 0 sohm vbphm vbnhm vouthm vcnhm           sv_buffer
XChmid   vouthm 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xhhi     vdd 0 vhi  ph1h ph2h vcnhh vcphh vbbhh sohh  sv_core
Xbhhi    vdd 0 vbphh vcphh vbnhh vbbhh                 sv_bias
Xfhhi    vdd 0 sohh vbphh vbnhh vouthh vcnhh           sv_buffer
XChhi    vouthh 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* held gates of the hold cores, set from the track cores below
* ngspice joins a flattened inner node such as xhlo.g2 to the top-level
* element that names it, which is how the sources reach the held gates.
Vg2lo    xhlo.g2   0    0.40
Vg3lo    xhlo.g3   0    0.55
Vg4lo    xhlo.g4   0    0.55
Vg2mid   xhmid.g2  0    0.55
Vg3mid   xhmid.g3  0    0.70
Vg4mid   xhmid.g4  0    0.70
Vg2hi    xhhi.g2   0    0.70
Vg3hi    xhhi.g3   0    0.85
Vg4hi    xhhi.g4   0    0.85

.control
op

* held gates at their track values
foreach level lo mid hi
  let t = v(xt{$level}.g2)
  alter vg2{$level} dc = $&t
  let t = v(xt{$level}.g3)
  alter vg3{$level} dc = $&t
  let t = v(xt{$level}.g4)
  alter vg4{$level} dc = $&t
end
op

* track offset of node B beside the held offset of G1
foreach level lo mid hi
  let track_mv = (v(xt{$level}.b) - v(v{$level}))*1000
  let held_mv  = (v(xh{$level}.g1) - v(v{$level}))*1000
  let a_mv     = (v(xh{$level}.a) - v(xt{$level}.a))*1000
  echo "track_offset_{$level}_mv = $&track_mv"
  echo "node_a_hold_minus_track_{$level}_mv = $&a_mv"
  echo "offset_mv = $&held_mv"
end
.endc

.end
