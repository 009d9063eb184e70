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

# A metal2 to metal3 via under a 0.4 um metal3 pad: the corners of the phase wires, whose
# metal3 legs are 0.4 um wide, and the foot of each sampler output's stack
proc via2_wide {x y} {
    via 2 $x $y
    pad metal3 $x $y 0.4 0.4
}

# Rows of vias from a rail's metal1 to a bus's metal2, 0.5 um apart, centred on the overlap
proc bus_vias {x1 x2 y1 y2} {
    set columns [expr {int(($x2 - $x1 - 0.3) / 0.5) + 1}]
    set rows [expr {int(($y2 - $y1 - 0.3) / 0.5) + 1}]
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
# Every pin position below comes from the cells as they are read, so a resized sampler moves its
# row, its wires and the buses with it.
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
array set ring [measure ring p1 p2 vring well vss]
array set delay [measure sg13g2_dlygate4sd3_1 A X]
array set dummy [measure pin_load in]

proc x {point} {return [lindex $point 0]}
proc y {point} {return [lindex $point 1]}

lassign $sampler(bbox) sampler_left sampler_bottom sampler_right sampler_top
lassign $shifter(bbox) shifter_left shifter_bottom shifter_right shifter_top
lassign $ring(bbox) ring_left ring_bottom ring_right ring_top
set sampler_width [expr {$sampler_right - $sampler_left}]
set shifter_width [expr {$shifter_right - $shifter_left}]
set ring_pitch [expr {[x $ring(p2)] - [x $ring(p1)]}]
set delay_height 3.78                  ;# kit row height

load core -silent
box values 0 0 0 0

# Placement at a cell's own origin. Orientations as getcell: 0, h (mirrored left to right),
# v (upside down) and 180.
proc place {cell orient x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc transform {orient x y point} {
    lassign $point px py
    switch $orient {
        0 {return [list [expr {$x + $px}] [expr {$y + $py}]]}
        h {return [list [expr {$x - $px}] [expr {$y + $py}]]}
        v {return [list [expr {$x + $px}] [expr {$y - $py}]]}
        180 {return [list [expr {$x - $px}] [expr {$y - $py}]]}
    }
}

# FLOORPLAN
# Bottom to top: the ring turned upside down, the phase channel, the five level shifters abutted
# in one row, the output channel, the clk spine, the delay cells and the sampler row. Column j
# carries phase (j + 1) mod 5, the order in which the ring's stages drive their outputs.
set phase_of {1 2 3 4 0}
set sampler_gap 1.0
set sampler_pitch [expr {$sampler_width + $sampler_gap}]

# Each phase is tapped on the drain strap of the stage that drives it, 0.64 um right of that
# stage's gate and 1.3 um up in the ring (layout/ring.tcl). Every shifter then takes its phase
# straight from the driving stage, and p0's feedback wire lies beyond its tap.
set ring_x 0.0
set ring_y [expr {$ring_top + 3.0}]
set first_gate [expr {[x $ring(p1)] - $ring_pitch}]
for {set j 0} {$j < 5} {incr j} {
    lappend tap [list [expr {$ring_x + $first_gate + 0.64 + $ring_pitch * $j}] [expr {$ring_y - 1.3}]]
}

# Level shifters, mirrored so that out lies left of outb as inp lies left of inn on the sampler
set shifter_in_x [expr {$shifter_right - [x $shifter(in)]}]
set shifter_x2 [expr {[x [lindex $tap 2]] - $shifter_in_x}]
set shifter_y [expr {$ring_y + 2.2}]
for {set j 0} {$j < 5} {incr j} {
    set left [expr {$shifter_x2 + $shifter_width * ($j - 2)}]
    set origin [snap [expr {$left + $shifter_right}]]
    lappend shifter_origin $origin
    lappend shifter_in [transform h $origin $shifter_y $shifter(in)]
    lappend shifter_out [transform h $origin $shifter_y $shifter(out)]
    lappend shifter_outb [transform h $origin $shifter_y $shifter(outb)]
}
set low_half [expr {([x [lindex $shifter_outb 0]] - [x [lindex $shifter_out 0]]) / 2.0}]
set high_half [expr {([x $sampler(inn)] - [x $sampler(inp)]) / 2.0}]
set mid_half [expr {($low_half + $high_half) / 2.0}]

# Output channel: two bands of five tracks 2.4 um apart, the two wires of a pair 1.2 um apart
set track_pitch 2.4
set track_half 0.6
set band_a [expr {$shifter_y + $shifter_top + 1.0}]
set band_b [expr {$band_a + 5 * $track_pitch}]
set spine_y [expr {$band_b + 4 * $track_pitch + $track_half + 1.0}]

# Delay cell and dummies turned by 180 degrees, their vss rail on top beside the samplers' own,
# their input under each sampler's inp wire. Only phase 0 has the kit delay cell; the other four
# have pin_load, a gate pair of the same row height.
set delay_top [snap [expr {$spine_y + 0.5 + $delay_height + 0.4}]]
set sampler_y [snap [expr {$delay_top + 0.5 - $sampler_bottom}]]

set centre [expr {([x [lindex $shifter_out 2]] + [x [lindex $shifter_outb 2]]) / 2.0}]
set pin_centre [expr {([x $sampler(inp)] + [x $sampler(inn)]) / 2.0}]
for {set j 0} {$j < 5} {incr j} {
    set origin [snap [expr {$centre - $pin_centre + $sampler_pitch * ($j - 2)}]]
    lappend sampler_origin $origin
    if {[lindex $phase_of $j] == 0} {
        lappend load_cell sg13g2_dlygate4sd3_1
        lappend load_pin $delay(A)
    } else {
        lappend load_cell pin_load
        lappend load_pin $dummy(in)
    }
    lappend delay_origin [snap [expr {$origin + [x $sampler(inp)] + [x [lindex $load_pin $j]]}]]
}

# PLACEMENT
place ring v $ring_x $ring_y
for {set j 0} {$j < 5} {incr j} {
    place level_shifter h [lindex $shifter_origin $j] $shifter_y
    place sampler 0 [lindex $sampler_origin $j] $sampler_y
    place [lindex $load_cell $j] 180 [lindex $delay_origin $j] $delay_top
}

# PHASE WIRES
# The shifters' pitch is wider than the ring's by delta, so shifter j sits delta * (j - 2) from
# its tap. Each wire runs right by delta * j / 2 + 0.15 on track a and back left on track b: all
# five have the same length, the same three metal2 legs and the same six vias. The metal3 legs
# are 0.4 um wide and padded at the corners, which gives the shortest their minimum area.
set delta [expr {$shifter_width - $ring_pitch}]
set track_pa [expr {$ring_y + 0.8}]
set track_pb [expr {$ring_y + 1.6}]
for {set j 0} {$j < 5} {incr j} {
    lassign [lindex $tap $j] xt yt
    lassign [lindex $shifter_in $j] xi yi
    set xm [expr {$xt + $delta * $j / 2.0 + 0.15}]
    via 1 $xt $yt
    vertical metal2 $xt $yt $track_pa
    via2_wide $xt $track_pa
    horizontal metal3 $track_pa $xt $xm 0.4
    via2_wide $xm $track_pa
    vertical metal2 $xm $track_pa $track_pb
    via2_wide $xm $track_pb
    horizontal metal3 $track_pb $xm $xi 0.4
    via2_wide $xi $track_pb
    vertical metal2 $xi $track_pb $yi
    via 1 $xi $yi

    # The phase's name in the top cell too, where a flat extraction keeps it for the benches
    port_label p[lindex $phase_of $j] metal3 [expr {($xt + $xm) / 2.0}] $track_pa
}

# OUTPUT PAIRS
# Pair j leaves its shifter low_half either side of its centre and reaches its sampler high_half
# either side. Going right by a on band a and left by b on band b, with a + b equal for every
# pair, gives five pairs of one length without a crossing. The middle legs sit mid_half either
# side, the mean of the two ends, so that out and outb are equally long too.
set pair_shift [expr {$sampler_pitch - $shifter_width}]
set extra 1.0
set inp_y [expr {$sampler_y + [y $sampler(inp)]}]
set inn_y [expr {$sampler_y + [y $sampler(inn)]}]
for {set j 0} {$j < 5} {incr j} {
    set start [expr {$shifter_y + [y $shifter(out)]}]
    set low [expr {([x [lindex $shifter_out $j]] + [x [lindex $shifter_outb $j]]) / 2.0}]
    set high [expr {[lindex $sampler_origin $j] + $pin_centre}]
    set middle [expr {$low + $pair_shift * $j / 2.0 + $extra}]
    set ya [expr {$band_a + (4 - $j) * $track_pitch}]
    set yb [expr {$band_b + $j * $track_pitch}]
    # side -1 is out (o), +1 is outb (ob)
    foreach side {-1 1} end_y [list $inp_y $inn_y] {
        set x1 [expr {$low + $side * $low_half}]
        set x2 [expr {$middle + $side * $mid_half}]
        set x3 [expr {$high + $side * $high_half}]
        set y1 [expr {$ya - $side * $track_half}]
        set y2 [expr {$yb + $side * $track_half}]
        vertical metal2 $x1 $start $y1
        via 2 $x1 $y1
        horizontal metal3 $y1 $x1 $x2
        via 2 $x2 $y1
        vertical metal2 $x2 $y1 $y2
        via 2 $x2 $y2
        horizontal metal3 $y2 $x2 $x3
        via 2 $x3 $y2
        vertical metal2 $x3 $y2 $end_y
        via 1 $x3 $end_y
    }
    set x_inp [expr {$high - $high_half}]
    set delay_a [transform 180 [lindex $delay_origin $j] $delay_top [lindex $load_pin $j]]
    via 1 $x_inp [y $delay_a]
}

# CLOCK
# A metal4 spine under the delay cells with one equal metal3 tap up to each sampler's clk bar
set clk_first [expr {[lindex $sampler_origin 0] + [x $sampler(clk)]}]
set clk_last [expr {[lindex $sampler_origin 4] + [x $sampler(clk)]}]
set clk_y [expr {$sampler_y + [y $sampler(clk)]}]
horizontal metal4 $spine_y $clk_first $clk_last
for {set j 0} {$j < 5} {incr j} {
    set xc [expr {[lindex $sampler_origin $j] + [x $sampler(clk)]}]
    via 3 $xc $spine_y
    vertical metal3 $xc $spine_y $clk_y
}

# SAMPLER OUTPUTS
# Up from q to metal5 and over the top of the row
set top_edge [expr {$sampler_y + $sampler_top + 1.5}]
for {set j 0} {$j < 5} {incr j} {
    lassign [transform 0 [lindex $sampler_origin $j] $sampler_y $sampler(q)] xq yq
    via2_wide $xq $yq
    via 3 $xq $yq
    pad metal4 $xq $yq 0.4 0.4
    via 4 $xq $yq
    vertical metal5 $xq $yq $top_edge
    port_label s[lindex $phase_of $j] metal5 $xq $top_edge
}

# SUPPLY BUSES
# vdd on the left and vss on the right, 2 um of metal2 each, joined to the rails of each row by
# metal1 and a block of vias
set row_left [expr {[lindex $sampler_origin 0] + $sampler_left}]
set row_right [expr {[lindex $sampler_origin 4] + $sampler_right}]
set vdd_bus [expr {$row_left - 4.0}]
set vss_bus [expr {$row_right + 2.0}]
set bus_width 2.0
set ring_vss_y [expr {$ring_y - ($ring_top + $ring_bottom) / 2.0}]
set sampler_vdd [expr {$sampler_y + [y $sampler(vdd)]}]
set sampler_vss [expr {$sampler_y + [y $sampler(vss)]}]
set shifter_vdd [expr {$shifter_y + [y $shifter(vdd)]}]
set shifter_vss [expr {$shifter_y + [y $shifter(vss)]}]
set shifter_vring [expr {$shifter_y + [y $shifter(vring)]}]
set shifter_row_left [expr {[lindex $shifter_origin 0] - $shifter_right}]
set shifter_row_right [lindex $shifter_origin 4]
set delay_vdd [expr {$delay_top - $delay_height}]

rect metal2 $vdd_bus [expr {$shifter_vdd - 0.5}] [expr {$vdd_bus + $bus_width}] [expr {$sampler_vdd + 0.5}]
rect metal1 $vdd_bus [expr {$sampler_vdd - 0.25}] $row_right [expr {$sampler_vdd + 0.25}]
rect metal1 $vdd_bus [expr {$shifter_vdd - 0.15}] $shifter_row_left [expr {$shifter_vdd + 0.15}]
bus_vias $vdd_bus [expr {$vdd_bus + $bus_width}] [expr {$sampler_vdd - 0.25}] [expr {$sampler_vdd + 0.25}]
bus_vias $vdd_bus [expr {$vdd_bus + $bus_width}] [expr {$shifter_vdd - 0.25}] [expr {$shifter_vdd + 0.25}]
rect metal1 $vdd_bus [expr {$shifter_vdd - 0.25}] [expr {$vdd_bus + $bus_width}] [expr {$shifter_vdd + 0.25}]

# The delay cells' vss rail and the samplers' own share one strip of metal1.
rect metal1 $row_left [expr {$delay_top - 0.22}] [expr {$vss_bus + $bus_width}] [expr {$sampler_vss + 0.25}]
rect metal2 $vss_bus [expr {$ring_vss_y - 0.5}] [expr {$vss_bus + $bus_width}] [expr {$sampler_vss + 0.25}]
bus_vias $vss_bus [expr {$vss_bus + $bus_width}] [expr {$delay_top - 0.22}] [expr {$sampler_vss + 0.25}]
rect metal1 $shifter_row_right [expr {$shifter_vss - 0.15}] [expr {$vss_bus + $bus_width}] [expr {$shifter_vss + 0.15}]
rect metal1 $vss_bus [expr {$shifter_vss - 0.25}] [expr {$vss_bus + $bus_width}] [expr {$shifter_vss + 0.25}]
bus_vias $vss_bus [expr {$vss_bus + $bus_width}] [expr {$shifter_vss - 0.25}] [expr {$shifter_vss + 0.25}]
rect metal1 [expr {$ring_x + $ring_right - 0.5}] [expr {$ring_vss_y - 0.5}] [expr {$vss_bus + $bus_width}] [expr {$ring_vss_y + 0.5}]
bus_vias $vss_bus [expr {$vss_bus + $bus_width}] [expr {$ring_vss_y - 0.5}] [expr {$ring_vss_y + 0.5}]

# The delay cells' vdd rails join the vdd bus.
rect metal1 $vdd_bus [expr {$delay_vdd - 0.22}] [lindex $delay_origin 4] [expr {$delay_vdd + 0.22}]
bus_vias $vdd_bus [expr {$vdd_bus + $bus_width}] [expr {$delay_vdd - 0.22}] [expr {$delay_vdd + 0.22}]

# RING RAIL AND WELL
# vring leaves the ring downwards on metal2 and climbs on its own bus to the shifters' vring rail.
set vring_bus [expr {$ring_x + $ring_left - 2.5}]
set below [expr {$ring_y - $ring_top - 1.0}]
lassign [transform v $ring_x $ring_y $ring(vring)] xr yr
via 1 $xr $yr
vertical metal2 $xr $yr $below
horizontal metal2 $below $vring_bus $xr
rect metal2 [expr {$vring_bus - 0.5}] [expr {$below - 0.5}] [expr {$vring_bus + 0.5}] [expr {$shifter_vring + 0.25}]
rect metal1 [expr {$vring_bus - 0.5}] [expr {$shifter_vring - 0.15}] $shifter_row_left [expr {$shifter_vring + 0.15}]
rect metal1 [expr {$vring_bus - 0.5}] [expr {$shifter_vring - 0.25}] [expr {$vring_bus + 0.5}] [expr {$shifter_vring + 0.25}]
bus_vias [expr {$vring_bus - 0.5}] [expr {$vring_bus + 0.5}] [expr {$shifter_vring - 0.25}] [expr {$shifter_vring + 0.25}]

# The well is tapped 4 um along its strip from the label, clear of the vring via above it.
lassign [transform v $ring_x $ring_y $ring(well)] xw yw
set xw [expr {$xw + 4.0}]
via 1 $xw $yw
vertical metal2 $xw $yw [expr {$below - 1.0}]

# RING CLOCK
# From xb0's output up to metal4 and out on the right
set xb0 [lsearch $phase_of 0]
lassign [transform 180 [lindex $delay_origin $xb0] $delay_top $delay(X)] xx yx
via 1 $xx $yx
via 2 $xx $yx
pad metal2 $xx $yx 0.4 0.4
pad metal3 $xx $yx 0.4 0.4
via 3 $xx $yx
horizontal metal4 $yx $xx [expr {$vss_bus + $bus_width + 1.0}]

# PORTS
port_label vdd metal2 [expr {$vdd_bus + 1.0}] [expr {$sampler_vdd - 2.0}]
port_label vss metal2 [expr {$vss_bus + 1.0}] [expr {$sampler_vss - 3.0}]
port_label vring metal2 $vring_bus $below
port_label well metal2 $xw [expr {$below - 1.0}]
port_label clk metal4 [expr {($clk_first + $clk_last) / 2.0 + 1.0}] $spine_y
port_label ring_clk metal4 [expr {$vss_bus + $bus_width + 1.0}] $yx

# CHECK AND WRITE
select top cell
puts "core: bounding box [box values] um"
drc on
drc check
drc catchup
puts "core: [drc list count total] Magic DRC errors"
gds write $gds_file
quit -noprompt
