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
set wff  2       ;# Cff, G1 to node B
set wso  6.2     ;# Cso, G1 to SO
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
    S5a  B    PH2  G1
    S5b  B    PH2  G1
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
# Floorplan
# ---------------------------------------------------------------------------

# The PMOS well stands left of the deep n-well. The mirror is its lower row
# and the Mcp pair its upper row, Mcp1 on the side of the deep n-well. The
# NMOS column rises from McnA through the two Mn rows to McnB and the
# switches, so that McnB, Mcp1 and the switch drains meet at one level
# beside the deep n-well's edge, and McnA's drain runs level with the
# mirror. G1, node B, the sense switches and Cff sit on the left of the
# column, the held gates G2 to G4 on the right, and each Mn row keeps a VSS
# line between its G1 bus and the others.

# ---------------------------------------------------------------------------
# Pitches, wires and columns (um)
# ---------------------------------------------------------------------------

set pitch_mn    2.0     ;# Mn fingers, room for a gate stub between strips
set pitch_sw    1.4     ;# unit switches
set gap_cp      1.6     ;# Mcp2 to Mcp1, diffusion to diffusion with room for their gate heads
set dummy_gap   0.5     ;# end dummies of the Mn rows on their own diffusion
set bus_pitch   1.0
set bus_width   0.5
set trunk_width 0.6
set strip       0.23    ;# met1 over a diffusion contact, as the generator draws it
set ring_gap    1.2     ;# device or bus edge to the centre of a tap ring
set strap_off   1.0     ;# cascode straps, drain above and source below the centre

