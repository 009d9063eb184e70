* startup_vref: start-up with the reference in place before the supply ramps, or arriving after it
.include $ROOT/netlist/core.spice
.include $ROOT/netlist/viswell.spice

* vref_late = 0: vref stands at its value before the supply starts. vref_late = 1: it ramps in
* 1 us from 3 us, after the supply has settled at 2 us.
.param vref_late=0
.param vin=0.825

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 2u {vdd})
vdd_clock vdd_clock 0 pwl(0 0 2u {vdd})
vref vref 0 pwl(0 {vref * (1 - vref_late)} {1n + 3u * vref_late} {vref * (1 - vref_late)}
+ {2n + 4u * vref_late} {vref})

* INPUT
vin vin_src 0 {vin}
rin vin_src vin 50k

* SAMPLE CLOCK
vclk clk_src 0 pulse(0 {vdd} 2.5u 100p 100p 49.9n 100n)
rclk clk_src clk_in 1k
xclk clk clk_in vdd_clock 0 sg13g2_inv_1

xdut vdd 0 vin vref clk ring_clk s0 s1 s2 s3 s4 viswell

.option method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vring) v(xdut.vbn) v(xdut.xcore.p0)
* The step is capped at 100 ps, as in the startup bench (design notes, Benches).
tran 200p 8u 0 100p
let reference = v(vref)
let vring = v(xdut.vring)
let vbn = v(xdut.vbn)
let p0 = v(xdut.xcore.p0)
wrdata startup_vref.dat reference vring vbn p0
.endc
.end
