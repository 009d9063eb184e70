* converter: whole converter from a supply ramp, then 100 sample clocks at a DC input
.include $ROOT/netlist/core.spice
.include $ROOT/netlist/viswell.spice

.param vin=0.825
.param tclock=3u
.csparam tclock={tclock}
.csparam vdd={vdd}

* SUPPLY RAMP
* The sample clock's inverter is the chip's clock driver, not the IP, so it has a supply of its own
* and stays out of the supply figure. Every analog block and the core's kit cells are on vdd.
vdd vdd 0 pwl(0 0 2u {vdd})
vdd_clock vdd_clock 0 pwl(0 0 2u {vdd})
vref vref 0 pwl(0 0 2u {vref})

* INPUT
vin vin_src 0 {vin}
rin vin_src vin 50k

xdut vdd 0 vin vref clk ring_clk s0 s1 s2 s3 s4 viswell

.include $ROOT/benches/logic.inc

* Trapezoidal integration takes about 40% fewer CPU-seconds than gear here, with counts within
* one in a thousand of gear's (design notes, Benches).
.option method=trap reltol=1e-3

.control
set num_threads=1
* ngspice drops trtol to 1 once an XSPICE device is present, which triples the time points.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk valid phase count i(vdd) v(xdut.vring) v(xdut.vbn)
+ v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4)
let tstop = tclock + 10.8u
* The step is capped at 100 ps, as in the ring, regulator and start-up benches. Without the cap
* the tt run stopped with "timestep too small" in the well diode at 11.780 us, on every rerun of
* the same deck (design notes, Benches).
tran 200p $&tstop 0 100p

* SUPPLY AND RIPPLE
* Over the sample clocks only: from the first sampler edge to the end.
let tfirst = tclock + 50n
meas tran isupply avg i(vdd) from=$&tfirst to=$&tstop
meas tran vring_max max v(xdut.vring) from=$&tfirst to=$&tstop
meas tran vring_min min v(xdut.vring) from=$&tfirst to=$&tstop
let supply_ua = -isupply * 1e6
let vring_ripple_mv = (vring_max - vring_min) * 1e3
let vring_mean_v = (vring_max + vring_min) / 2
print supply_ua vring_ripple_mv vring_mean_v

* WAVEFORMS FOR THE POST SCRIPT
let vring = v(xdut.vring)
let vbn = v(xdut.vbn)
let p0 = v(xdut.xcore.p0)
let p1 = v(xdut.xcore.p1)
let p2 = v(xdut.xcore.p2)
let p3 = v(xdut.xcore.p3)
let p4 = v(xdut.xcore.p4)
let clock = v(clk)
wrdata converter.dat clock p0 p1 p2 p3 p4 vring vbn valid count phase
.endc
.end
