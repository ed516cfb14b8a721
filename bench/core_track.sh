# ---------------------------------------------------------------------------
# core_track.sh   shared part of the command benches on the core in track
# ---------------------------------------------------------------------------
# Sourced by track_offset.sh and headroom.sh, with root set to the project.

# a size of cells/sv_core.spice, written into a deck as a number: the
# extracted netlist gives literal sizes, and a kit finger whose sizes come
# through parameters does not evaluate as the extracted device does
size() {
  v=$(sed -n "s/^\.param  *$1  *= *\([0-9.][0-9.]*\).*/\1/p" "$root/cells/sv_core.spice")
  [ -n "$v" ] || { echo "no .param $1 in cells/sv_core.spice" >&2; exit 1; }
  echo "$v"
}

# title, kit and cells, then the core held in track at VIN with its bias,
# buffer and a comparator-sized load: core_in_track TITLE VIN
core_in_track() {
  cat <<DECK
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/cells/sv_bias.spice
.include $root/cells/sv_buffer.spice

* supplies, input and a static track phase
Vdd    vdd   0     {vdd}
Vin    vin   0     $2
Vph1   ph1   0     {vdd}
Vph2   ph2   0     0

* core with its bias and buffer
Xcore    vdd 0 vin ph1 ph2 vcn vcp vbb so         sv_core
Xbias    vdd 0 vbp vcp vbn vbb                    sv_bias
Xbuffer  vdd 0 so vbp vbn vout vcn                sv_buffer
XCload   vout 0  sky130_fd_pr__cap_mim_m3_1  w=7 l=7
DECK
}
