source [file join [file dirname [file normalize [info script]]] leaf.tcl]

# DEVICES
# 0.5/0.13 um: the A pin's charge up to mid-swing, which also counts its first inner node
set device_width 0.5
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w $device_width l 0.13 nf 1 m 1 \
    guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w $device_width l 0.13 nf 1 m 1 \
    guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]

load pin_load -silent
select top cell
box values 0 0 0 0

# FLOORPLAN
# One kit row, 3.78 um high, with the kit's rails and n-well, so the tile takes the place of
# sg13g2_dlygate4sd3_1 in the core. The input pad is the delay cell's A pin, rect for rect.
# Both devices have their origin at the gate centre, with contacts 0.255 um either side. Poly
# reaches 0.18 um past the channel and Metal1 0.07 um short of its edge.
set width 0.96
set height 3.78
set x_gate 0.48
set y_nmos 0.85
set y_pmos 2.65
set y_in 1.745
set in_pad {0.285 1.41 0.915 2.08}
set poly_reach [expr {$device_width / 2.0 + 0.18}]
set metal_reach [expr {$device_width / 2.0 - 0.07}]

# RAILS AND TAPS
# The tile has no tap cell beside it in the core, so the substrate tap sits under vss and the
# well tap under vdd, as in the kit cells. The substrate tap sits 0.07 um lower than the kit's, so
# the NMOS clears it by 0.33 um (pSD.j) and its Metal1 still stays 0.18 um below the in pad.
rect metal1 0 -0.22 $width 0.22
rect psd 0 -0.22 $width 0.08
rect psc 0.1 -0.15 [expr {$width - 0.1}] 0.01
rect nwell -0.24 1.75 [expr {$width + 0.24}] 4.17
rect metal1 0 3.56 $width 4.0
rect nsd 0 3.63 $width 3.93
rect nsc 0.1 3.70 [expr {$width - 0.1}] 3.86

# GATE
place $nmos $x_gate $y_nmos
place $pmos $x_gate $y_pmos
rect poly [expr {$x_gate - 0.065}] [expr {$y_nmos + $poly_reach}] [expr {$x_gate + 0.065}] [expr {$y_pmos - $poly_reach}]
rect poly [expr {$x_gate - 0.15}] [expr {$y_in - 0.15}] [expr {$x_gate + 0.15}] [expr {$y_in + 0.15}]
rect pc [expr {$x_gate - 0.08}] [expr {$y_in - 0.08}] [expr {$x_gate + 0.08}] [expr {$y_in + 0.08}]
rect metal1 {*}$in_pad

# SOURCES AND DRAINS TO THE RAILS
foreach side {-1 1} {
    set x0 [expr {$x_gate + $side * 0.125}]
    set x1 [expr {$x_gate + $side * 0.385}]
    rect metal1 [expr {min($x0, $x1)}] 0 [expr {max($x0, $x1)}] [expr {$y_nmos + $metal_reach}]
    rect metal1 [expr {min($x0, $x1)}] [expr {$y_pmos - $metal_reach}] [expr {max($x0, $x1)}] $height
}

# PORTS
pin in metal1 {*}$in_pad
pin vdd metal1 0 3.56 $width 4.0
pin vss metal1 0 -0.22 $width 0.22

# The abutment box is the kit's tile, 0 to 3.78 um, which the rails and the well overhang.
box values 0 0 ${width}um ${height}um
units internal
property FIXED_BBOX [box values]
units microns

# CHECK AND WRITE
select top cell
drc check
drc catchup
puts "pin_load: [drc list count total] Magic DRC errors, bounding box [box values] um"

file mkdir build/layout
gds write build/layout/pin_load.gds
quit -noprompt
