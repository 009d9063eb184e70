# Via stacks shared by layout/core.tcl and layout/sampler.tcl, which each define pad first.
# via N x y places the cut viaN, 0.2 um square, with a pad on metalN below and metal(N+1) above,
# each at its minimum enclosure and long along the direction in which that metal runs there.
set via_pads {
    1 {0.3 0.3 0.2 0.29}
    2 {0.2 0.29 0.29 0.2}
    3 {0.29 0.2 0.2 0.29}
    4 {0.29 0.2 0.2 0.29}
}

proc via {n x y} {
    lassign [dict get $::via_pads $n] lower_w lower_h upper_w upper_h
    pad metal$n $x $y $lower_w $lower_h
    pad metal[expr {$n + 1}] $x $y $upper_w $upper_h
    pad via$n $x $y 0.2 0.2
}
