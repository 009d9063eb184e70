set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file $root/build/layout/level_shifter.gds
file mkdir [file dirname $gds_file]

drc off
crashbackups stop
load level_shifter
units microns

# The drawing is centred on x = 0 and shifted right by half the cell width, so the cell starts at
# the origin. The out half is on the right, the outb half on the left.
set half_width 1.4

proc paint_box {layer x1 y1 x2 y2} {
    global half_width
    box values [expr {$x1 + $half_width}]um ${y1}um [expr {$x2 + $half_width}]um ${y2}um
    paint $layer
}

proc cut {type x y} {
    paint_box $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# 0.3 um square of diffusion around a contact, for the 0.15 um wide devices
proc ear {diffusion contact x y} {
    paint_box $diffusion [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut $contact $x $y
}

proc via {x y} {
    paint_box metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    paint_box metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# From a rail's metal1 up to metal3, with the metal2 pad at its minimum area
proc stack {x y} {
    via $x $y
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint_box metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

proc poly_contact {x y} {
    paint_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
}

proc port_label {name x1 y1 x2 y2 index} {
    global half_width
    box values [expr {$x1 + $half_width}]um ${y1}um [expr {$x2 + $half_width}]um ${y2}um
    label $name c metal1
    port $name make $index
}

# Gate centres. The in and inb gates of the latch and the in gate of the vring
# inverter sit on two vertical poly lines.
set x_in -0.285
set x_inb 0.285
set x_p1 -0.635
set x_p2 0.635

# Row centres, bottom to top. Rails are 0.3 um high. The input PMOS is 0.45 um wide from 1.0 um up,
# and the latch NMOS 0.6 um wide, its top 0.31 um below the upper n-well.
set y_vring 0.39
set y_pi 1.225
set y_in 1.91
set y_ni 2.37
set y_vss 2.91
set y_n 3.6
set y_p 4.67
set y_latch 5.26
set y_latchb 5.71
set y_vdd 6.2
set y_po 6.8
set y_pin 7.3
set y_no 7.81
set y_vss_top 8.45

# WELLS
paint_box nwell -1.4 0.0 1.4 $y_in
paint_box nwell -1.4 [expr {$y_n + 0.61}] 1.4 [expr {$y_pin + 0.035}]

# VRING INVERTER
paint_box nsd -1.1 [expr {$y_vring - 0.15}] 1.1 [expr {$y_vring + 0.15}]
paint_box nsc -1.0 [expr {$y_vring - 0.08}] 1.0 [expr {$y_vring + 0.08}]
paint_box pdiff -0.72 [expr {$y_pi - 0.225}] 0.15 [expr {$y_pi + 0.225}]
cut pdc -0.57 $y_pi
cut pdc 0.0 $y_pi
paint_box ndiff -0.57 [expr {$y_ni - 0.075}] 0.0 [expr {$y_ni + 0.075}]
ear ndiff ndc -0.57 $y_ni
ear ndiff ndc 0.0 $y_ni

# SUBSTRATE TIE
# One tie, right of the latch gates and 0.35 um clear of them in x, which keeps it 0.33 um from
# the wider latch NMOS. It reaches down past the rail, where the left side holds the input NMOS.
paint_box psd 0.7 [expr {$y_vss - 0.36}] 1.24 [expr {$y_vss + 0.18}]
paint_box psc 0.78 [expr {$y_vss - 0.08}] 1.16 [expr {$y_vss + 0.08}]

# LATCH NMOS
paint_box ndiff -0.72 [expr {$y_n - 0.3}] 0.72 [expr {$y_n + 0.3}]
foreach x {-0.57 0.0 0.57} { cut ndc $x $y_n }

# LATCH PMOS
# One strip from latchb to latch: P1, S1, the shared vdd source, S2, P2
paint_box pdiff -0.92 [expr {$y_p - 0.075}] 0.92 [expr {$y_p + 0.075}]
foreach x {-0.92 0.0 0.92} { ear pdiff pdc $x $y_p }
# The vdd tap stops short of the two gate lines that pass under the rail.
paint_box nsd -0.21 [expr {$y_vdd - 0.15}] 0.21 [expr {$y_vdd + 0.15}]
paint_box nsc -0.12 [expr {$y_vdd - 0.08}] 0.12 [expr {$y_vdd + 0.08}]

# OUTPUT INVERTERS
# out on the right from latchb, outb on the left from latch, on the cross-coupled gate lines
paint_box pdiff -1.07 [expr {$y_po - 0.2}] 1.07 [expr {$y_po + 0.2}]
foreach x {-0.92 0.0 0.92} { cut pdc $x $y_po }
paint_box ndiff -1.07 [expr {$y_no - 0.075}] 1.07 [expr {$y_no + 0.075}]
foreach x {-0.92 0.0 0.92} { ear ndiff ndc $x $y_no }
paint_box psd -1.16 [expr {$y_vss_top - 0.15}] 1.16 [expr {$y_vss_top + 0.15}]
paint_box psc -1.08 [expr {$y_vss_top - 0.08}] 1.08 [expr {$y_vss_top + 0.08}]

# GATES
paint_box poly [expr {$x_in - 0.065}] [expr {$y_pi - 0.48}] [expr {$x_in + 0.065}] [expr {$y_p + 0.255}]
paint_box poly [expr {$x_inb - 0.065}] [expr {$y_ni - 0.15}] [expr {$x_inb + 0.065}] [expr {$y_p + 0.255}]
paint_box poly [expr {$x_p1 - 0.065}] [expr {$y_p - 0.255}] [expr {$x_p1 + 0.065}] [expr {$y_no + 0.33}]
paint_box poly [expr {$x_p2 - 0.065}] [expr {$y_p - 0.255}] [expr {$x_p2 + 0.065}] [expr {$y_no + 0.33}]
# Pads sit beside their lines to keep clear of the neighbouring metal
poly_contact -0.4 $y_in
poly_contact 0.37 $y_ni
poly_contact -0.45 $y_latch
poly_contact 0.45 $y_latchb

# RAILS
paint_box metal1 -1.4 [expr {$y_vring - 0.15}] 1.4 [expr {$y_vring + 0.15}]
paint_box metal1 -1.4 [expr {$y_vss - 0.15}] 1.4 [expr {$y_vss + 0.15}]
paint_box metal1 -1.4 [expr {$y_vdd - 0.15}] 1.4 [expr {$y_vdd + 0.15}]
paint_box metal1 -1.4 [expr {$y_vss_top - 0.15}] 1.4 [expr {$y_vss_top + 0.15}]

# The two vss rails are joined on metal3, because metal2 carries the cross coupling.
stack 0.0 $y_vss
stack 0.0 $y_vss_top
paint_box metal3 -0.1 $y_vss 0.1 $y_vss_top

# LOCAL WIRING
# vring and vss sources
paint_box metal1 -0.65 [expr {$y_vring + 0.15}] -0.49 [expr {$y_pi + 0.13}]
paint_box metal1 -0.65 [expr {$y_ni - 0.13}] -0.49 [expr {$y_vss - 0.15}]
paint_box metal1 -0.08 $y_n 0.08 [expr {$y_vss + 0.15}]
paint_box metal1 -0.08 [expr {$y_n - 0.13}] 0.08 [expr {$y_n + 0.13}]
paint_box metal1 -0.08 [expr {$y_p - 0.13}] 0.08 [expr {$y_vdd - 0.15}]
paint_box metal1 -0.08 [expr {$y_vdd + 0.15}] 0.08 [expr {$y_po + 0.13}]
paint_box metal1 -0.08 [expr {$y_no - 0.13}] 0.08 [expr {$y_vss_top - 0.15}]

# inb from the inverter to the inb gate line
paint_box metal1 -0.08 [expr {$y_pi - 0.13}] 0.08 [expr {$y_ni + 0.08}]
paint_box metal1 -0.13 [expr {$y_ni - 0.08}] 0.5 [expr {$y_ni + 0.08}]

# in
paint_box metal1 -1.4 [expr {$y_in - 0.13}] -0.32 [expr {$y_in + 0.13}]

# latch and latchb columns
paint_box metal1 0.44 [expr {$y_n - 0.08}] 1.0 [expr {$y_n + 0.08}]
paint_box metal1 -1.0 [expr {$y_n - 0.08}] -0.44 [expr {$y_n + 0.08}]
paint_box metal1 0.84 [expr {$y_n - 0.08}] 1.0 $y_latch
paint_box metal1 -1.0 [expr {$y_n - 0.08}] -0.84 $y_latchb

# out and outb, with a via where the core's wire starts
paint_box metal1 0.84 [expr {$y_po - 0.13}] 1.0 [expr {$y_no + 0.13}]
paint_box metal1 -1.0 [expr {$y_po - 0.13}] -0.84 [expr {$y_no + 0.13}]
via 0.92 $y_pin
via -0.92 $y_pin
paint_box metal2 0.82 [expr {$y_pin - 0.1}] 1.02 [expr {$y_pin + 0.65}]
paint_box metal2 -1.02 [expr {$y_pin - 0.1}] -0.82 [expr {$y_pin + 0.65}]

# Cross coupling. The two wires overlap in x, so they run on metal2 at two heights.
paint_box metal1 -0.61 [expr {$y_latch - 0.16}] -0.29 [expr {$y_latch + 0.16}]
paint_box metal1 0.29 [expr {$y_latchb - 0.16}] 0.61 [expr {$y_latchb + 0.16}]
paint_box metal2 -0.45 [expr {$y_latch - 0.1}] 0.92 [expr {$y_latch + 0.1}]
paint_box metal2 -0.92 [expr {$y_latchb - 0.1}] 0.45 [expr {$y_latchb + 0.1}]
via -0.45 $y_latch
via 0.92 $y_latch
via -0.92 $y_latchb
via 0.45 $y_latchb

# PORTS
port_label vdd -1.4 [expr {$y_vdd - 0.15}] 1.4 [expr {$y_vdd + 0.15}] 1
port_label vring -1.4 [expr {$y_vring - 0.15}] 1.4 [expr {$y_vring + 0.15}] 2
port_label vss -1.4 [expr {$y_vss - 0.15}] 1.4 [expr {$y_vss + 0.15}] 3
port_label in -1.4 [expr {$y_in - 0.13}] -0.9 [expr {$y_in + 0.13}] 4
# Labels sit just under the vias, from which the core's wires climb.
port_label out 0.84 [expr {$y_pin - 0.4}] 1.0 [expr {$y_pin - 0.2}] 5
port_label outb -1.0 [expr {$y_pin - 0.4}] -0.84 [expr {$y_pin - 0.2}] 6

select top cell
gds write $gds_file
quit -noprompt
