* viswell core: ring, level shifters and phase samplers

.subckt core vdd vddd vring vss well clk ring_clk s0 s1 s2 s3 s4

* RING
xring vring vss well p0 p1 p2 p3 p4 ring

* The ring's n-well holds only the ring PMOS and their dummies. The kit has no plain n-well to
* substrate junction model, so the outer junction of its isolation box stands in, sized to the
* estimated drawn well (12 um x 3 um).
xwell well vss ddnwpsub w=12u l=3u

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

* LOGIC PIN LOADS
* The p0 copy drives the counter clock. The other four carry the same cell as a dummy so that
* the five phases see equal loads.
* A kit delay cell, not a buffer: the counter and its hold register must change after the
* samplers' view of p0 on both edges. The sampler decides on out against outb, the counter clock
* on out alone. At ff, with a 50 ps buffer here, one sample in 100 decoded a ring cycle high
* (phase_tracking 10 transitions), which fits H + 1 taken after H had moved (design notes, Logic).
* The cell adds about 0.35 ns at tt (kit Liberty), far below the 3.3 ns half period of the
* fastest ring.
xb0 ring_clk o0 vddd vss sg13g2_dlygate4sd3_1
xb1 nc_b1 o1 vddd vss sg13g2_dlygate4sd3_1
xb2 nc_b2 o2 vddd vss sg13g2_dlygate4sd3_1
xb3 nc_b3 o3 vddd vss sg13g2_dlygate4sd3_1
xb4 nc_b4 o4 vddd vss sg13g2_dlygate4sd3_1

* ESTIMATED WIRE LOADS
* Wire capacitance is a parasitic, not a kit capacitor. The drawn cells bring their own wiring
* from extraction; these stand for the wires between them until the core's top level is drawn.
cw_p0 p0 vss 1.5f
cw_p1 p1 vss 1.5f
cw_p2 p2 vss 1.5f
cw_p3 p3 vss 1.5f
cw_p4 p4 vss 1.5f
cw_o0 o0 vss 2f
cw_o1 o1 vss 2f
cw_o2 o2 vss 2f
cw_o3 o3 vss 2f
cw_o4 o4 vss 2f
cw_ob0 ob0 vss 1f
cw_ob1 ob1 vss 1f
cw_ob2 ob2 vss 1f
cw_ob3 ob3 vss 1f
cw_ob4 ob4 vss 1f
cw_well well vss 3f
cw_clk clk vss 8f
.ends core
