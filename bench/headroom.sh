#!/bin/sh
# ---------------------------------------------------------------------------
# headroom.sh   V_DS - V_DS(sat) of the core's stacked devices in track
# ---------------------------------------------------------------------------
# The core is held in track at 0.55 V and at 0.85 V with its bias and buffer.
# The extracted netlist renumbers its devices, so V_DS(sat) is read from one
# kit finger of each device, set to the terminal voltages that the core's
# nets take. The finger sizes are the .param lines of cells/sv_core.spice.
# Each figure is printed for 0.55 V and for 0.85 V; each name is one device
# type, and each value under it is one device of that type.
set -e
root="$(pwd)"
deck="$SIGNOFF_DIR/headroom.sp"

. "$root/bench/core_track.sh"
for n in wf lf wcn lcn wp lp wcp lcp; do size $n > /dev/null; done

# one replica finger: NAME MODEL W L, W and L named as in sv_core.spice
replica() {
  cat <<DEV
V${1}d  ${1}d  0  0
V${1}g  ${1}g  0  0
V${1}s  ${1}s  0  0
V${1}b  ${1}b  0  0
X${1}   ${1}d ${1}g ${1}s ${1}b  sky130_fd_pr__${2}  W=$(size $3) L=$(size $4) ad={0.29*$(size $3)} as={0.29*$(size $3)} pd={2*($(size $3)+0.29)} ps={2*($(size $3)+0.29)}
DEV
}

# set a replica to the core's nets: NAME DRAIN GATE SOURCE BODY
set_replica() {
  for t in d g s b; do
    case $t in d) n=$2 ;; g) n=$3 ;; s) n=$4 ;; b) n=$5 ;; esac
    if [ "$n" = 0 ]; then
      echo "set v_${1}${t} = 0"
    else
      echo "let t = v($n)"
      echo "set v_${1}${t} = \$&t"
    fi
  done
}
alter_replica() {
  for t in d g s b; do
    echo "alter v${1}${t} dc = \$v_${1}${t}"
  done
}

# nets of each device: drain, gate, source, body (body-biased p-well on VBB)
devices="mn1:xcore.xb:xcore.g1:0:vbb
mn2:xcore.xb:xcore.g2:0:vbb
mn3:xcore.xa:xcore.g3:0:vbb
mn4:xcore.xa:xcore.g4:0:vbb
mcna:xcore.a:vcn:xcore.xa:vbb
mcnb:xcore.b:vcn:xcore.xb:vbb
mp2:xcore.ya:xcore.a:vdd:vdd
mp1:xcore.yb:xcore.a:vdd:vdd
mcp2:xcore.a:vcp:xcore.ya:vdd
mcp1:xcore.b:vcp:xcore.yb:vdd"

{
core_in_track "stacked-device headroom of the core in track at 0.55 V and 0.85 V" 0.55
cat <<DECK

* one kit finger of each device, its terminals set from the core below
DECK
replica mn1 nfet_01v8_lvt wf lf
replica mn2 nfet_01v8_lvt wf lf
replica mn3 nfet_01v8_lvt wf lf
replica mn4 nfet_01v8_lvt wf lf
replica mcna nfet_01v8_lvt wcn lcn
replica mcnb nfet_01v8_lvt wcn lcn
replica mp2 pfet_01v8 wp lp
replica mp1 pfet_01v8 wp lp
replica mcp2 pfet_01v8_lvt wcp lcp
replica mcp1 pfet_01v8_lvt wcp lcp
echo
echo ".control"
for vin in 0.55 0.85; do
  echo "alter vin dc = $vin"
  echo "op"
  echo "$devices" | while IFS=: read name d g s b; do set_replica "$name" "$d" "$g" "$s" "$b"; done
  echo "$devices" | while IFS=: read name d g s b; do alter_replica "$name"; done
  echo "op"
  echo "echo \"vin_v = $vin\""
  echo "let t = (v(vcn) - v(vin))*1000"
  echo "echo \"vcn_minus_vin_mv = \$&t\""
  echo "let t = v(xcore.a)"
  echo "echo \"node_a_v = \$&t\""
  echo "$devices" | while IFS=: read name d g s b; do
    case $name in
      mp*|mcp*) model=pfet_01v8; [ "${name#mcp}" != "$name" ] && model=pfet_01v8_lvt ;;
      *)        model=nfet_01v8_lvt ;;
    esac
    type=$(echo "$name" | sed 's/[0-9ab]*$//')
    echo "let vds = abs(\$v_${name}d - \$v_${name}s)"
    echo "let hr = (vds - abs(@m.x${name}.msky130_fd_pr__${model}[vdsat]))*1000"
    echo "echo \"${type}_mv = \$&hr\""
    echo "echo \"${name}_vds_v = \$&vds\""
  done
done
echo ".endc"
echo ".end"
} > "$deck"

cd "$SIGNOFF_DIR"
ngspice -b "$deck" > headroom.log 2>&1 || { cat headroom.log; exit 1; }

# a net name missing from the netlist is an ngspice error, not a figure
if grep -q "^Error" headroom.log; then cat headroom.log; echo "headroom.sh: ngspice error" >&2; exit 1; fi
n=$(grep -c -E "^(mn|mcn|mp|mcp)_mv = " headroom.log || true)
[ "$n" -eq 20 ] || { cat headroom.log; echo "headroom: $n of 20 figures printed" >&2; exit 1; }
grep -E "^[a-z0-9_]+ = " headroom.log
