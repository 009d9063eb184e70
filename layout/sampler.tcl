# DEVICES
# Kit generators without gate contacts or vias, so that every gate contact and via below is
# placed here and the spacing to its neighbours is known.
proc device {name type width length} {
    load $name -silent
    set params [dict merge [sg13g2::${type}_defaults] [list w $width l $length nf 1 m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]]
    sg13g2::${type}_draw $params
}

device sampler_n150 sg13_lv_nmos 0.15 0.13
device sampler_tail sg13_lv_nmos 0.3 0.5
device sampler_input sg13_lv_nmos 1.0 0.26
device sampler_latch sg13_lv_nmos 1.0 0.26
device sampler_bypass sg13_lv_nmos 0.3 1.0
device sampler_p150 sg13_lv_pmos 0.15 0.13
device sampler_p300 sg13_lv_pmos 0.3 0.13
device sampler_p500 sg13_lv_pmos 0.5 0.13

load sampler -silent
box values 0 0 0 0

# DRAWING HELPERS
# Coordinates are in um, and the corners may come in any order.
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pad {layer x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Wires are 0.2 um wide.
proc vertical {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc horizontal {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

source [file join [file dirname [file normalize [info script]]] vias.tcl]

# From metal1 to metal4, with pads that meet the minimum area of metal2 and metal3.
proc stack {x y} {
    via 1 $x $y
    pad metal2 $x $y 0.38 0.38
    via 2 $x $y
    pad metal3 $x $y 0.38 0.38
    via 3 $x $y
}

proc polycontact {x y} {
    pad metal1 $x $y 0.3 0.3
    pad poly $x $y 0.3 0.3
    pad pc $x $y 0.16 0.16
}

# Places a device with its centre at (x, y). orient is 0, h (mirrored left to right) or 90.
proc place {cell x y orient} {
    set half(sampler_n150) {0.435 0.255}
    set half(sampler_tail) {0.59 0.33}
    set half(sampler_input) {0.47 0.68}
    set half(sampler_latch) {0.47 0.68}
    set half(sampler_bypass) {0.84 0.33}
    set half(sampler_p150) {0.745 0.46}
    set half(sampler_p300) {0.715 0.46}
    set half(sampler_p500) {0.715 0.56}
    lassign $half($cell) dx dy
    if {$orient eq "90"} {
        lassign [list $dy $dx] dx dy
    }
    box values [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x - $dx}]um [expr {$y - $dy}]um
    if {$orient eq "0"} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
}

# Gate contact at (xc, yc) for a gate at xg, joined by a poly strip from the channel edge at
# yedge. An offset contact is joined by a bar as tall as its pad, because a narrower bar leaves
# a notch that fails the poly spacing.
proc gatecontact {xg yedge xc yc} {
    rect poly [expr {$xg - 0.065}] $yedge [expr {$xg + 0.065}] $yc
    if {$xc != $xg} {
        if {$xc > $xg} {set from [expr {$xg - 0.065}]} else {set from [expr {$xg + 0.065}]}
        rect poly $from [expr {$yc - 0.15}] $xc [expr {$yc + 0.15}]
    }
    polycontact $xc $yc
}

# FLOORPLAN
# Three rows: the input pair and tail (row_in), every NMOS of the latches (row_n) and every PMOS
# (row_p). Devices that share a gate sit in one column across row_n and row_p, with the gate
# contact in the gap between the rows. Each half holds its own latch node's inverter and the NOR
# that it drives, so only the StrongARM cross links and the NOR feedback cross the axis.
set rail_vss 0.25
set gate_in 0.9                  ;# input gate contacts and the clk bar
set row_in 1.9
set tail 2.55                    ;# metal2 bar
set mid 3.04                     ;# metal1 and metal2 run of mid_p and mid_n
set row_n 3.85
set cross_gate 4.65              ;# gate contacts of the cross-coupled pair
set gap 4.9                      ;# the other gate contacts and the set and reset runs
set link 5.15                    ;# cross links of set_b and reset_b
set row_p 5.7
set gate_p 6.3                   ;# precharge gate contacts
set rail_vdd 8.2
set edge 7.0                     ;# half width of the rails and wells

# Metal3 tracks above row_p. q and qb cross the axis on different tracks, with clk between them.
array set track {q 6.75 clk 7.2 qb 7.65}

# SUPPLY RAILS AND TIES
rect metal1 -$edge [expr {$rail_vss - 0.25}] $edge [expr {$rail_vss + 0.25}]
rect psd [expr {0.35 - $edge}] [expr {$rail_vss - 0.15}] [expr {$edge - 0.35}] [expr {$rail_vss + 0.15}]
rect nwell -$edge $gap $edge [expr {$rail_vdd + 0.45}]
rect metal1 -$edge [expr {$rail_vdd - 0.25}] $edge [expr {$rail_vdd + 0.25}]
rect nsd [expr {0.35 - $edge}] [expr {$rail_vdd - 0.15}] [expr {$edge - 0.35}] [expr {$rail_vdd + 0.15}]
for {set k 0} {$k < 36} {incr k} {
    set x [expr {0.36 * $k - 6.3}]
    pad psc $x $rail_vss 0.16 0.16
    pad nsc $x $rail_vdd 0.16 0.16
}

# TAIL DEVICE ON THE AXIS
# XM0 is turned so that its drain (tail) faces up and its source faces the vss rail, and its
# gate is contacted on both sides, which keeps it symmetric about the axis.
place sampler_tail 0 $row_in 90
rect poly -0.85 [expr {$row_in - 0.065}] 0.85 [expr {$row_in + 0.065}]
pad metal1 0 [expr {$row_in + 0.44}] 0.3 0.3
rect metal1 -0.3 [expr {$row_in - 0.35}] 0.3 $rail_vss
via 1 0 [expr {$row_in + 0.44}]
vertical metal2 0 [expr {$row_in + 0.44}] $tail
foreach x {-0.85 0.85} {
    polycontact $x $row_in
    via 1 $x $row_in
    vertical metal2 $x $row_in $gate_in
    via 2 $x $gate_in
}

# CENTRE NETS
# clk climbs to its track on two metal4 spines, one each side, which keeps it away from the
# crossing of the cross links on the axis.
horizontal metal2 $tail -4.12 4.12
horizontal metal3 $gate_in -2.345 2.345
horizontal metal3 $track(clk) -3.77 3.77
foreach x {-2.2 2.2} {
    vertical metal4 $x [expr {$gate_in - 0.15}] [expr {$track(clk) + 0.15}]
    via 3 $x $gate_in
    via 3 $x $track(clk)
}

# CROSS LINKS
# Both links run on metal2 at the same height, the inp side's node (set_b) from x < 0 and the
# inn side's node (reset_b) from x > 0. They must cross once near the axis, where set_b passes
# under reset_b on metal1 from its drain strap to the gate contact on the inn side. A metal3
# bridge there instead left set_b with 20 aF more coupling to clk, worth 19 mV of offset at ss.
horizontal metal2 $link -2.69 -0.905
horizontal metal1 $link -0.905 0.35
vertical metal1 0.25 $cross_gate $link

horizontal metal2 $link -0.35 2.69
vertical metal2 -0.25 $cross_gate $link
via 1 -0.25 $cross_gate

# ONE HALF
# s is -1 for the inp side and +1 for the inn side. out is the NOR output on this side, qb on the
# inp side and q on the inn side, and each NOR takes its feedback from the other side's out.
proc half {s} {
    global rail_vss gate_in row_in tail mid row_n cross_gate gap link row_p gate_p rail_vdd track
    if {$s < 0} {
        set out qb
        set plain 0
        set mirrored h
    } else {
        set out q
        set plain h
        set mirrored 0
    }

    # Input row: XM1 and the bypass XMB1, drains joined, sources on the tail bar
    place sampler_input [expr {$s * 1.7}] $row_in $plain
    place sampler_bypass [expr {$s * 3.3}] $row_in $mirrored
    foreach u {1.38 2.02 2.61 3.99} {
        pad metal1 [expr {$s * $u}] $row_in 0.3 0.3
    }
    rect metal1 [expr {$s * 2.02}] [expr {$row_in - 0.15}] [expr {$s * 2.61}] [expr {$row_in + 0.15}]
    foreach u {1.38 3.99} {
        via 1 [expr {$s * $u}] $row_in
        vertical metal2 [expr {$s * $u}] $row_in $tail
    }
    gatecontact [expr {$s * 1.7}] [expr {$row_in - 0.5}] [expr {$s * 1.7}] $gate_in
    # The input gate is twice as wide as the contact strip, so the strip is widened to match, to
    # avoid a notch under the poly spacing.
    rect poly [expr {$s * 1.7 - 0.13}] $gate_in [expr {$s * 1.7 + 0.13}] [expr {$row_in - 0.5}]
    gatecontact [expr {$s * 3.3}] [expr {$row_in - 0.15}] [expr {$s * 3.3}] $gate_in

    # mid_p from the input drains to XM3's source on metal1
    rect metal1 [expr {$s * 1.87}] $row_in [expr {$s * 2.17}] [expr {$mid + 0.15}]
    rect metal1 [expr {$s * 0.245}] [expr {$mid - 0.15}] [expr {$s * 2.17}] [expr {$mid + 0.15}]
    rect metal1 [expr {$s * 0.245}] $mid [expr {$s * 0.545}] $row_n

    # NMOS: XM3, the inverter and the two NOR inputs, outward from the axis
    place sampler_latch [expr {$s * 0.62}] $row_n $plain
    place sampler_n150 [expr {$s * 1.75}] $row_n $mirrored
    place sampler_n150 [expr {$s * 4.99}] $row_n $plain
    place sampler_n150 [expr {$s * 6.07}] $row_n $mirrored
    foreach u {0.3 0.94 1.465 2.035 4.705 5.275 5.785 6.355} {
        pad metal1 [expr {$s * $u}] $row_n 0.3 0.3
    }
    rect metal1 [expr {$s * 2.035}] [expr {$row_n - 0.15}] [expr {$s * 4.705}] [expr {$row_n + 0.15}]
    rect metal1 [expr {$s * 5.275}] [expr {$row_n - 0.15}] [expr {$s * 5.785}] [expr {$row_n + 0.15}]
    foreach u {4.705 6.355} {
        rect metal1 [expr {$s * $u - 0.15}] $row_n [expr {$s * $u + 0.15}] $rail_vss
    }

    # PMOS: XM5, the inverter, the two precharge devices and the NOR stack, outward from the axis
    place sampler_p500 [expr {$s * 0.62}] $row_p $plain
    place sampler_p150 [expr {$s * 1.75}] $row_p $mirrored
    place sampler_p150 [expr {$s * 2.83}] $row_p $mirrored
    place sampler_p150 [expr {$s * 3.91}] $row_p $mirrored
    place sampler_p300 [expr {$s * 4.99}] $row_p $plain
    place sampler_p300 [expr {$s * 6.07}] $row_p $mirrored
    foreach u {0.365 0.875 1.465 2.035 2.545 3.115 3.625 4.195 4.735 5.245 5.815 6.325} {
        pad metal1 [expr {$s * $u}] $row_p 0.3 0.3
    }
    foreach u {0.365 2.035 3.115 4.195 4.735} {
        rect metal1 [expr {$s * $u - 0.15}] $row_p [expr {$s * $u + 0.15}] $rail_vdd
    }
    rect metal1 [expr {$s * 5.245}] [expr {$row_p - 0.15}] [expr {$s * 5.815}] [expr {$row_p + 0.15}]

    # Shared gate columns. The drains of XM3 and XM5 and those of the inverter are joined by
    # metal1 straps through the gap.
    gatecontact [expr {$s * 0.62}] [expr {$row_n + 0.5}] [expr {$s * 0.25}] $cross_gate
    gatecontact [expr {$s * 1.75}] [expr {$row_n + 0.15}] [expr {$s * 2.15}] $gap
    gatecontact [expr {$s * 4.99}] [expr {$row_n + 0.15}] [expr {$s * 4.99}] $gap
    gatecontact [expr {$s * 6.07}] [expr {$row_n + 0.15}] [expr {$s * 6.07}] $gap
    rect poly [expr {$s * 0.62 - 0.065}] $cross_gate [expr {$s * 0.62 + 0.065}] [expr {$row_p - 0.25}]
    foreach u {1.75 4.99 6.07} {
        rect poly [expr {$s * $u - 0.065}] $gap [expr {$s * $u + 0.065}] [expr {$row_p - 0.15}]
    }
    rect metal1 [expr {$s * 0.755}] $row_n [expr {$s * 1.055}] $row_p
    rect metal1 [expr {$s * 1.315}] $row_n [expr {$s * 1.615}] $row_p

    # Latch node to its cross link, its inverter's gate and its precharge drain
    via 1 [expr {$s * 0.905}] $link
    rect metal1 [expr {$s * 2.0}] $gap [expr {$s * 2.3}] [expr {$link + 0.15}]
    via 1 [expr {$s * 2.15}] $link
    via 1 [expr {$s * 2.545}] $row_p
    vertical metal2 [expr {$s * 2.545}] $link $row_p
    rect metal2 [expr {$s * 2.15}] [expr {$link - 0.145}] [expr {$s * 2.545}] [expr {$link + 0.145}]

    # Inverter output up to metal3 below the cross link, then out to the NOR's outer PMOS gate
    via 1 [expr {$s * 1.465}] $row_n
    pad metal2 [expr {$s * 1.465}] $row_n 0.38 0.38
    via 2 [expr {$s * 1.465}] $row_n
    vertical metal3 [expr {$s * 1.465}] $row_n $gap
    horizontal metal3 $gap [expr {$s * 1.365}] [expr {$s * 5.09}]
    via 2 [expr {$s * 4.99}] $gap
    pad metal2 [expr {$s * 4.99}] $gap 0.38 0.38
    via 1 [expr {$s * 4.99}] $gap

    # mid_p to its precharge drain
    via 1 [expr {$s * 3.625}] $row_p
    vertical metal2 [expr {$s * 3.625}] $mid $row_p
    horizontal metal2 $mid [expr {$s * 2.02}] [expr {$s * 3.725}]
    via 1 [expr {$s * 2.02}] $mid

    # NOR output from the NMOS drains to the PMOS drain, then up to its track and across to the
    # feedback gate on the other side
    via 1 [expr {$s * 5.53}] $row_n
    vertical metal2 [expr {$s * 5.53}] $row_n $row_p
    horizontal metal2 $row_p [expr {$s * 5.43}] [expr {$s * 6.425}]
    via 1 [expr {$s * 6.325}] $row_p
    vertical metal2 [expr {$s * 6.325}] $row_p $track($out)
    via 2 [expr {$s * 6.325}] $track($out)
    horizontal metal3 $track($out) [expr {$s * 6.47}] [expr {-$s * 6.215}]
    stack [expr {-$s * 6.07}] $gap
    vertical metal4 [expr {-$s * 6.07}] $gap [expr {$track($out) + 0.15}]
    via 3 [expr {-$s * 6.07}] $track($out)

    # Precharge gates on clk, contacts moved to the drain side, away from the source straps
    gatecontact [expr {$s * 2.83}] [expr {$row_p + 0.15}] [expr {$s * 2.53}] $gate_p
    gatecontact [expr {$s * 3.91}] [expr {$row_p + 0.15}] [expr {$s * 3.625}] $gate_p
    foreach u {2.53 3.625} {
        via 1 [expr {$s * $u}] $gate_p
        vertical metal2 [expr {$s * $u}] $gate_p $track(clk)
        via 2 [expr {$s * $u}] $track(clk)
    }

    # The bypass gates take vdd from the rail down a metal4 spine.
    set x [expr {$s * 3.3}]
    stack $x $gate_in
    stack $x $rail_vdd
    vertical metal4 $x $gate_in $rail_vdd
}

half -1
half 1

# PORT LABELS
proc port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

port vdd metal1 0 $rail_vdd
port vss metal1 0 $rail_vss
port clk metal3 0.4 $gate_in
port inp metal1 -1.7 $gate_in
port inn metal1 1.7 $gate_in
port q metal1 5.53 $row_n
port qb metal1 -5.53 $row_n

# OUTPUT
file mkdir build/layout
gds write build/layout/sampler.gds
quit -noprompt
