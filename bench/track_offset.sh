#!/bin/sh
# ---------------------------------------------------------------------------
# track_offset.sh   drain-voltage shares of the core's track offset
# ---------------------------------------------------------------------------
# The extracted netlist renumbers its devices, so lambda and gm/Id are read
# from one Mp1 finger and one Mn2 finger of the kit, placed beside the core
# at the core's own operating point. Their sizes are the .param lines of
# cells/sv_core.spice.
set -e
root="$(pwd)"
deck="$SIGNOFF_DIR/track_offset.sp"

. "$root/bench/core_track.sh"
wp=$(size wp); lp=$(size lp); wf=$(size wf); lf=$(size lf)

{
core_in_track "track offset split into its drain-voltage shares at 0.70 V" 0.70
cat <<DECK

* one Mp1 finger and one Mn2 finger, set to the core's bias below
Vpg    pg    0     1
Vpd    pd    0     1
XMp    pd pg vdd vdd  sky130_fd_pr__pfet_01v8      W=$wp L=$lp ad={0.29*$wp} as={0.29*$wp} pd={2*($wp+0.29)} ps={2*($wp+0.29)}
Vng    ng    0     0.7
Vnd    nd    0     0.3
Vnb    nb    0     0.3
XMn    nd ng 0   nb   sky130_fd_pr__nfet_01v8_lvt  W=$wf L=$lf ad={0.29*$wf} as={0.29*$wf} pd={2*($wf+0.29)} ps={2*($wf+0.29)}

.control
op
let va  = v(xcore.a)
let vyb = v(xcore.yb)
let vg2 = v(xcore.g2)
let vxb = v(xcore.xb)
let vb  = v(vbb)
let dy  = (v(xcore.ya) - v(xcore.yb))*1000
let dx  = (v(xcore.xa) - v(xcore.xb))*1000
let offset = (v(xcore.b) - v(vin))*1000
let amb = (v(xcore.a) - v(xcore.b))*1000
set dy_mv = \$&dy
set dx_mv = \$&dx
set offset_mv = \$&offset
set amb_mv = \$&amb
alter vpg dc = \$&va
alter vpd dc = \$&vyb
alter vng dc = \$&vg2
alter vnd dc = \$&vxb
alter vnb dc = \$&vb
op

* Mp1 and Mp2 see the mirror drains YB and YA, the Mn pairs see XB and XA;
* Mn2, two of three units, closes the loop in track.
let lambda_p = @m.xmp.msky130_fd_pr__pfet_01v8[gds]/@m.xmp.msky130_fd_pr__pfet_01v8[id]
let lambda_n = @m.xmn.msky130_fd_pr__nfet_01v8_lvt[gds]/@m.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_id_n  = @m.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
let share_p = 1.5*abs(lambda_p)*\$dy_mv/gm_id_n
let share_n = 1.5*abs(lambda_n)*\$dx_mv/gm_id_n

echo "va_minus_vb_mv = \$amb_mv"
echo "ya_minus_yb_mv = \$dy_mv"
echo "xa_minus_xb_mv = \$dx_mv"
echo "offset_lambda_p_mv = \$&share_p"
echo "offset_lambda_n_mv = \$&share_n"
echo "track_offset_mv = \$offset_mv"
.endc
.end
DECK
} > "$deck"

cd "$SIGNOFF_DIR"
ngspice -b "$deck" > track_offset.log 2>&1 || { cat track_offset.log; exit 1; }

# a net name missing from the netlist is an ngspice error, not a figure
if grep -q "^Error" track_offset.log; then cat track_offset.log; echo "track_offset.sh: ngspice error" >&2; exit 1; fi
grep -q "^offset_lambda_n_mv" track_offset.log || { cat track_offset.log; exit 1; }
grep -E "^[a-z_]+ = " track_offset.log
