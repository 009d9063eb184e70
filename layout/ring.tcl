source [file join [file dirname [file normalize [info script]]] leaf.tcl]

# DEVICES
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.42 l 0.9 nf 1 m 1 \
    guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.6 l 0.13 nf 1 m 1 \
    guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]

load ring -silent
select top cell
box values 0 0 0 0

# FLOORPLAN
# Seven columns: dummy, stages 0 to 4, dummy. The generated devices have their origin
# at the gate centre, with contacts at +-0.64 um (PMOS) and +-0.255 um (NMOS).
set pitch 2.0
set x_first 1.9
set y_nmos 1.3
set y_pmos 2.81
set width 15.8
set height 5.8
set y_feedback 2.35
for {set k 0} {$k < 7} {incr k} {
    lappend column [expr {$x_first + $k * $pitch}]
}

# SUBSTRATE TAP RING
set top [expr {$height - 0.5}]
set right [expr {$width - 0.5}]
foreach {x0 y0 x1 y1} [list 0 0 $width 0.5  0 $top $width $height \
                            0 0 0.5 $height  $right 0 $width $height] {
    rect psd $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
}

# WELL AND WELL TAP
rect nwell 0.8 [expr {$y_pmos - 0.52}] [expr {$width - 0.8}] [expr {$y_pmos + 2.19}]
set y_tap [expr {$y_pmos + 1.49}]
rect nsd 1.1 $y_tap [expr {$width - 1.1}] [expr {$y_tap + 0.4}]
rect nsc 1.2 [expr {$y_tap + 0.12}] [expr {$width - 1.2}] [expr {$y_tap + 0.28}]
rect metal1 1.1 $y_tap [expr {$width - 1.1}] [expr {$y_tap + 0.4}]

# VRING RAIL
set y_vring [expr {$y_pmos + 0.69}]
rect metal1 [expr {[lindex $column 1] - 0.77}] $y_vring \
    [expr {[lindex $column 5] + 0.77}] [expr {$y_vring + 0.4}]

# DUMMIES
# Gate, source and drain go up to the well tap under one piece of Metal1.
foreach k {0 6} {
    set x [lindex $column $k]
    place $pmos $x $y_pmos
    rect poly [expr {$x - 0.45}] [expr {$y_pmos + 0.29}] [expr {$x + 0.45}] [expr {$y_pmos + 0.94}]
    rect pc [expr {$x - 0.08}] [expr {$y_pmos + 0.64}] [expr {$x + 0.08}] [expr {$y_pmos + 0.80}]
    rect metal1 [expr {$x - 0.77}] [expr {$y_pmos - 0.14}] [expr {$x + 0.77}] $y_tap
}

# STAGES
for {set i 0} {$i < 5} {incr i} {
    set x [lindex $column [expr {$i + 1}]]
    place $pmos $x $y_pmos
    place $nmos $x $y_nmos

    # gate: poly from the NMOS up to the PMOS, contact between them
    rect poly [expr {$x - 0.065}] 1.7 [expr {$x + 0.065}] [expr {$y_pmos - 0.3}]
    rect poly [expr {$x - 0.15}] 1.85 [expr {$x + 0.15}] 2.15
    rect pc [expr {$x - 0.08}] 1.92 [expr {$x + 0.08}] 2.08
    rect metal1 [expr {$x - 0.13}] 1.82 [expr {$x + 0.13}] 2.18

    # sources to the rails
    rect metal1 [expr {$x - 0.385}] 0.4 [expr {$x - 0.125}] 1.53
    rect metal1 [expr {$x - 0.77}] [expr {$y_pmos - 0.14}] [expr {$x - 0.51}] [expr {$y_vring + 0.1}]

    # output: NMOS drain over to the PMOS drain, then on to the next gate
    rect metal1 [expr {$x + 0.125}] 1.07 [expr {$x + 0.77}] 1.53
    rect metal1 [expr {$x + 0.51}] 1.07 [expr {$x + 0.77}] [expr {$y_pmos + 0.14}]
    if {$i < 4} {
        rect metal1 [expr {$x + 0.51}] 1.87 [expr {$x + $pitch}] 2.13
    }
}

# FEEDBACK
# p4 to p0 is the only long wire. It runs on Metal2 below the PMOS contacts, where it
# crosses no more than the four other output straps.
set x_in [lindex $column 1]
set x_out [expr {[lindex $column 5] + 0.64}]
rect via1 [expr {$x_in - 0.1}] 1.9 [expr {$x_in + 0.1}] 2.1
rect via1 [expr {$x_out - 0.1}] [expr {$y_feedback - 0.1}] [expr {$x_out + 0.1}] [expr {$y_feedback + 0.1}]
rect metal2 [expr {$x_in - 0.15}] 1.85 [expr {$x_in + 0.15}] [expr {$y_feedback + 0.15}]
rect metal2 [expr {$x_in - 0.15}] [expr {$y_feedback - 0.15}] [expr {$x_out + 0.13}] [expr {$y_feedback + 0.15}]

# PORTS
set x_mid [expr {$width / 2}]
pin vring metal1 [expr {$x_mid - 1}] $y_vring [expr {$x_mid + 1}] [expr {$y_vring + 0.4}]
pin vss metal1 [expr {$x_mid - 1}] 0 [expr {$x_mid + 1}] 0.5
pin well metal1 [expr {$x_mid - 1}] $y_tap [expr {$x_mid + 1}] [expr {$y_tap + 0.4}]
for {set i 0} {$i < 5} {incr i} {
    set x [lindex $column [expr {$i + 1}]]
    pin p$i metal1 [expr {$x - 0.13}] 1.82 [expr {$x + 0.13}] 2.18
}

# CHECK AND WRITE
select top cell
drc check
drc catchup
puts "ring: [drc list count total] Magic DRC errors, bounding box [box values] um"

file mkdir build/layout
gds write build/layout/ring.gds
quit -noprompt
