# ---------------------------------------------------------------------------
# sv_core.tcl   Magic layout of the cascoded SV core
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Sizes, equal to the schematic's parameters (um)
# ---------------------------------------------------------------------------

set wf   5.5     ;# Mn1 to Mn4, one half-unit finger
set lf   1.1
set wcn  10      ;# Mcn pair
set lcn  0.3
set wp   20      ;# Mp1 and Mp2
set lp   0.2
set wcp  20      ;# Mcp pair
set lcp  0.5
set ws   1       ;# unit switch
set ls   0.15
set wssa 11      ;# sense switch Ssa, VIN to SO
set wssb 4       ;# sense switch Ssb, node B to SO
set wff  2       ;# Cff
set win  12      ;# Cin

set ncn  8       ;# fingers a side
set np   6
set ncp  8

# Mn rows, one name a half-unit finger, D a dummy
set row_upper {D Mn2 Mn4 Mn1 Mn3 Mn4 Mn2 D}
set row_lower {D Mn4 Mn2 Mn3 Mn1 Mn2 Mn4 D}

# switches in row order: name, drain, gate, source; the sense switches
# onto SO come last
set switches {
    S5   B    PH2  G1
    S1   VIN  PH1  G1
    S3a  B    PH1  G2
    S3b  B    PH1  G2
    S3c  B    PH1  G2
    S4a  VIN  PH1  G3
    S4b  VIN  PH1  G3
    S2   VIN  PH1  G4
    Ssb  B    PH2  SO
    Ssa  VIN  PH1  SO
}

# ---------------------------------------------------------------------------
# Pitches, wires and columns (um)
# ---------------------------------------------------------------------------

set pitch_mn    2.0     ;# Mn fingers, room for a gate stub between strips
set pitch_cn    1.6     ;# Mcn fingers
set pitch_sw    1.4     ;# unit switches
set pitch_cp    2.6     ;# Mcp finger pairs
set dummy_gap   0.5     ;# end dummies of the NMOS rows on their own diffusion
set bus_pitch   1.0
set bus_width   0.5
set trunk_width 0.6
set strip       0.23    ;# met1 over a diffusion contact, as the generator draws it
set ring_gap    1.2     ;# device or bus edge to the centre of a tap ring

# met3 trunks
set x_g2   -1.8
set x_g1   -0.6
set x_g3    0.6
set x_g4    1.8
set x_xb   -3.0
set x_xa    3.0
set x_yb   -4.0
set x_ya    4.0
set x_vin   6.3     ;# clear of the switch row, whose held sources would couple to VIN
set x_b   -11.0
set x_a    11.0
set x_vss  12.5
set x_vdd   9.0     ;# met2 links from the deep n-well ring to the PMOS ring
set gate_trunk [dict create G1 $x_g1 G2 $x_g2 G3 $x_g3 G4 $x_g4]
set net_trunk  [dict create A $x_a B $x_b YA $x_ya YB $x_yb XA $x_xa XB $x_xb]

