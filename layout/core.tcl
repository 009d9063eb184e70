set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file $root/build/layout/core.gds
file mkdir [file dirname $gds_file]

drc off
crashbackups stop

# CELLS
# The drawn cells and the kit's delay cell go into the GDS unchanged.
gds readonly true
foreach cell {ring level_shifter sampler pin_load} {
    gds read $root/build/layout/$cell.gds
}
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
units microns

# DRAWING HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pad {layer x y width height} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Signal wires are 0.2 um wide and run 0.1 um past their end points, so that corners close.
proc vertical {layer x y1 y2 {width 0.2}} {
    set x [snap $x]
    set w [expr {$width / 2.0}]
    rect $layer [expr {$x - $w}] [expr {min($y1, $y2) - 0.1}] [expr {$x + $w}] [expr {max($y1, $y2) + 0.1}]
}

proc horizontal {layer y x1 x2 {width 0.2}} {
    set y [snap $y]
    set w [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.1}] [expr {$y - $w}] [expr {max($x1, $x2) + 0.1}] [expr {$y + $w}]
}

source [file join [file dirname [file normalize [info script]]] vias.tcl]

# A metal2 to metal3 via under a 0.4 um metal3 pad, where a 0.4 um metal3 leg turns
proc via2_wide {x y} {
    via 2 $x $y
    pad metal3 $x $y 0.4 0.4
}

# From metal2 up to metal4, with 0.4 um pads on metal3 and metal4
proc stack_from_metal2 {x y} {
    via2_wide $x $y
    via 3 $x $y
    pad metal4 $x $y 0.4 0.4
}

# From metal1 up to metal4 or metal5, with a 0.4 um pad on metal2 too
proc stack_to_metal4 {x y} {
    via 1 $x $y
    pad metal2 $x $y 0.4 0.4
    stack_from_metal2 $x $y
}

proc stack_to_metal5 {x y} {
    stack_to_metal4 $x $y
    via 4 $x $y
}

# Rows of vias from a rail's metal1 to a bus's metal2, 0.5 um apart, centred on the overlap
proc bus_vias {x1 x2 y1 y2} {
    set columns [expr {int((abs($x2 - $x1) - 0.3) / 0.5) + 1}]
    set rows [expr {int((abs($y2 - $y1) - 0.3) / 0.5) + 1}]
    set x0 [expr {($x1 + $x2) / 2.0 - ($columns - 1) * 0.25}]
    set y0 [expr {($y1 + $y2) / 2.0 - ($rows - 1) * 0.25}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set k 0} {$k < $rows} {incr k} {
            via 1 [expr {$x0 + 0.5 * $i}] [expr {$y0 + 0.5 * $k}]
        }
    }
}