# met3 trunks in the NMOS column
set x_b    -6.4     ;# 2.4 um from G1's trunk
set x_g1   -4.0
set x_xb   -1.2
set x_xa    1.2
set x_g2   10.6     ;# held gates 1.6 um apart
set x_g3   12.2
set x_g4   13.8
set x_vss  15.4
set gate_trunk [dict create G1 $x_g1 G2 $x_g2 G3 $x_g3 G4 $x_g4]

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
    lassign [lsort -real -unique $values] first second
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
# With vias 0 the strips stay on li, and strap_vias puts an mcon under each
# via1, so that no metal of neighbouring strips runs side by side.
proc fet {model w l nf topc botc {vias 100}} {
    global top
    box values 0 0 0 0
    magic::gencell sky130::$model scratch w $w l $l nf $nf guard 0 \
        topc $topc botc $botc viasrc $vias viadrn $vias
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
        li_only [expr {$vias == 0}] \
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
            if {[dict get $dev li_only]} { cut mcon $sx $y }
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

# met2 strap from x1 to x2, carried on to its net's trunk where the trunk
# stands outside
proc strap {net y x1 x2 width} {
    global net_trunk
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

# contacts and met1 over a tap ring
proc ring_metal {x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        hbus mcon $y [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] 0.17
        hbus m1   $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.4
    }
    foreach x [list $x1 $x2] {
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

if {$np % 2} {
    error "Mp is drawn in finger pairs: np must be even"
}

set top sv_core
drc off
load $top -force
box values 0 0 0 0

set nmos  sky130_fd_pr__nfet_01v8_lvt
set nf_mp [expr {2 * $np + 2}]

# Mn fingers keep their strips on li, so that the X drains do not run in
# metal beside the next finger's VSS source; the dummies keep full metal
# for their ties.
set unit_upper  [fet $nmos $wf $lf 1 1 0 0]
set unit_lower  [fet $nmos $wf $lf 1 0 1 0]
set dummy_upper [fet $nmos $wf $lf 1 1 0]
set dummy_lower [fet $nmos $wf $lf 1 0 1]
set switch     [fet $nmos $ws $ls 1 1 0]
set sense_w    [dict create Ssa $wssa Ssb $wssb]
set sense_cell {}
dict for {name w} $sense_w { dict set sense_cell $name [fet $nmos $w $ls 1 1 0] }
set mirror     [fet sky130_fd_pr__pfet_01v8 $wp $lp $nf_mp 1 0]

# The cascodes are one generator cell a side with shared diffusion, so that
# node A and node B each have ncn / 2 and ncp / 2 drain strips, and their
# strips stay on li with one strap a net across the middle: about 25 ohm a
# net in series, against about 1 kohm of 1/gm. They carry no matched
# current, so they have no dummies.
set cascode_n  [fet $nmos $wcn $lcn $ncn 1 0 0]
set cascode_p  [fet sky130_fd_pr__pfet_01v8_lvt $wcp $lcp $ncp 1 0 0]
foreach dev [list $cascode_n $cascode_p] {
    if {[lsearch -exact [dict get $dev sides] bottom] >= 0} {
        error "cascode gates are expected to be contacted on top only"
    }
}

# strip nets of a cascode cell, source strips at both ends
proc cascode_nets {source drain n} {
    set nets {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return $nets
}

# ---------------------------------------------------------------------------
# NMOS column: McnA, the Mn rows with their gate buses, McnB
# ---------------------------------------------------------------------------

# The column rises from McnA through the two Mn rows to McnB, so that each
# X node runs only from its cascode to the rows next to it, and the gate
# trunks only from the rows to the switches above McnB. Each cascode is one
# cell of ncn fingers centred on the column.
set pring_y1 0.0
set mn_half  [expr {(([llength $row_upper] - 1) / 2.0) * $pitch_mn + $lf / 2.0 + 0.29 + $dummy_gap}]
set pring_x1 [expr {-$mn_half - $ring_gap}]
set pring_x2 [expr {$x_vss + 0.3 + $ring_gap}]

set mcn_reach [expr {[contact_x $cascode_n 0 $ncn] + 0.3}]
set y_mcna [expr {$pring_y1 + $ring_gap + 0.6 + $wcn / 2.0 + 0.13}]
set y_vcna [expr {$y_mcna + [gate_y $cascode_n]}]

# gate buses outside each Mn row, G1 next to the row and a VSS shield
# between G1 and the held gates
set lower_gate_bus {}
set y [expr {$y_vcna + 0.3 + 1.0 + $bus_width / 2.0}]
foreach net {G4 G2 G3 shield G1} {
    dict set lower_gate_bus $net $y
    set y [expr {$y + $bus_pitch}]
}
set y_lower [expr {$y - $bus_pitch + 1.1 - [gate_y $unit_lower]}]
set y_t1    [expr {$y_lower + $wf / 2.0 + 0.88}]
set y_upper [expr {$y_t1 + 0.88 + $wf / 2.0}]

set upper_gate_bus {}
set y [expr {$y_upper + [gate_y $unit_upper] + 1.1}]
foreach net {G1 shield G3 G2 G4} {
    dict set upper_gate_bus $net $y
    set y [expr {$y + $bus_pitch}]
}
set y_bus_top [expr {$y - $bus_pitch}]
set y_mcnb [expr {$y_bus_top + $bus_width / 2.0 + 1.0 + $wcn / 2.0 + 0.13}]
set y_vcnb [expr {$y_mcnb + [gate_y $cascode_n]}]

set lower_straps [list XB [expr {$y_lower - 1.2}] VSS $y_lower XA [expr {$y_lower + 1.2}]]
set upper_straps [list XA [expr {$y_upper - 1.2}] VSS $y_upper XB [expr {$y_upper + 1.2}]]

proc mn_row {unit dummy names y straps gate_bus tap_y} {
    global pitch_mn dummy_gap
    set n [llength $names]
    set i 0
    foreach name $names {
        set x [expr {($i - ($n - 1) / 2.0) * $pitch_mn}]
        if {$i == 0}      { set x [expr {$x - $dummy_gap}] }
        if {$i == $n - 1} { set x [expr {$x + $dummy_gap}] }
        set dev [expr {$name eq "D" ? $dummy : $unit}]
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

set net_trunk [dict create XA $x_xa XB $x_xb]

mn_row $unit_lower $dummy_lower $row_lower $y_lower $lower_straps $lower_gate_bus $y_t1
mn_row $unit_upper $dummy_upper $row_upper $y_upper $upper_straps $upper_gate_bus $y_t1

# G1 buses end at the G1 trunk inside the row, the held gates' buses reach
# their trunks on the right and the VSS lines the VSS trunk
foreach bus [list $lower_gate_bus $upper_gate_bus] {
    dict for {net y} $bus {
        if {$net eq "shield"} {
            hbus m2 $y [expr {-$mn_half}] [expr {$x_vss + 0.3}] $bus_width
            cut via2 $x_vss $y
        } else {
            set x_trunk [dict get $gate_trunk $net]
            hbus m2 $y [expr {-$mn_half}] [expr {max($mn_half, $x_trunk + 0.4)}] $bus_width
            cut via2 $x_trunk $y
        }
    }
}
foreach {net y} [concat $lower_straps $upper_straps] {
    set x2 [expr {$net eq "VSS" ? $x_vss + 0.3 : $mn_half}]
    strap $net $y [expr {-$mn_half}] $x2 $bus_width
}

# ---------------------------------------------------------------------------
# NMOS column: McnA and McnB
# ---------------------------------------------------------------------------

set mcna_straps [list A [expr {$y_mcna + $strap_off}] XA [expr {$y_mcna - $strap_off}]]
set mcnb_straps [list B [expr {$y_mcnb + $strap_off}] XB [expr {$y_mcnb - $strap_off}]]

foreach y [list $y_mcna $y_mcnb] straps [list $mcna_straps $mcnb_straps] \
        side {A B} {
    place $cascode_n 0 $y
    strap_vias $cascode_n 0 [cascode_nets X$side $side $ncn] $straps
    gate_bar $cascode_n 0 0 0 [expr {$ncn - 1}] $y
}

# VCN: the two gate bars joined on met3 past the Mn rows
set x_vcn [expr {$mcn_reach + 0.4}]
foreach y [list $y_vcna $y_vcnb] {
    hbus m1 $y [gate_x $cascode_n 0 [expr {$ncn - 1}]] [expr {$x_vcn + 0.15}] $strip
    cut via1 $x_vcn $y
    cut via2 $x_vcn $y
}
vbus m3 $x_vcn [expr {$y_vcna - 0.3}] [expr {$y_vcnb + 0.3}] $trunk_width

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

# One row above McnB. VIN meets its drains on a strap across the devices,
# so that no held source runs beside a VIN drain outside them. Node B drains
# and the sources drop to buses below: G1's reaches left to its trunk, the
# held gates' right to theirs.
set switch_bus {}
set y [expr {$y_vcnb + 0.3 + 1.0 + $bus_width / 2.0}]
foreach net {G4 G2 G3 G1} {
    dict set switch_bus $net $y
    set y [expr {$y + $bus_pitch}]
}
set y_sw    [expr {$y - $bus_pitch + 1.4 + $ws / 2.0}]
set y_ph1   [expr {$y_sw + [gate_y $switch] + 1.1}]
set y_ph2   [expr {$y_ph1 + $bus_pitch}]
set y_b     [expr {$y_sw - $ws / 2.0 - 0.55}]
set y_so    [dict get $switch_bus G1]
set sw_straps [list VIN $y_sw B $y_b SO $y_so]

set n_unit 0
foreach {name drain gate source} $switches {
    if {$source ne "SO"} { incr n_unit }
}
set sw_half [expr {($n_unit - 1) / 2.0 * $pitch_sw + 0.6}]

# VIN riser clear of the switch row, whose held sources would couple to VIN
set x_vin   [expr {$sw_half + 0.7}]

# The sense switches stand left of the unit row, level with the unit
# switches on their gate side, Ssb's node B drain next to S5 and the two SO
# strips facing each other. SO has its own short strap, left of G1's bus,
# and meets Cso beyond them.
set unit    0
set k       0
set b_end   [expr {-$sw_half}]
set so_xs   {}
set source_xs {}
set x_sense [expr {-($n_unit - 1) / 2.0 * $pitch_sw - $pitch_sw - 0.2}]
foreach {name drain gate source} $switches {
    set y_gate [expr {$gate eq "PH1" ? $y_ph1 : $y_ph2}]
    if {$source eq "SO"} {
        set x [expr {$x_sense - $k * $pitch_sw}]
        set nets [expr {$k % 2 ? [list $drain $source] : [list $source $drain]}]
        set sense   [dict get $sense_cell $name]
        set y_sense [expr {$y_sw + ($ws - [dict get $sense_w $name]) / 2.0}]
        place $sense $x $y_sense
        foreach net $nets contact {0 1} {
            strip_drop $sense $x $y_sense $contact [strap_ys $net $sw_straps]
            if {$net eq "B"}  { set b_start [contact_x $sense $x $contact] }
            if {$net eq "SO"} { lappend so_xs [contact_x $sense $x $contact] }
        }
        gate_stub $sense $x $y_sense 0 $y_gate
        set sw_left [expr {[contact_x $sense $x 0] - 0.3}]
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
        set sx [contact_x $switch $x 1]
        strip_drop $switch $x $y_sw 1 [dict get $switch_bus $source]
        dict lappend source_xs $source $sx
        gate_stub $switch $x $y_sw 0 $y_gate
        incr unit
    }
}

dict for {net y} $switch_bus {
    set xs [dict get $source_xs $net]
    set x_trunk [dict get $gate_trunk $net]
    hbus m2 $y [expr {min([low $xs] - 0.3, $x_trunk - 0.4)}] \
               [expr {max([high $xs] + 0.3, $x_trunk + 0.4)}] $bus_width
    cut via2 $x_trunk $y
}
hbus m2 $y_sw  $sw_left [expr {$x_vin + 0.4}] $bus_width
hbus m2 $y_b   [expr {min($x_b - 0.4, $b_start - 0.3)}] [expr {max($sw_half, $b_end + 0.3)}] $bus_width
hbus m2 $y_ph1 $sw_left $sw_half $bus_width
hbus m2 $y_ph2 $sw_left $sw_half $bus_width

foreach net {G1 G2 G3 G4} {
    vbus m3 [dict get $gate_trunk $net] [expr {[dict get $lower_gate_bus $net] - 0.4}] \
        [expr {[dict get $switch_bus $net] + 0.4}] $trunk_width
}

# ---------------------------------------------------------------------------
# Isolated p-well: p-tap ring on VBB inside the deep n-well
# ---------------------------------------------------------------------------

set pring_y2 [expr {$y_ph2 + $bus_width / 2.0 + $ring_gap}]

# The ring's left side clears the sense switches, which move out when the
# switch row widens.
set pring_x1 [expr {min($pring_x1, $sw_left - 0.42)}]
box values [grid $pring_x1]um [grid $pring_y1]um [grid $pring_x2]um [grid $pring_y2]um
sky130::subconn_guard_draw
hbus mcon $pring_y1 [expr {$pring_x1 + 0.4}] [expr {$pring_x2 - 0.4}] 0.17
hbus m1   $pring_y1 [expr {$pring_x1 - 0.2}] [expr {$pring_x2 + 0.2}] 0.4

# A tap row between the Mn rows takes the dummies' ties. Every n-diffusion
# of the column lies within 15 um of the ring's sides or this row (LU.2.1).
foreach y_tap [list $y_t1] {
    box values [grid [expr {$pring_x1 + 0.6}]]um [grid [expr {$y_tap - 0.085}]]um \
               [grid [expr {$pring_x2 - 0.6}]]um [grid [expr {$y_tap + 0.085}]]um
    sky130::subconn_draw
    hbus li  $y_tap $pring_x1 $pring_x2 0.17
    hbus psd $y_tap $pring_x1 $pring_x2 0.41
}

set dnw_x1 [expr {$pring_x1 - 2.0}]
set dnw_x2 [expr {$pring_x2 + 2.0}]
set dnw_y1 [expr {$pring_y1 - 2.0}]
set dnw_y2 [expr {$pring_y2 + 2.0}]
box values [grid $dnw_x1]um [grid $dnw_y1]um [grid $dnw_x2]um [grid $dnw_y2]um
sky130::deep_nwell_draw
set x_dring [expr {$dnw_x1 - 0.03}]
vbus mcon $x_dring [expr {$dnw_y1 + 0.4}] [expr {$dnw_y2 - 0.4}] 0.17
vbus m1   $x_dring [expr {$dnw_y1 - 0.2}] [expr {$dnw_y2 + 0.2}] 0.4

# ---------------------------------------------------------------------------
# PMOS well: mirror row and Mcp row
# ---------------------------------------------------------------------------

# The deep n-well keeps 4.5 um from the PMOS n-well (dnwell to nwell). The
# Mcp row's drain straps sit level with McnB's.
set mcp_span  [expr {[contact_x $cascode_p 0 $ncp] - [contact_x $cascode_p 0 0]}]
set x_pitch_cp [expr {$mcp_span + $gap_cp}]
set pmos_half [expr {$x_pitch_cp / 2.0 + $mcp_span / 2.0 + 0.3}]
set nring_x2  [expr {$dnw_x1 - 4.6 - 0.265}]
set x_pc      [expr {$nring_x2 - $ring_gap - $pmos_half}]
set nring_x1  [expr {$x_pc - $pmos_half - $ring_gap}]
set x_cp2     [expr {$x_pc - $x_pitch_cp / 2.0}]
set x_cp1     [expr {$x_pc + $x_pitch_cp / 2.0}]
set x_a       [expr {($nring_x2 + 0.265 + $dnw_x1 - 0.4) / 2.0}]
set x_ya      [expr {$x_pc - 5.5}]
set x_yb      [expr {$x_pc + 5.5}]
set x_alink   [expr {$x_pc - 2.0}]
dict set net_trunk A  $x_a
dict set net_trunk B  $x_b
dict set net_trunk YA $x_ya
dict set net_trunk YB $x_yb

set y_mcp [expr {$y_mcnb}]
set y_mp  [expr {$y_mcp - ([dict get $mirror top] + 1.3 + $wcp / 2.0 + 0.13)}]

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

set mp_half [expr {[contact_x $mirror 0 $nf_mp] + 0.3}]
set mp_straps {}
foreach net {VDD YA VDD YB VDD} offset {-8 -4 0 4 8} {
    lappend mp_straps $net [expr {$y_mp + $offset * $wp / 20.0}]
}

place $mirror $x_pc $y_mp
strap_vias $mirror $x_pc $mp_nets $mp_straps
tie_gate $mirror $x_pc $y_mp 0 left
tie_gate $mirror $x_pc $y_mp [expr {$nf_mp - 1}] right

# one gate bar on each side that has contacts; bar y and its two ends
set mp_bars {}
foreach side {top bottom} {
    set fingers [lsearch -all [lrange [dict get $mirror sides] 1 end-1] $side]
    if {[llength $fingers]} {
        set first [expr {[lindex $fingers 0] + 1}]
        set last  [expr {[lindex $fingers end] + 1}]
        set y [gate_bar $mirror $x_pc $first $x_pc $last $y_mp]
        lappend mp_bars $y [gate_x $mirror $x_pc $first] [gate_x $mirror $x_pc $last]
    }
}
set mp_low [expr {$y_mp - $wp / 2.0 - 0.13}]
foreach {y first last} $mp_bars { set mp_low [expr {min($mp_low, $y - 0.3)}] }

# Mcp2 on the A side, Mcp1 on the B side next to the deep n-well
set mcp_straps {}
foreach x [list $x_cp2 $x_cp1] side {A B} {
    place $cascode_p $x $y_mcp
    set straps [list $side [expr {$y_mcp + $strap_off}] Y$side [expr {$y_mcp - $strap_off}]]
    strap_vias $cascode_p $x [cascode_nets Y$side $side $ncp] $straps
    # Mcp2's drain strap stays over its cell and reaches node A through the
    # mirror's upper gate bar, clear of Mcp1's
    foreach {net y} $straps {
        set x1 [expr {$x - $mcp_span / 2.0 - 0.3}]
        set x2 [expr {$x + $mcp_span / 2.0 + 0.3}]
        if {$net eq "A"} { hbus m2 $y $x1 $x2 $bus_width } else { strap $net $y $x1 $x2 $bus_width }
    }
    lappend mcp_straps {*}$straps
}
set y_vcp [gate_bar $cascode_p $x_cp2 0 $x_cp1 [expr {$ncp - 1}] $y_mcp]

# n-well and its taps on VDD
set nring_y1 [expr {$mp_low - $ring_gap}]
set nring_y2 [expr {$y_vcp + 0.3 + $ring_gap}]
foreach {net y} $mp_straps {
    if {$net eq "VDD"} {
        strap $net $y $nring_x1 $nring_x2 1.0
    } else {
        strap $net $y [expr {$x_pc - $mp_half}] [expr {$x_pc + $mp_half}] 1.0
    }
}
box values [grid $nring_x1]um [grid $nring_y1]um [grid $nring_x2]um [grid $nring_y2]um
sky130::nwell_draw
ring_metal $nring_x1 $nring_y1 $nring_x2 $nring_y2
foreach x [list $nring_x1 $nring_x2] {
    foreach y [strap_ys VDD $mp_straps] { cut via1 $x $y }
}

trunk YA $x_ya [concat $mp_straps $mcp_straps]
trunk YB $x_yb [concat $mp_straps $mcp_straps]

# VDD to the deep n-well's ring on two of the mirror's VDD straps
foreach y [lrange [strap_ys VDD $mp_straps] 0 1] {
    hbus m2 $y $nring_x2 [expr {$x_dring + 0.3}] 1.0
    cut via1 $x_dring $y
}

# ---------------------------------------------------------------------------
# Node A and node B
# ---------------------------------------------------------------------------

# A: the mirror's gate bars reach the A trunk in the gap between the wells
# on met2, Mcp2's drain strap drops onto the upper bar, and McnA's drain
# strap runs left to the trunk.
set bar_ys {}
set a_straps {}
foreach {y first last} $mp_bars {
    set x1 [expr {$y > $y_mp ? min($first, $x_alink) : $last}]
    cut via1 $last $y
    hbus m2 $y [expr {$x1 - 0.3}] [expr {$x_a + 0.3}] 0.5
    lappend bar_ys $y
    lappend a_straps A $y
}
set y_bar_top [high $bar_ys]
cut via1 $x_alink $y_bar_top
cut via2 $x_alink $y_bar_top
cut via2 $x_alink [expr {$y_mcp + $strap_off}]
vbus m3 $x_alink [expr {$y_bar_top - 0.4}] [expr {$y_mcp + $strap_off + 0.4}] $trunk_width

# the Mcn cells' straps, each carried on to its trunk
foreach {net y} [concat $mcna_straps $mcnb_straps] {
    strap $net $y [expr {-$mcn_reach}] $mcn_reach $bus_width
}

set a_ys [trunk A $x_a [concat $a_straps $mcna_straps]]

# B: Mcp1's and McnB's drain straps and the switch row's bus on one trunk
set b_ys [trunk B $x_b [concat $mcp_straps $mcnb_straps $sw_straps]]

set n_straps [concat $lower_straps $mcna_straps $mcnb_straps $upper_straps]
set xa_ys [trunk XA $x_xa $n_straps]
set xb_ys [trunk XB $x_xb $n_straps]

# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------

# A MIM on G1 is placed by the right edge of its bottom plate, which meets
# its net on met3 from the side of its own contact. The top plate reaches
# G1's trunk on met4, led over or under the cell so that it stays clear of
# the met4 over that contact. Returns the y of that met4 run.
proc mim_to_g1 {cell x_right y x_link route} {
    global x_g1
    lassign $cell def cap plate
    set x [expr {$x_right - [lindex $plate 2]}]
    box values 0 0 0 0
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    set centre  [expr {$x + ([lindex $cap 0] + [lindex $cap 2]) / 2.0}]
    set y_route [expr {$route eq "over" ? $y + [lindex $plate 3] + 0.6 \
                                        : $y + [lindex $plate 1] - 0.6}]
    set y_end   [expr {$route eq "over" ? $y_route + 0.3 : $y_route - 0.3}]
    hbus m3 $y [expr {$x_right - 0.2}] $x_link 1.0
    vbus m4 $centre $y $y_end 0.6
    hbus m4 $y_route [expr {$centre - 0.3}] [expr {$x_g1 + 0.3}] 0.6
    cut via3 $x_g1 $y_route
    return $y_route
}

# Cso left of the sense switches, level with SO's strap, which a via2 tab
# joins to its bottom plate; G1's trunk runs on up to its met4.
set cso      [mim $wso]
set x_so_tab [expr {[low $so_xs] - 1.0}]
set y_g1_top [mim_to_g1 $cso [expr {$x_so_tab - 0.7}] $y_so [expr {$x_so_tab + 0.3}] over]
cut via2 $x_so_tab $y_so
hbus m2 $y_so [expr {$x_so_tab - 0.3}] [expr {[high $so_xs] + 0.3}] $bus_width
vbus m3 $x_g1 [dict get $switch_bus G1] [expr {$y_g1_top + 0.4}] $trunk_width

# Cff under Cso, left of the node B trunk
set cff   [mim $wff]
set y_cff [expr {$y_so + [lindex $cso 2 1] - 1.2 - [lindex $cff 2 3]}]
mim_to_g1 $cff [expr {$x_b - 0.9}] $y_cff $x_b under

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
# VSS: trunk, Cin's bottom plate and the substrate tap ring
# ---------------------------------------------------------------------------

set sub_x1 [expr {$nring_x1 - 0.265 - 1.5}]
set sub_x2 [expr {$dnw_x2 + 0.4 + 1.5}]
set sub_y1 [expr {min($nring_y1 - 0.265, $dnw_y1 - 0.4) - 1.5}]
set sub_y2 [expr {$cin_top + 1.2}]

set vss_ys [strap_ys VSS [concat $lower_straps $upper_straps]]
foreach y $vss_ys { cut via2 $x_vss $y }
set y_shield [dict get $lower_gate_bus shield]
vbus m3 $x_vss [expr {$y_shield - 0.4}] $sub_y2 $trunk_width
cut via2 $x_vss $sub_y2
cut via1 $x_vss $sub_y2
hbus m3 [expr {($cin_bottom + $cin_top) / 2.0}] [expr {$x_cin + [lindex $cin_plate 2] - 0.2}] $x_vss 1.0

box values [grid $sub_x1]um [grid $sub_y1]um [grid $sub_x2]um [grid $sub_y2]um
sky130::subconn_guard_draw
ring_metal $sub_x1 $sub_y1 $sub_x2 $sub_y2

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

pin VDD  m1  $nring_x1                $nring_y1
pin VSS  m1  $sub_x1                  $sub_y1
pin VIN  m2  [expr {$x_vin - 0.45}]  $y_vin
pin PH1  m2  [expr {$sw_left + 0.3}] $y_ph1
pin PH2  m2  [expr {$sw_left + 0.3}] $y_ph2
pin VCN  m1  0                        $y_vcnb
pin VCP  m1  $x_pc                    $y_vcp
pin VBB  m1  $pring_x1                $pring_y1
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