set root [file normalize [file join [file dirname [info script]] ..]]
set gds  [file join $root build layout sv_core.gds]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hbus {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbus {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# the kit's contact of minimum size, centred on x, y
proc cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
               [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

# bounding box of one layer in the loaded cell
proc extent {layer} {
    select clear
    box values -100000 -100000 100000 100000
    select area $layer
    set values {}
    foreach value [select bbox] { lappend values [expr {$value * 0.005}] }
    select clear
    return $values
}

proc low {values}  { return [tcl::mathfunc::min {*}$values] }
proc high {values} { return [tcl::mathfunc::max {*}$values] }

# halfway between the two lowest values
proc midway {values} {
    lassign [lsort -real $values] first second
    return [expr {($first + $second) / 2.0}]
}

# y of every strap of one net
proc strap_ys {net straps} {
    set ys {}
    foreach {strap_net y} $straps {
        if {$strap_net eq $net} { lappend ys $y }
    }
    return $ys
}

# met3 trunk at x with via2 on every strap of its net
proc trunk {net x straps} {
    global trunk_width
    set ys [strap_ys $net $straps]
    foreach y $ys { cut via2 $x $y }
    vbus m3 $x [expr {[low $ys] - 0.4}] [expr {[high $ys] + 0.4}] $trunk_width
    return $ys
}

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

# Each generator cell is made once and measured: the centre of its gates,
# the pitch of its diffusion contacts and the offset of each finger's poly
# contact. Below L = 0.26 um the generator contacts a multi-finger device's
# gates on alternate sides, so the side is looked up finger by finger.
proc fet {model w l nf topc botc} {
    global top
    box values 0 0 0 0
    magic::gencell sky130::$model scratch w $w l $l nf $nf guard 0 \
        topc $topc botc $botc
    set def [instance list celldef scratch]
    select cell scratch
    delete
    load $def
    set gate_type [dict get {
        sky130_fd_pr__nfet_01v8_lvt  nfetlvt
        sky130_fd_pr__pfet_01v8      pfet
        sky130_fd_pr__pfet_01v8_lvt  pfetlvt
    } $model]
    set contact_type [expr {[string match *nfet* $model] ? "ndc" : "pdc"}]
    lassign [extent $gate_type]    gx1 gy1 gx2 gy2
    lassign [extent $contact_type] cx1 cy1 cx2 cy2
    lassign [extent pc]            px1 py1 px2 py2
    set cx    [expr {($gx1 + $gx2) / 2.0}]
    set cy    [expr {($gy1 + $gy2) / 2.0}]
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set sides {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]
        select clear
        box values [grid [expr {$x - $pitch / 2.0}]]um [grid $cy]um \
                   [grid [expr {$x + $pitch / 2.0}]]um [grid [expr {$py2 + 1}]]um
        select area pc
        lappend sides [expr {[select bbox] eq "0 0 1 1" ? "bottom" : "top"}]
    }
    select clear
    load $top
    return [dict create def $def w $w l $l nf $nf cx $cx cy $cy pitch $pitch \
        sides  $sides \
        top    [expr {$py2 - 0.085 - $cy}] \
        bottom [expr {$py1 + 0.085 - $cy}] \
        piece  [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]]
}

# y offset of the poly contact of finger i from the centre of the gates
proc gate_y {dev {i 0}} {
    return [dict get $dev [lindex [dict get $dev sides] $i]]
}

proc mim {side} {
    global top
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $side l $side
    set def [instance list celldef scratch]
    select cell scratch
    delete
    load $def
    set cap   [extent mimcap]
    set plate [extent m3]
    load $top
    return [list $def $cap $plate]
}

# place a device with the centre of its gates on x, y
proc place {dev x y} {
    box values 0 0 0 0
    getcell [dict get $dev def] child [grid [dict get $dev cx]]um \
        [grid [dict get $dev cy]]um parent [grid $x]um [grid $y]um
}

proc contact_x {dev x k} {
    return [expr {$x + ($k - [dict get $dev nf] / 2.0) * [dict get $dev pitch]}]
}

proc gate_x {dev x i} {
    return [expr {$x + ($i + 0.5 - [dict get $dev nf] / 2.0) * [dict get $dev pitch]}]
}

# ---------------------------------------------------------------------------
# Device wiring
# ---------------------------------------------------------------------------

# via1 from each diffusion strip to every strap of its net; nets names the
# contacts from left to right
proc strap_vias {dev x nets straps} {
    set k 0
    set previous -
    foreach net $nets {
        foreach y [strap_ys $net $straps] {
            set sx [contact_x $dev $x $k]
            cut via1 $sx $y
            # At L = 0.15 um the met1 pads of two such vias sit 0.12 um
            # apart, so neighbours of one net share theirs.
            if {$net eq $previous} {
                hbus m1 $y [contact_x $dev $x [expr {$k - 1}]] $sx 0.26
            }
        }
        set previous $net
        incr k
    }
}

# met2 strap across a row, carried on to its net's trunk where a narrow row
# leaves the trunk outside
proc strap {net y half width} {
    global net_trunk
    set x1 [expr {-$half}]
    set x2 $half
    if {[dict exists $net_trunk $net]} {
        set x  [dict get $net_trunk $net]
        set x1 [expr {min($x1, $x - 0.4)}]
        set x2 [expr {max($x2, $x + 0.4)}]
    }
    hbus m2 $y $x1 $x2 $width
}

# dummy gate to the outer diffusion strip beside it
proc tie_gate {dev x y i side} {
    global strip
    set gate_y [expr {$y + [gate_y $dev $i]}]
    set k      [expr {$side eq "left" ? $i : $i + 1}]
    set sx     [contact_x $dev $x $k]
    set end    [expr {$gate_y > $y ? $y + [dict get $dev w] / 2.0 - 0.1 \
                                   : $y - [dict get $dev w] / 2.0 + 0.1}]
    hbus m1 $gate_y [gate_x $dev $x $i] $sx $strip
    vbus m1 $sx $end $gate_y $strip
}

# contacts and met1 over a tap ring centred on x = 0
proc ring_metal {half y1 y2} {
    foreach y [list $y1 $y2] {
        hbus mcon $y [expr {-$half + 0.4}] [expr {$half - 0.4}] 0.17
        hbus m1   $y [expr {-$half - 0.2}] [expr {$half + 0.2}] 0.4
    }
    foreach x [list [expr {-$half}] $half] {
        vbus mcon $x [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] 0.17
        vbus m1   $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    }
}

# dummy on the p-well: both strips to the outer one, and that strip to a VBB
# tap row or ring, so that no junction of the dummy is biased
proc dummy_to_vbb {dev x y side tap_y} {
    global strip
    set n     [dict get $dev nf]
    set outer [expr {$side eq "left" ? 0 : $n}]
    set inner [expr {$side eq "left" ? $n : 0}]
    set ox    [contact_x $dev $x $outer]
    set ix    [contact_x $dev $x $inner]
    hbus m1 $y $ix $ox $strip
    set end [expr {$tap_y > $y ? $y + [dict get $dev w] / 2.0 - 0.1 \
                               : $y - [dict get $dev w] / 2.0 + 0.1}]
    vbus m1 $ox $end $tap_y $strip
    cut mcon $ox $tap_y
}

# gate contact straight to a bus
proc gate_stub {dev x y i bus_y} {
    set gx [gate_x $dev $x $i]
    vbus m1 $gx [expr {$y + [gate_y $dev $i]}] $bus_y 0.3
    cut via1 $gx $bus_y
}

# diffusion strip extended to a bus
proc strip_drop {dev x y k bus_y} {
    global strip
    set sx  [contact_x $dev $x $k]
    set end [expr {$bus_y < $y ? $y - [dict get $dev w] / 2.0 + 0.1 \
                               : $y + [dict get $dev w] / 2.0 - 0.1}]
    vbus m1 $sx $end $bus_y $strip
    cut via1 $sx $bus_y
}

# met1 bar across the gate contacts of two devices' fingers, on the side of
# the first
proc gate_bar {dev x1 first x2 last y} {
    global strip
    set gate_y [expr {$y + [gate_y $dev $first]}]
    set piece  [dict get $dev piece]
    hbus m1 $gate_y [expr {[gate_x $dev $x1 $first] - $piece}] \
                    [expr {[gate_x $dev $x2 $last] + $piece}] $strip
    return $gate_y
}

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

if {$np % 2 || $ncp % 2} {
    error "Mp and Mcp are drawn in finger pairs: np and ncp must be even"
}

set top sv_core
drc off
load $top -force
box values 0 0 0 0

set nmos  sky130_fd_pr__nfet_01v8_lvt
set nf_mp [expr {2 * $np + 2}]

set unit_upper [fet $nmos $wf $lf 1 1 0]
set unit_lower [fet $nmos $wf $lf 1 0 1]
set cascode_n  [fet $nmos $wcn $lcn 1 1 0]
set switch     [fet $nmos $ws $ls 1 1 0]
set sense_w    [dict create Ssa $wssa Ssb $wssb]
set sense_cell {}
dict for {name w} $sense_w { dict set sense_cell $name [fet $nmos $w $ls 1 1 0] }
set mirror     [fet sky130_fd_pr__pfet_01v8 $wp $lp $nf_mp 1 0]
set cascode_p  [fet sky130_fd_pr__pfet_01v8_lvt $wcp $lcp 2 1 0]
set dummy_p    [fet sky130_fd_pr__pfet_01v8_lvt $wcp $lcp 1 1 0]

# ---------------------------------------------------------------------------
# Mp row
# ---------------------------------------------------------------------------

# Mp is one generator cell of 2 np + 2 fingers. Neighbouring fingers share
# a drain, the pairs run A B B A along the row, and the outer two fingers
# are the dummies.
set mp_nets {VDD}
for {set k 1} {$k < $nf_mp} {incr k} {
    if {$k % 2} {
        lappend mp_nets VDD
    } else {
        set pair [expr {$k / 2 - 1}]
        lappend mp_nets [expr {(($pair + 1) / 2) % 2 ? "YB" : "YA"}]
    }
}
lappend mp_nets VDD

set y_mp    0.0
set mp_half [expr {[contact_x $mirror 0 $nf_mp] + 0.3}]
set mp_straps {}
foreach net {VDD YA VDD YB VDD} offset {-8 -4 0 4 8} {
    lappend mp_straps $net [expr {$y_mp + $offset * $wp / 20.0}]
}

place $mirror 0 $y_mp
strap_vias $mirror 0 $mp_nets $mp_straps
tie_gate $mirror 0 $y_mp 0 left
tie_gate $mirror 0 $y_mp [expr {$nf_mp - 1}] right

# one gate bar on each side that has contacts; bar y and last finger
set mp_bars {}
foreach side {top bottom} {
    set fingers [lsearch -all [lrange [dict get $mirror sides] 1 end-1] $side]
    if {[llength $fingers]} {
        set first [expr {[lindex $fingers 0] + 1}]
        set last  [expr {[lindex $fingers end] + 1}]
        lappend mp_bars [gate_bar $mirror 0 $first 0 $last $y_mp] $last
    }
}
set mp_low [expr {$y_mp - $wp / 2.0 - 0.13}]
foreach {y last} $mp_bars { set mp_low [expr {min($mp_low, $y - 0.3)}] }

# ---------------------------------------------------------------------------
# Mcp row
# ---------------------------------------------------------------------------

# finger pairs around a shared source, A B B A along the row
set y_mcp [expr {$y_mp + [dict get $mirror top] + 1.3 + $wcp / 2.0 + 0.13}]
set mcp_straps {}
foreach net {A YA VDD YB B} offset {-8 -4 0 4 8} {
    lappend mcp_straps $net [expr {$y_mcp + $offset * $wcp / 20.0}]
}

set pair_x {}
for {set j 0} {$j < $ncp} {incr j} {
    set x [expr {($j - ($ncp - 1) / 2.0) * $pitch_cp}]
    lappend pair_x $x
    place $cascode_p $x $y_mcp
    if {(($j + 1) / 2) % 2} {
        strap_vias $cascode_p $x {B YB B} $mcp_straps
    } else {
        strap_vias $cascode_p $x {A YA A} $mcp_straps
    }
}
set y_vcp [gate_bar $cascode_p [lindex $pair_x 0] 0 [lindex $pair_x end] 1 $y_mcp]

# end dummies, 0.28 um of diffusion spacing with some margin
set pair_edge [expr {[lindex $pair_x end] + [contact_x $cascode_p 0 2] + 0.2}]
set x_dummy   [expr {$pair_edge + 0.68 + [contact_x $dummy_p 0 1]}]
foreach x [list [expr {-$x_dummy}] $x_dummy] side {left right} {
    place $dummy_p $x $y_mcp
    strap_vias $dummy_p $x {VDD VDD} $mcp_straps
    tie_gate $dummy_p $x $y_mcp 0 $side
}

# ---------------------------------------------------------------------------
# PMOS straps, n-well and its taps on VDD
# ---------------------------------------------------------------------------

set pmos_half [expr {$x_dummy + [contact_x $dummy_p 0 1] + 0.3}]
set nring_x   [expr {$pmos_half + $ring_gap}]
set nring_y1  [expr {$mp_low - $ring_gap}]
set nring_y2  [expr {$y_vcp + 0.3 + $ring_gap}]

foreach {net y} $mp_straps {
    set half [expr {$net eq "VDD" ? $nring_x : $mp_half}]
    strap $net $y $half 1.0
}
foreach {net y} $mcp_straps {
    set half [expr {$net eq "VDD" ? $nring_x : $pmos_half}]
    strap $net $y $half 0.8
}

box values [grid -$nring_x]um [grid $nring_y1]um [grid $nring_x]um [grid $nring_y2]um
sky130::nwell_draw
ring_metal $nring_x $nring_y1 $nring_y2
foreach x [list [expr {-$nring_x}] $nring_x] {
    foreach y [strap_ys VDD [concat $mp_straps $mcp_straps]] {
        cut via1 $x $y
    }
}

trunk YA $x_ya [concat $mp_straps $mcp_straps]
trunk YB $x_yb [concat $mp_straps $mcp_straps]

# ---------------------------------------------------------------------------
# NMOS floorplan, inside the deep n-well
# ---------------------------------------------------------------------------

# The deep n-well keeps 4.5 um from the PMOS n-well (dnwell to nwell), and
# the p-tap ring 2 um inside the deep n-well edge clears its n-well ring.
set dnw_y1   [expr {$nring_y2 + 0.265 + 4.6}]
set pring_y1 [expr {$dnw_y1 + 2.0}]

# gate buses outside each Mn row, G1 next to the row
set lower_gate_bus {}
set y [expr {$pring_y1 + $ring_gap + $bus_width / 2.0}]
foreach net {G4 G2 G3 G1} {
    dict set lower_gate_bus $net $y
    set y [expr {$y + $bus_pitch}]
}
set y_lower [expr {$y - $bus_pitch + 1.1 - [gate_y $unit_lower]}]
set y_mcn   [expr {$y_lower + $wf / 2.0 + 1.0 + $wcn / 2.0}]
set y_vcn   [expr {$y_mcn + [gate_y $cascode_n]}]
set y_tap   [expr {$y_vcn + 0.8}]
set y_upper [expr {$y_tap + 0.75 + 0.13 + $wf / 2.0}]

set upper_gate_bus {}
set y [expr {$y_upper + [gate_y $unit_upper] + 1.1}]
foreach net {G1 G3 G2 G4} {
    dict set upper_gate_bus $net $y
    set y [expr {$y + $bus_pitch}]
}

set lower_straps [list XB [expr {$y_lower - 1.2}] VSS $y_lower XA [expr {$y_lower + 1.2}]]
set upper_straps [list XA [expr {$y_upper - 1.2}] VSS $y_upper XB [expr {$y_upper + 1.2}]]
set mcn_straps {}
foreach net {A XA VSS XB B} offset {-4 -2 0 2 4} {
    lappend mcn_straps $net [expr {$y_mcn + $offset * $wcn / 10.0}]
}
set n_straps [concat $lower_straps $mcn_straps $upper_straps]

set mn_half  [expr {(([llength $row_upper] - 1) / 2.0) * $pitch_mn + $lf / 2.0 + 0.29 + $dummy_gap}]
set mcn_n    [expr {2 * $ncn + 2}]
set mcn_half [expr {(($mcn_n - 1) / 2.0) * $pitch_cn + $lcn / 2.0 + 0.3 + $dummy_gap}]

# ---------------------------------------------------------------------------
# Mn rows
# ---------------------------------------------------------------------------

proc mn_row {dev names y straps gate_bus tap_y} {
    global pitch_mn dummy_gap
    set n [llength $names]
    set i 0
    foreach name $names {
        set x [expr {($i - ($n - 1) / 2.0) * $pitch_mn}]
        if {$i == 0}      { set x [expr {$x - $dummy_gap}] }
        if {$i == $n - 1} { set x [expr {$x + $dummy_gap}] }
        place $dev $x $y
        switch $name {
            D   { set nets {} }
            Mn1 -
            Mn2 { set nets {XB VSS} }
            Mn3 -
            Mn4 { set nets {XA VSS} }
        }
        strap_vias $dev $x $nets $straps
        if {$name eq "D"} {
            set side [expr {$i == 0 ? "left" : "right"}]
            tie_gate $dev $x $y 0 $side
            dummy_to_vbb $dev $x $y $side $tap_y
        } else {
            set gate [dict get {Mn1 G1 Mn2 G2 Mn3 G3 Mn4 G4} $name]
            gate_stub $dev $x $y 0 [dict get $gate_bus $gate]
        }
        incr i
    }
}

mn_row $unit_lower $row_lower $y_lower $lower_straps $lower_gate_bus $pring_y1
mn_row $unit_upper $row_upper $y_upper $upper_straps $upper_gate_bus $y_tap

foreach bus [list $lower_gate_bus $upper_gate_bus] {
    dict for {net y} $bus {
        hbus m2 $y [expr {-$mn_half}] $mn_half $bus_width
        cut via2 [dict get $gate_trunk $net] $y
    }
}
foreach {net y} [concat $lower_straps $upper_straps] {
    set half [expr {$net eq "VSS" ? $x_vss + 0.3 : $mn_half}]
    strap $net $y $half $bus_width
}

# ---------------------------------------------------------------------------
# Mcn row
# ---------------------------------------------------------------------------

# one orientation, A B B A along the row, a dummy at each end
for {set i 0} {$i < $mcn_n} {incr i} {
    set x [expr {($i - ($mcn_n - 1) / 2.0) * $pitch_cn}]
    if {$i == 0}          { set x [expr {$x - $dummy_gap}] }
    if {$i == $mcn_n - 1} { set x [expr {$x + $dummy_gap}] }
    place $cascode_n $x $y_mcn
    if {$i == 0 || $i == $mcn_n - 1} {
        set side [expr {$i == 0 ? "left" : "right"}]
        tie_gate $cascode_n $x $y_mcn 0 $side
        dummy_to_vbb $cascode_n $x $y_mcn $side $y_tap
    } elseif {($i / 2) % 2} {
        strap_vias $cascode_n $x {B XB} $mcn_straps
    } else {
        strap_vias $cascode_n $x {A XA} $mcn_straps
    }
}
set x_first [expr {(1 - ($mcn_n - 1) / 2.0) * $pitch_cn}]
gate_bar $cascode_n $x_first 0 [expr {-$x_first}] 0 $y_mcn
foreach {net y} $mcn_straps {
    strap $net $y $mcn_half $bus_width
}

set xa_ys [trunk XA $x_xa $n_straps]
set xb_ys [trunk XB $x_xb $n_straps]

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

# One row above the upper gate buses. VIN meets its drains on a strap across
# the devices, so that no held source runs beside a VIN drain outside them.
# Node B drains and the sources drop to buses below.
set switch_bus {}
set y [expr {[dict get $upper_gate_bus G4] + 1.5}]
foreach net {G4 G3 G2 G1} {
    dict set switch_bus $net $y
    set y [expr {$y + $bus_pitch}]
}
set y_sw    [expr {$y - $bus_pitch + 1.4 + $ws / 2.0}]
set y_ph1   [expr {$y_sw + [gate_y $switch] + 1.1}]
set y_ph2   [expr {$y_ph1 + $bus_pitch}]
set y_b     [expr {$y_sw - $ws / 2.0 - 0.55}]
set y_so    [expr {$y_b - $bus_pitch}]
set sw_straps [list VIN $y_sw B $y_b SO $y_so]

set n_unit 0
foreach {name drain gate source} $switches {
    if {$source ne "SO"} { incr n_unit }
}
set sw_half [expr {($n_unit - 1) / 2.0 * $pitch_sw + 0.6}]

# The sense switches stand beyond the VIN riser, level with the unit
# switches on their gate side, and face each other across SO. Their own
# strap keeps SO off the held gate buses.
set unit  0
set k     0
set b_end [expr {-$sw_half}]
set so_xs {}
foreach {name drain gate source} $switches {
    set y_gate [expr {$gate eq "PH1" ? $y_ph1 : $y_ph2}]
    if {$source eq "SO"} {
        set x [expr {$x_vin + ($k + 1) * $pitch_sw}]
        set nets [expr {$k % 2 ? [list $source $drain] : [list $drain $source]}]
        set sense   [dict get $sense_cell $name]
        set y_sense [expr {$y_sw + ($ws - [dict get $sense_w $name]) / 2.0}]
        place $sense $x $y_sense
        foreach net $nets contact {0 1} {
            strip_drop $sense $x $y_sense $contact [strap_ys $net $sw_straps]
            if {$net eq "B"}  { set b_end [expr {max($b_end, [contact_x $sense $x $contact])}] }
            if {$net eq "SO"} { lappend so_xs [contact_x $sense $x $contact] }
        }
        gate_stub $sense $x $y_sense 0 $y_gate
        set sw_right [expr {[contact_x $sense $x 1] + 0.3}]
        incr k
    } else {
        set x [expr {($unit - ($n_unit - 1) / 2.0) * $pitch_sw}]
        place $switch $x $y_sw
        if {$drain eq "VIN"} {
            strap_vias $switch $x {VIN -} $sw_straps
        } else {
            strip_drop $switch $x $y_sw 0 $y_b
            set b_end [expr {max($b_end, [contact_x $switch $x 0])}]
        }
        strip_drop $switch $x $y_sw 1 [dict get $switch_bus $source]
        gate_stub $switch $x $y_sw 0 $y_gate
        incr unit
    }
}

dict for {net y} $switch_bus {
    hbus m2 $y [expr {-$sw_half}] $sw_half $bus_width
    cut via2 [dict get $gate_trunk $net] $y
}
hbus m2 $y_sw  [expr {-$sw_half}] [expr {max($sw_right, $x_vin + 0.4)}] $bus_width
hbus m2 $y_b   [expr {$x_b - 0.4}] [expr {max($sw_half, $b_end + 0.3)}] $bus_width
hbus m2 $y_so  [expr {[low $so_xs] - 0.3}] [expr {[high $so_xs] + 0.3}] $bus_width
hbus m2 $y_ph1 [expr {-$sw_half}] $sw_right $bus_width
hbus m2 $y_ph2 [expr {-$sw_half}] $sw_right $bus_width

foreach net {G1 G2 G3 G4} {
    vbus m3 [dict get $gate_trunk $net] [expr {[dict get $lower_gate_bus $net] - 0.4}] \
        [expr {[dict get $switch_bus $net] + 0.9}] $trunk_width
}

# ---------------------------------------------------------------------------
# Isolated p-well: p-tap ring on VBB inside the deep n-well
# ---------------------------------------------------------------------------

set pring_x  [expr {$mcn_half + $ring_gap}]
set pring_y2 [expr {$y_ph2 + $bus_width / 2.0 + $ring_gap}]
box values [grid -$pring_x]um [grid $pring_y1]um [grid $pring_x]um [grid $pring_y2]um
sky130::subconn_guard_draw
hbus mcon $pring_y1 [expr {-$pring_x + 0.4}] [expr {$pring_x - 0.4}] 0.17
hbus m1   $pring_y1 [expr {-$pring_x - 0.2}] [expr {$pring_x + 0.2}] 0.4

# Every n-diffusion in the deep n-well needs a p-tap within 15 um (LU.2.1),
# so a tap row crosses the well between the Mcn pair and the upper Mn row.
box values [grid [expr {-$pring_x + 0.6}]]um [grid [expr {$y_tap - 0.085}]]um \
           [grid [expr {$pring_x - 0.6}]]um [grid [expr {$y_tap + 0.085}]]um
sky130::subconn_draw
hbus li  $y_tap [expr {-$pring_x}] $pring_x 0.17
hbus psd $y_tap [expr {-$pring_x}] $pring_x 0.41

set dnw_x  [expr {$pring_x + 2.0}]
set dnw_y2 [expr {$pring_y2 + 2.0}]
box values [grid -$dnw_x]um [grid $dnw_y1]um [grid $dnw_x]um [grid $dnw_y2]um
sky130::deep_nwell_draw
set y_dring [expr {$dnw_y1 - 0.03}]
hbus mcon $y_dring [expr {-$dnw_x + 0.4}] [expr {$dnw_x - 0.4}] 0.17
hbus m1   $y_dring [expr {-$dnw_x - 0.2}] [expr {$dnw_x + 0.2}] 0.4

foreach x [list [expr {-$x_vdd}] $x_vdd] {
    vbus m2 $x [expr {$nring_y2 - 0.3}] [expr {$y_dring + 0.3}] 1.0
    cut via1 $x $nring_y2
    cut via1 $x $y_dring
}

# ---------------------------------------------------------------------------
# Node A and node B
# ---------------------------------------------------------------------------

# A: Mcn_A and Mcp_2 drains, and the Mp gates through met2
set a_ys [trunk A $x_a [concat $mcn_straps $mcp_straps]]
set bar_ys {}
foreach {y last} $mp_bars {
    set x_end [gate_x $mirror 0 $last]
    cut via1 $x_end $y
    hbus m2 $y $x_end [expr {$x_a + 0.3}] 0.5
    cut via2 $x_a $y
    lappend bar_ys $y
}
vbus m3 $x_a [expr {[low $bar_ys] - 0.4}] [low $a_ys] $trunk_width

# B: Mcn_B and Mcp_1 drains, and the S3, S5 and Ssb drains
set b_ys [trunk B $x_b [concat $mcn_straps $mcp_straps $sw_straps]]

# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------

# Cff, mirrored so that its bottom-plate contact faces the node B trunk, with
# its top plate to G1 on met4
lassign [mim $wff] cff_def cff_cap cff_plate
set x_cff [expr {-$sw_half - 1.5}]
set y_cff [dict get $switch_bus G1]
box values 0 0 0 0
getcell $cff_def h child 0 0 parent [grid $x_cff]um [grid $y_cff]um
set cff_left   [expr {$x_cff - [lindex $cff_plate 2]}]
set cff_centre [expr {$x_cff - ([lindex $cff_cap 0] + [lindex $cff_cap 2]) / 2.0}]
hbus m3 $y_cff $x_b [expr {$cff_left + 0.2}] 1.0
hbus m4 $y_cff $cff_centre [expr {$x_g1 + 0.3}] 0.6
cut via3 $x_g1 [expr {$y_cff + 0.5}]
vbus m4 $x_g1 $y_cff [expr {$y_cff + 0.7}] 0.6

# Cin over the top of the deep n-well, bottom plate on VSS, top plate on VIN
lassign [mim $win] cin_def cin_cap cin_plate
set x_cin [expr {$x_vin + 1.5 - ([lindex $cin_cap 0] + $win)}]
set y_cin [expr {$dnw_y2 + 0.4 - [lindex $cin_plate 1]}]
box values 0 0 0 0
getcell $cin_def child 0 0 parent [grid $x_cin]um [grid $y_cin]um
set cin_bottom [expr {$y_cin + [lindex $cin_plate 1]}]
set cin_top    [expr {$y_cin + [lindex $cin_plate 3]}]

# The VIN riser stops 1.4 um short of the bottom plate (capm.11, capm.2b)
# and reaches the top plate on met4.
set y_vin $y_sw
cut via2 $x_vin $y_vin
vbus m3 $x_vin [expr {$y_vin - 0.4}] [expr {$cin_bottom - 1.4}] $trunk_width
cut via3 $x_vin [expr {$cin_bottom - 1.7}]
vbus m4 $x_vin [expr {$cin_bottom - 2.0}] [expr {$cin_bottom + 2.0}] 0.6

# ---------------------------------------------------------------------------
# VSS: trunks, Cin's bottom plate and the substrate tap ring
# ---------------------------------------------------------------------------

set sub_x  [expr {$dnw_x + 0.4 + 1.5}]
set sub_y1 [expr {$nring_y1 - 0.265 - 1.5}]
set sub_y2 [expr {$cin_top + 1.2}]

foreach x [list [expr {-$x_vss}] $x_vss] {
    foreach y [strap_ys VSS $n_straps] { cut via2 $x $y }
    vbus m3 $x [expr {[low [strap_ys VSS $n_straps]] - 0.4}] $sub_y2 $trunk_width
    cut via2 $x $sub_y2
    cut via1 $x $sub_y2
    set plate_edge [expr {$x < 0 ? [lindex $cin_plate 0] + 0.2 : [lindex $cin_plate 2] - 0.2}]
    hbus m3 [expr {($cin_bottom + $cin_top) / 2.0}] $x [expr {$x_cin + $plate_edge}] 1.0
}

box values [grid -$sub_x]um [grid $sub_y1]um [grid $sub_x]um [grid $sub_y2]um
sky130::subconn_guard_draw
ring_metal $sub_x $sub_y1 $sub_y2

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# Labels sit on bare metal: Magic moves a label that lands on a contact.
proc net_label {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

set port_index 0
proc pin {name layer x y} {
    global port_index
    net_label $name $layer $x $y
    port make [incr port_index]
}

pin VDD  m1  [expr {-$nring_x}]       $nring_y1
pin VSS  m1  [expr {-$sub_x}]         $sub_y1
pin VIN  m2  [expr {-$sw_half + 0.3}] $y_vin
pin PH1  m2  [expr {-$sw_half + 0.3}] $y_ph1
pin PH2  m2  [expr {-$sw_half + 0.3}] $y_ph2
pin VCN  m1  0                        $y_vcn
pin VCP  m1  0                        $y_vcp
pin VBB  m1  [expr {-$pring_x}]       $pring_y1
pin SO   m2  [midway $so_xs]          $y_so

# internal nets, which the benches probe by name in the extracted netlist
net_label B   m3  $x_b   [midway $b_ys]
net_label A   m3  $x_a   [midway $a_ys]
net_label XA  m3  $x_xa  [midway $xa_ys]
net_label XB  m3  $x_xb  [midway $xb_ys]
foreach net {G1 G2 G3 G4} {
    set ys [list [dict get $lower_gate_bus $net] [dict get $upper_gate_bus $net]]
    net_label $net m3 [dict get $gate_trunk $net] [midway $ys]
}

# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------

select top cell
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