proc port_label {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

# CELL MEASUREMENTS
# Every pin position below comes from the cells as they are read, so a resized cell moves its
# wires and the buses with it.
proc measure {cell args} {
    load $cell -silent
    select top cell
    set found(bbox) [box values]
    foreach name $args {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set found($name) [list [snap [expr {($x1 + $x2) / 2.0}]] [snap [expr {($y1 + $y2) / 2.0}]]]
    }
    return [array get found]
}

array set sampler [measure sampler inp inn clk q vdd vss]
array set shifter [measure level_shifter in out outb vdd vss vring]
array set ring [measure ring p0 p1 p2 p3 p4 vring vss well]
array set delay [measure sg13g2_dlygate4sd3_1 A X VDD VSS]
array set dummy [measure pin_load in vss]

proc x {point} {return [lindex $point 0]}
proc y {point} {return [lindex $point 1]}

lassign $sampler(bbox) sampler_left sampler_bottom sampler_right sampler_top
lassign $shifter(bbox) shifter_left shifter_bottom shifter_right shifter_top
lassign $ring(bbox) ring_left ring_bottom ring_right ring_top
lassign $delay(bbox) delay_left delay_bottom delay_right delay_top

load core -silent
box values 0 0 0 0

# Placement at a cell's own origin. Orientations as getcell: 0, h (mirrored left to right),
# v (upside down), 180 and 270 (turned a quarter counterclockwise).
proc place {cell orient x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# A pin of the ring, turned a quarter counterclockwise about its origin at (x, y)
proc turn {x y point} {
    lassign $point px py
    return [list [expr {$x - $py}] [expr {$y + $px}]]
}

# TILE COORDINATES
# A tile is drawn once in u, which runs from the shifter's inner edge away from the ring. Tiles on
# the right of the ring have x = edge + u, those on the left are mirrored, x = edge - u.
proc gx {u} {
    return [expr {$::edge + $::side * $u}]
}

proc trect {layer u1 y1 u2 y2} {
    rect $layer [gx $u1] $y1 [gx $u2] $y2
}

proc tvertical {layer u y1 y2 {width 0.2}} {
    vertical $layer [gx $u] $y1 $y2 $width
}

proc thorizontal {layer y u1 u2 {width 0.2}} {
    horizontal $layer $y [gx $u1] [gx $u2] $width
}

proc tvia {n u y} {
    via $n [gx $u] $y
}

proc tplace {cell orient u y} {
    if {$::side < 0} {
        set orient [dict get {0 h v 180} $orient]
    }
    place $cell $orient [gx $u] $y
}

# A pin of a cell placed at (u, y) in tile coordinates, upright (0) or upside down (v)
proc tpin {orient u y point} {
    lassign $point px py
    if {$orient eq "v"} {
        return [list [expr {$u + $px}] [expr {$y - $py}]]
    }
    return [list [expr {$u + $px}] [expr {$y + $py}]]
}

# FLOORPLAN
# One tile for each phase: the level shifter upside down, its load cell, and the sampler beside
# it, with the shifter's outputs and the sampler's inputs at the bottom of the tile. The ring
# stands turned in the middle with its taps on the right. Three tiles are stacked on its right
# and two, mirrored, on its left, so that the phase wires fan out over no more than one tile.
set gap 1.8                            ;# output tracks and clock tap under each tile
set slot_gap 0.8                       ;# n-well spacing between neighbouring cells of a tile
set cell_height [expr {max($sampler_top - $sampler_bottom, $shifter_top - $shifter_bottom)}]
set pitch [snap [expr {$gap + $cell_height + 0.6}]]

set u_shifter [expr {-$shifter_left}]
set u_load [expr {$shifter_right - $shifter_left + $slot_gap - $delay_left}]
set u_sampler [expr {$u_load + $delay_right + $slot_gap - $sampler_left}]
set u_outer [expr {$u_sampler + $sampler_right}]

# Every tile's load pin sits where the delay cell has its A pin.
set dummy_dx [expr {[x $delay(A)] - [x $dummy(in)]}]
set dummy_dy [expr {[y $delay(VSS)] - [y $dummy(vss)]}]

# Each phase is tapped on the drain strap of the stage that drives it, 0.64 um right of that
# stage's gate and 1.3 um up in the ring (layout/ring.tcl). The stages' gates carry the labels
# p1 to p4 at an even pitch; p0's label lies on the feedback wire.
set ring_pitch [expr {[x $ring(p2)] - [x $ring(p1)]}]
set first_gate [expr {[x $ring(p1)] - $ring_pitch}]
for {set stage 0} {$stage < 5} {incr stage} {
    set tap([expr {($stage + 1) % 5}]) [list [expr {$first_gate + 0.64 + $ring_pitch * $stage}] 1.3]
}

# Taps in the ring's own order, lowest first once the ring is turned
foreach phase {0 1 2 3 4} {
    lappend taps [list [x $tap($phase)] $phase]
}
set order {}
foreach entry [lsort -real -index 0 $taps] {
    lappend order [lindex $entry 1]
}

# Inner edges: the ring's rail bus between each shifter column and the ring
set bus_width 0.8
set ring_gap 0.7
set ring_x 0.0
set ring_y 0.0
set right_edge [expr {$ring_x + $ring_gap + $bus_width + $ring_gap}]
set left_edge [expr {$ring_x - ($ring_top - $ring_bottom) - $ring_gap - $bus_width - $ring_gap}]
set in_tile [tpin v $u_shifter [expr {$gap + $shifter_top}] $shifter(in)]

# Tap k goes right for k = 0, 2, 4 and left for k = 1, 3. The middle right tile takes its tap
# level; the left pair sits half a pitch either side of the middle.
set middle_tap [expr {$ring_y + [x $tap([lindex $order 2])]}]
set left_middle [expr {$ring_y + ([x $tap([lindex $order 1])] + [x $tap([lindex $order 3])]) / 2.0}]
foreach k {0 1 2 3 4} slot {-1 -0.5 0 0.5 1} side {1 -1 1 -1 1} {
    set centre [expr {$side > 0 ? $middle_tap : $left_middle}]
    lappend tile_side $side
    lappend tile_base [expr {$centre + $slot * $pitch - [y $in_tile]}]
}

# PLACEMENT
place ring 270 $ring_x $ring_y
for {set k 0} {$k < 5} {incr k} {
    set ::side [lindex $tile_side $k]
    set ::edge [expr {$side > 0 ? $right_edge : $left_edge}]
    set base [lindex $tile_base $k]
    tplace level_shifter v $u_shifter [expr {$base + $gap + $shifter_top}]
    tplace sampler 0 $u_sampler [expr {$base + $gap - $sampler_bottom}]
    set cell_y [expr {$base + $gap - [y $delay(VSS)]}]
    if {[lindex $order $k] == 0} {
        tplace sg13g2_dlygate4sd3_1 0 $u_load $cell_y
    } else {
        tplace pin_load 0 [expr {$u_load + $dummy_dx}] [expr {$cell_y + $dummy_dy}]
    }
}

# PHASE WIRES
# Each wire leaves its tap on metal4, turns up or down on metal5 in its own channel and reaches its
# shifter on metal4. The metal5 leg is extended beyond its tap end so that all five wires have the
# length of the longest and the same vias. The channels lie 1.5 um apart over the rail buses,
# because neighbouring phases switch against each other.
for {set k 0} {$k < 5} {incr k} {
    set ::side [lindex $tile_side $k]
    set ::edge [expr {$side > 0 ? $right_edge : $left_edge}]
    set phase [lindex $order $k]
    lassign [turn $ring_x $ring_y $tap($phase)] xt yt
    set pin [tpin v $u_shifter [expr {[lindex $tile_base $k] + $gap + $shifter_top}] $shifter(in)]
    set xi [gx [x $pin]]
    set yi [y $pin]
    set lane [expr {$side > 0 ? $k / 2 : ($k - 1) / 2}]
    set xc [expr {$::edge - $side * (0.4 + 1.5 * $lane)}]
    lappend wire [list $xt $yt $xc $xi $yi]
    lappend length [expr {abs($xi - $xt) + abs($yi - $yt)}]
}
set longest [tcl::mathfunc::max {*}$length]
for {set k 0} {$k < 5} {incr k} {
    lassign [lindex $wire $k] xt yt xc xi yi
    set stub [expr {$longest - [lindex $length $k]}]
    set away [expr {$yi >= $yt ? -1 : 1}]
    stack_to_metal4 $xt $yt
    horizontal metal4 $yt $xt $xc
    via 4 $xc $yt
    vertical metal5 $xc $yi [expr {$yt + $away * $stub}]
    via 4 $xc $yi
    horizontal metal4 $yi $xc $xi
    stack_to_metal4 $xi $yi

    # The phase's name in the top cell too, where a flat extraction keeps it for the benches
    port_label p[lindex $order $k] metal4 [expr {($xt + $xc) / 2.0}] $yt
}

# TILE WIRING
set right_spine [expr {$u_outer + 1.0}]
set u_vss_bus [expr {$right_spine + 1.0}]
set u_vdd_bus [expr {$u_vss_bus + $bus_width + 1.0}]
set u_port [expr {$u_vdd_bus + $bus_width + 2.0}]
set u_gap [expr {$shifter_right - $shifter_left + $slot_gap / 2.0}]
set u_strap [expr {$u_load + ([x $delay(A)] + [x $delay(X)]) / 2.0}]

for {set k 0} {$k < 5} {incr k} {
    set ::side [lindex $tile_side $k]
    set ::edge [expr {$side > 0 ? $right_edge : $left_edge}]
    set phase [lindex $order $k]
    set base [lindex $tile_base $k]
    set shifter_y [expr {$base + $gap + $shifter_top}]
    set sampler_y [expr {$base + $gap - $sampler_bottom}]
    set cell_y [expr {$base + $gap - [y $delay(VSS)]}]

    # OUTPUT PAIR
    # out runs on the upper track to inp with a branch up to the load pin, outb on the lower
    # track to inn, and neither crosses the other.
    set upper [expr {$base + 1.2}]
    set lower [expr {$base + 0.3}]
    lassign [tpin v $u_shifter $shifter_y $shifter(out)] uo yo
    lassign [tpin v $u_shifter $shifter_y $shifter(outb)] uob yob
    lassign [tpin 0 $u_sampler $sampler_y $sampler(inp)] up yp
    lassign [tpin 0 $u_sampler $sampler_y $sampler(inn)] un yn
    lassign [tpin 0 $u_load $cell_y $delay(A)] ua ya
    tvertical metal2 $uo $yo $upper
    thorizontal metal2 $upper $uo $up
    tvertical metal2 $up $upper $yp
    tvia 1 $up $yp
    tvertical metal2 $ua $upper $ya
    tvia 1 $ua $ya
    tvertical metal2 $uob $yob $lower
    thorizontal metal2 $lower $uob $un
    tvertical metal2 $un $lower $yn
    tvia 1 $un $yn

    # CLOCK TAP
    lassign [tpin 0 $u_sampler $sampler_y $sampler(clk)] uc yc
    set tap_y [expr {$base + 0.75}]
    tvia 3 $right_spine $tap_y
    thorizontal metal3 $tap_y $uc $right_spine
    tvertical metal3 $uc $tap_y $yc
    lappend spine_ends $tap_y

    # SAMPLER OUTPUT AND RING CLOCK
    # Up to metal5 and out at the tile's outer edge
    lassign [tpin 0 $u_sampler $sampler_y $sampler(q)] uq yq
    stack_from_metal2 [gx $uq] $yq
    via 4 [gx $uq] $yq
    set port_x [gx $u_port]
    horizontal metal5 $yq [gx $uq] $port_x
    port_label s$phase metal5 $port_x $yq
    if {$phase == 0} {
        lassign [tpin 0 $u_load $cell_y $delay(X)] ux yx
        stack_to_metal5 [gx $ux] $yx
        horizontal metal5 $yx [gx $ux] $port_x
        port_label ring_clk metal5 $port_x $yx
    }

    # RAILS
    # The shifter's vring rail goes in to the ring's bus. Its vdd rail steps across the gap on
    # metal1 to the load cell's, its vss rail on metal2 down to the load cell's, and the load cell's
    # rails join the sampler's, which run out to the outer buses.
    set sh_vring [y [tpin v $u_shifter $shifter_y $shifter(vring)]]
    set sh_vdd [y [tpin v $u_shifter $shifter_y $shifter(vdd)]]
    set sh_vss [y [tpin v $u_shifter $shifter_y $shifter(vss)]]
    set cell_vss [expr {$cell_y + [y $delay(VSS)]}]
    set cell_vdd [expr {$cell_y + [y $delay(VDD)]}]
    set sa_vss [expr {$sampler_y + [y $sampler(vss)]}]
    set sa_vdd [expr {$sampler_y + [y $sampler(vdd)]}]
    lappend rails(vring,$side) $sh_vring

    trect metal1 [expr {-$ring_gap - $bus_width}] [expr {$sh_vring - 0.15}] 0.3 [expr {$sh_vring + 0.15}]
    lassign [lsort -real [list [gx [expr {-$ring_gap - $bus_width}]] [gx -$ring_gap]]] bx1 bx2
    bus_vias $bx1 $bx2 [expr {$sh_vring - 0.15}] [expr {$sh_vring + 0.15}]

    set u_inner [expr {$shifter_right - $shifter_left - 0.3}]
    trect metal1 $u_inner [expr {$sh_vdd - 0.15}] [expr {$u_gap + 0.15}] [expr {$sh_vdd + 0.15}]
    trect metal1 [expr {$u_gap - 0.15}] [expr {$sh_vdd - 0.15}] [expr {$u_gap + 0.15}] [expr {$cell_vdd + 0.15}]
    trect metal1 [expr {$u_gap - 0.15}] [expr {$cell_vdd - 0.2}] [expr {$u_strap + 0.3}] [expr {$cell_vdd + 0.2}]

    trect metal1 $u_inner [expr {$sh_vss - 0.15}] [expr {$u_gap + 0.15}] [expr {$sh_vss + 0.15}]
    tvia 1 $u_gap $sh_vss
    tvertical metal2 $u_gap $cell_vss $sh_vss
    tvia 1 $u_gap $cell_vss
    trect metal1 [expr {$u_gap - 0.15}] [expr {$cell_vss - 0.2}] [expr {$u_sampler + $sampler_left + 0.3}] [expr {$cell_vss + 0.2}]

    trect metal1 [expr {$u_strap - 0.3}] [expr {$sa_vdd - 0.2}] [expr {$u_sampler + $sampler_left + 0.3}] [expr {$sa_vdd + 0.2}]
    tvia 1 $u_strap $cell_vdd
    tvertical metal2 $u_strap $cell_vdd $sa_vdd
    tvia 1 $u_strap $sa_vdd

    set u_edge [expr {$u_outer - 0.3}]
    trect metal1 $u_edge [expr {$sa_vss - 0.2}] [expr {$u_vss_bus + $bus_width}] [expr {$sa_vss + 0.2}]
    lassign [lsort -real [list [gx $u_vss_bus] [gx [expr {$u_vss_bus + $bus_width}]]]] bx1 bx2
    bus_vias $bx1 $bx2 [expr {$sa_vss - 0.2}] [expr {$sa_vss + 0.2}]
    trect metal1 $u_edge [expr {$sa_vdd - 0.2}] [expr {$u_vdd_bus + $bus_width}] [expr {$sa_vdd + 0.2}]
    lassign [lsort -real [list [gx $u_vdd_bus] [gx [expr {$u_vdd_bus + $bus_width}]]]] bx1 bx2
    bus_vias $bx1 $bx2 [expr {$sa_vdd - 0.2}] [expr {$sa_vdd + 0.2}]
}

# BUSES AND STRAPS
# Each side has its clock spine and its vss and vdd buses outside the samplers. The vss buses meet
# under the lowest tile and the vdd buses over the highest, the two clock spines under everything.
set ring_upper [expr {$ring_y + $ring_right}]
set strap_y [expr {$ring_upper + 1.0}]
set bottom [expr {[tcl::mathfunc::min {*}$tile_base] - 1.2}]
set top [expr {[tcl::mathfunc::max {*}$tile_base] + $pitch + 0.6}]
set clk_y [expr {$bottom - 1.8}]
foreach side {1 -1} {
    set ::side $side
    set ::edge [expr {$side > 0 ? $right_edge : $left_edge}]
    set mine {}
    for {set k 0} {$k < 5} {incr k} {
        if {[lindex $tile_side $k] == $side} {
            lappend mine [lindex $spine_ends $k]
        }
    }
    tvertical metal4 $right_spine $clk_y [tcl::mathfunc::max {*}$mine]
    trect metal2 $u_vss_bus [expr {$bottom - 0.5}] [expr {$u_vss_bus + $bus_width}] [expr {$top - 1.5}]
    trect metal2 $u_vdd_bus [expr {$bottom + 1.5}] [expr {$u_vdd_bus + $bus_width}] [expr {$top + 0.5}]
    set low [tcl::mathfunc::min {*}$rails(vring,$side) $strap_y]
    set high [tcl::mathfunc::max {*}$rails(vring,$side) $strap_y]
    trect metal2 [expr {-$ring_gap - $bus_width}] [expr {$low - 0.5}] [expr {-$ring_gap}] [expr {$high + 0.5}]
    lappend vss_ends [gx $u_vss_bus] [gx [expr {$u_vss_bus + $bus_width}]]
    lappend vdd_ends [gx $u_vdd_bus] [gx [expr {$u_vdd_bus + $bus_width}]]
    lappend spines [gx $right_spine]
}
horizontal metal4 $clk_y {*}$spines
rect metal2 [tcl::mathfunc::min {*}$vss_ends] [expr {$bottom - 0.5}] [tcl::mathfunc::max {*}$vss_ends] [expr {$bottom + 0.5}]
rect metal2 [tcl::mathfunc::min {*}$vdd_ends] [expr {$top - 0.5}] [tcl::mathfunc::max {*}$vdd_ends] [expr {$top + 0.5}]

# RING RAIL, GROUND AND WELL
# vring leaves the ring towards its far side, as its strip's own run does, straight into the left
# bus, which a strap over the ring's upper end joins to the right bus. The ground border's lower
# end drops to the vss strap. The well leaves on metal3 from the upper end of its strip and goes
# up, clear of the stages and of the clock strap under the column, because the input's own
# current is measured in whole ring periods but not in whole clock periods.
set ring_lower $ring_y
set left_bus [expr {$left_edge + $ring_gap + $bus_width / 2.0}]
set right_bus [expr {$right_edge - $ring_gap - $bus_width / 2.0}]
lassign [turn $ring_x $ring_y $ring(vring)] xr yr
via 1 $xr $yr
horizontal metal2 $yr $left_bus $xr
rect metal2 [expr {$left_bus - $bus_width / 2.0}] [expr {$strap_y - 0.4}] [expr {$right_bus + $bus_width / 2.0}] [expr {$strap_y + 0.4}]

set ring_far [expr {$ring_x - ($ring_top - $ring_bottom)}]
bus_vias [expr {$ring_far + 1.5}] [expr {$ring_x - 1.5}] [expr {$ring_lower + 0.05}] [expr {$ring_lower + 0.45}]
rect metal2 [expr {$ring_far + 1.5}] $bottom [expr {$ring_x - 1.5}] [expr {$ring_lower + 0.45}]

lassign [turn $ring_x $ring_y $ring(well)] xw yw
set yw [expr {$ring_upper - 1.4}]
via 1 $xw $yw
pad metal2 $xw $yw 0.4 0.4
via2_wide $xw $yw
set well_end [expr {$top + 1.5}]
vertical metal3 $xw $yw $well_end

# PORTS
port_label vdd metal2 [expr {$right_edge + $u_vdd_bus + 0.4}] $top
port_label vss metal2 [expr {$right_edge + $u_vss_bus + 0.4}] $bottom
port_label vring metal2 $right_bus $strap_y
port_label well metal3 $xw $well_end
port_label clk metal4 $ring_x $clk_y

# CHECK AND WRITE
select top cell
puts "core: bounding box [box values] um"
drc on
drc check
drc catchup
puts "core: [drc list count total] Magic DRC errors"
gds write $gds_file
quit -noprompt
