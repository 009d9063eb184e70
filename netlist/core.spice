* viswell core: ring, level shifters and phase samplers

.subckt core vdd vring vss well clk ring_clk s0 s1 s2 s3 s4

* RING
xring vring vss well p0 p1 p2 p3 p4 ring

* LEVEL SHIFTERS
xls0 vdd vring vss p0 o0 ob0 level_shifter
xls1 vdd vring vss p1 o1 ob1 level_shifter
xls2 vdd vring vss p2 o2 ob2 level_shifter
xls3 vdd vring vss p3 o3 ob3 level_shifter
xls4 vdd vring vss p4 o4 ob4 level_shifter

* SAMPLERS
xs0 vdd vss clk o0 ob0 s0 sb0 sampler
xs1 vdd vss clk o1 ob1 s1 sb1 sampler
xs2 vdd vss clk o2 ob2 s2 sb2 sampler
xs3 vdd vss clk o3 ob3 s3 sb3 sampler
xs4 vdd vss clk o4 ob4 s4 sb4 sampler

* COUNTER CLOCK
* A kit delay cell, not a buffer: the counter must change after the samplers' view of p0 on both
* edges. The sampler decides on out against outb, the counter clock on out alone. At ff, with a
* 50 ps buffer here, one sample in 100 decoded a ring cycle high (phase_tracking 10 transitions),
* which fits H + 1 taken after H had moved (design notes, Logic). The cell adds about 0.35 ns at tt
* (kit Liberty), far below the 3.3 ns half period of the fastest ring. It is analog IP on vdd and
* counts in the supply current.
xb0 ring_clk o0 vdd vss sg13g2_dlygate4sd3_1

* PHASE LOAD DUMMIES
* o1 to o4 carry the delay cell's input load so that the five phases stay matched. A gate pair
* with nothing behind it, because a dummy delay cell switches at the ring rate for nothing
* (3.2 uA each at tt).
xd1 o1 vdd vss pin_load
xd2 o2 vdd vss pin_load
xd3 o3 vdd vss pin_load
xd4 o4 vdd vss pin_load

.ends core
