* viswell converter, analog part

.subckt viswell vdd vddd vss vin vref clk ring_clk s0 s1 s2 s3 s4

* BIAS AND RING RAIL
xbias vdd vss vbn bias
* The regulator's feedback gate is a port of its own so that a bench can break the loop there.
xldo vdd vss vref vbn vring vring ldo

* CORE
xcore vdd vddd vring vss vin clk ring_clk s0 s1 s2 s3 s4 core

* INPUT FILTER
* 1 pF against the 50 kOhm source gives 50 ns and soaks up the ring's kickback onto the well.
xcin vin vss cap_cmim w=25.8u l=25.8u

* ESTIMATED WIRE LOADS
cw_vring vring vss 10f
cw_vbn vbn vss 5f
cw_vin vin vss 10f
.ends viswell
