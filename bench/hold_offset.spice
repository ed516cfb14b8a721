held output's channel-length offset at DC, 0.55 V, 0.70 V and 0.85 V
* ---------------------------------------------------------------------------
* hold_offset.spice   G1 - VIN in hold with the held gates at track values
* ---------------------------------------------------------------------------
* Each level has two track-and-holds from the same input, each with a static
* clock. The first sits in track (CLK high) and gives G2, G3 and G4. The
* second sits in hold (CLK low) with those three gates forced to the first
* one's values, so that the hold loop sets G1 with node A and node B at their
* hold voltages. Switch charge plays no part at DC, which leaves the
* drain-voltage (channel-length) share of the held value.

.include ../cells/akisvtrackhold.spice

* supplies and static clocks
Vdd      vdd     0      {vdd}
Vtrack   ctrack  0      {vdd}
Vhold    chold   0      0

* inputs, one for each level
Vlo      vlo     0      0.55
Vmid     vmid    0      0.70
Vhi      vhi     0      0.85

* track-and-holds in track, then in hold
Xtlo     vdd 0 ctrack vlo  vouttl  akisvtrackhold
Xtmid    vdd 0 ctrack vmid vouttm  akisvtrackhold
Xthi     vdd 0 ctrack vhi  voutth  akisvtrackhold
Xhlo     vdd 0 chold  vlo  vouthl  akisvtrackhold
Xhmid    vdd 0 chold  vmid vouthm  akisvtrackhold
Xhhi     vdd 0 chold  vhi  vouthh  akisvtrackhold

* held gates of the hold cores, set from the track cores below
* ngspice joins a flattened inner node such as xhlo.xcore.g2 to the
* top-level element that names it, which is how the sources reach the gates.
Vg2lo    xhlo.xcore.g2   0    0.40
Vg3lo    xhlo.xcore.g3   0    0.55
Vg4lo    xhlo.xcore.g4   0    0.55
Vg2mid   xhmid.xcore.g2  0    0.55
Vg3mid   xhmid.xcore.g3  0    0.70
Vg4mid   xhmid.xcore.g4  0    0.70
Vg2hi    xhhi.xcore.g2   0    0.70
Vg3hi    xhhi.xcore.g3   0    0.85
Vg4hi    xhhi.xcore.g4   0    0.85

.control
op

* held gates at their track values
foreach level lo mid hi
  let t = v(xt{$level}.xcore.g2)
  alter vg2{$level} dc = $&t
  let t = v(xt{$level}.xcore.g3)
  alter vg3{$level} dc = $&t
  let t = v(xt{$level}.xcore.g4)
  alter vg4{$level} dc = $&t
end
op

* track offset of node B beside the held offset of G1
foreach level lo mid hi
  let track_mv = (v(xt{$level}.xcore.b) - v(v{$level}))*1000
  let held_mv  = (v(xh{$level}.xcore.g1) - v(v{$level}))*1000
  let a_mv     = (v(xh{$level}.xcore.a) - v(xt{$level}.xcore.a))*1000
  echo "track_offset_{$level}_mv = $&track_mv"
  echo "node_a_hold_minus_track_{$level}_mv = $&a_mv"
  echo "offset_mv = $&held_mv"
end
.endc

.end
