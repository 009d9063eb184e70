* transfer: whole converter with the input stepped through 0.55, 0.825 and 1.1 V
.include $ROOT/netlist/core.spice
.include $ROOT/netlist/viswell.spice

* Supplies start settled, so the sample clocks start at 0.25 us, after the input filter settles.
.param tclock=0.25u
.param tstep=2u
.csparam tclock={tclock}
.csparam tstep={tstep}

* SUPPLIES
vdd vdd 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vref vref 0 {vref}

* INPUT
* Each level is held for 20 sample clocks. A step lands just after the ring interval of the last
* word of the level before, and the post script drops the first six words of each level.
vin vin_src 0 pwl(0 0.55 {tclock + tstep + 300n} 0.55 {tclock + tstep + 301n} 0.825
+ {tclock + 2 * tstep + 300n} 0.825 {tclock + 2 * tstep + 301n} 1.1)
rin vin_src vin 50k

xdut vdd 0 vin vref clk ring_clk s0 s1 s2 s3 s4 viswell

.include $ROOT/benches/logic.inc

.ic v(xdut.xcore.p0)=0 v(xdut.xcore.p1)={vref} v(xdut.xcore.p2)=0
* Trapezoidal integration takes about 40% fewer CPU-seconds than gear here, with counts within
* one in a thousand of gear's (design notes, Benches).
.option method=trap reltol=1e-3

.control
set num_threads=1
* ngspice drops trtol to 1 once an XSPICE device is present, which triples the time points.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk valid count
let tstop = tclock + 3 * tstep + 600n
* The step is capped at 100 ps, as in the converter bench. Without the cap the tt run stopped with
* "timestep too small" in the well diode at 2.935 us, on every rerun of the same deck (design
* notes, Benches).
tran 200p $&tstop 0 100p
let clock = v(clk)
wrdata transfer.dat clock valid count
.endc
.end
