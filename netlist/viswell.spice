* viswell converter, analog part

.subckt viswell vdd vss vin vref clk ring_clk s0 s1 s2 s3 s4

* BIAS AND RING RAIL
xbias vdd vss vbn bias
* The regulator's feedback gate is a port of its own so that a bench can break the loop there.
xldo vdd vss vref vbn vring vring ldo

* CORE
xcore vdd vring vss vin clk ring_clk s0 s1 s2 s3 s4 core

* The ring's n-well holds only the ring PMOS and their dummies. The kit has no plain n-well to
* substrate junction model, so the outer junction of its isolation box stands in, sized to the
* drawn well (14.2 um x 2.71 um, layout/ring.tcl).
xwell vin vss ddnwpsub w=14.2u l=2.71u

* INPUT FILTER
* 1 pF against the 50 kOhm source gives 50 ns and soaks up the ring's kickback onto the well.
xcin vin vss cap_cmim w=25.8u l=25.8u

* ESTIMATED WIRE LOADS
cw_vring vring vss 10f
cw_vbn vbn vss 5f
cw_vin vin vss 10f
.ends viswell
