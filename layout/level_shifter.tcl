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
set height 6.0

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

# Row centres, bottom to top
set y_vring 0.39
set y_pi 1.0
set y_in 1.46
set y_ni 1.92
set y_vss 2.51
set y_n 3.15
set y_p 4.07
set y_out 4.66
set y_outb 5.11
set y_vdd 5.6

# WELLS
paint_box nwell -1.4 0.0 1.4 1.46
paint_box nwell -1.4 3.61 1.4 $height

# VRING INVERTER
paint_box nsd -1.1 0.24 1.1 0.54
paint_box nsc -1.0 0.31 1.0 0.47
paint_box pdiff -0.57 [expr {$y_pi - 0.075}] 0.0 [expr {$y_pi + 0.075}]
ear pdiff pdc -0.57 $y_pi
ear pdiff pdc 0.0 $y_pi
paint_box ndiff -0.57 [expr {$y_ni - 0.075}] 0.0 [expr {$y_ni + 0.075}]
ear ndiff ndc -0.57 $y_ni
ear ndiff ndc 0.0 $y_ni

# SUBSTRATE TIES
paint_box psd -1.2 2.36 -0.42 2.66
paint_box psc -1.12 2.43 -0.5 2.59
paint_box psd 0.42 2.36 1.2 2.66
paint_box psc 0.5 2.43 1.12 2.59

# LATCH NMOS
paint_box ndiff -0.72 [expr {$y_n - 0.15}] 0.72 [expr {$y_n + 0.15}]
foreach x {-0.57 0.0 0.57} { cut ndc $x $y_n }

# LATCH PMOS
# One strip from outb to out: P1, S1, the shared vdd source, S2, P2
paint_box pdiff -0.92 [expr {$y_p - 0.075}] 0.92 [expr {$y_p + 0.075}]
foreach x {-0.92 0.0 0.92} { ear pdiff pdc $x $y_p }
paint_box nsd -1.16 5.45 1.16 5.75
paint_box nsc -1.08 5.52 1.08 5.68

# GATES
paint_box poly [expr {$x_in - 0.065}] [expr {$y_pi - 0.255}] [expr {$x_in + 0.065}] [expr {$y_p + 0.255}]
paint_box poly [expr {$x_inb - 0.065}] [expr {$y_ni - 0.15}] [expr {$x_inb + 0.065}] [expr {$y_p + 0.255}]
paint_box poly [expr {$x_p1 - 0.065}] [expr {$y_p - 0.255}] [expr {$x_p1 + 0.065}] [expr {$y_out + 0.15}]
paint_box poly [expr {$x_p2 - 0.065}] [expr {$y_p - 0.255}] [expr {$x_p2 + 0.065}] [expr {$y_outb + 0.15}]
# Pads sit beside their lines to keep clear of the neighbouring metal
poly_contact -0.4 $y_in
poly_contact 0.37 $y_ni
poly_contact -0.45 $y_out
poly_contact 0.45 $y_outb

# RAILS
paint_box metal1 -1.4 0.24 1.4 0.54
paint_box metal1 -1.4 2.36 1.4 2.66
paint_box metal1 -1.4 5.45 1.4 5.75

# LOCAL WIRING
# vring and vss sources
paint_box metal1 -0.65 0.54 -0.49 [expr {$y_pi + 0.13}]
paint_box metal1 -0.65 [expr {$y_ni - 0.13}] -0.49 2.36
paint_box metal1 -0.08 $y_n 0.08 2.66
paint_box metal1 -0.08 [expr {$y_n - 0.13}] 0.08 [expr {$y_n + 0.13}]
paint_box metal1 -0.08 [expr {$y_p - 0.13}] 0.08 5.45

# inb from the inverter to the inb gate line
paint_box metal1 -0.08 [expr {$y_pi - 0.13}] 0.08 [expr {$y_ni + 0.08}]
paint_box metal1 -0.13 [expr {$y_ni - 0.08}] 0.5 [expr {$y_ni + 0.08}]

# in
paint_box metal1 -1.4 [expr {$y_in - 0.13}] -0.32 [expr {$y_in + 0.13}]

# out and outb columns
paint_box metal1 0.44 [expr {$y_n - 0.08}] 1.0 [expr {$y_n + 0.08}]
paint_box metal1 -1.0 [expr {$y_n - 0.08}] -0.44 [expr {$y_n + 0.08}]
paint_box metal1 0.84 [expr {$y_n - 0.08}] 1.0 $y_out
paint_box metal1 -1.0 [expr {$y_n - 0.08}] -0.84 $y_outb

# Cross coupling. The two wires overlap in x, so they run on metal2 at two heights.
paint_box metal1 -0.61 [expr {$y_out - 0.16}] -0.29 [expr {$y_out + 0.16}]
paint_box metal1 0.29 [expr {$y_outb - 0.16}] 0.61 [expr {$y_outb + 0.16}]
paint_box metal2 -0.45 [expr {$y_out - 0.1}] 0.92 [expr {$y_out + 0.1}]
paint_box metal2 -0.92 [expr {$y_outb - 0.1}] 0.45 [expr {$y_outb + 0.1}]
via -0.45 $y_out
via 0.92 $y_out
via -0.92 $y_outb
via 0.45 $y_outb

# PORTS
port_label vdd -1.4 5.45 1.4 5.75 1
port_label vring -1.4 0.24 1.4 0.54 2
port_label vss -1.4 2.36 1.4 2.66 3
port_label in -1.4 [expr {$y_in - 0.13}] -0.9 [expr {$y_in + 0.13}] 4
port_label out 0.84 3.4 1.0 3.8 5
port_label outb -1.0 3.4 -0.84 3.8 6

select top cell
gds write $gds_file
quit -noprompt
