* startup: supply ramp with the input held at 0 V, then the input stepped to 0.55 V
.include $ROOT/netlist/core.spice
.include $ROOT/netlist/viswell.spice

.param tstep=4u
.csparam tstep={tstep}
.csparam vmid={vref/2}

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 2u {vdd})
vdd_clock vdd_clock 0 pwl(0 0 2u {vdd})
vref vref 0 pwl(0 0 2u {vref})

* INPUT
* At 0 V through the supply ramp, as when the source comes up after the supply, then into range.
vin vin_src 0 pwl(0 0 {tstep} 0 {tstep + 100n} 0.55)
rin vin_src vin 50k

* SAMPLE CLOCK
vclk clk_src 0 pulse(0 {vdd} 2.5u 100p 100p 49.9n 100n)
rclk clk_src clk_in 1k
xclk clk clk_in vdd_clock 0 sg13g2_inv_1

xdut vdd 0 vin vref clk ring_clk s0 s1 s2 s3 s4 viswell

.option method=gear reltol=1e-3

.control
set num_threads=1
save i(vin) v(vin) v(xdut.xcore.p0)
* The step is capped at 100 ps, as in the ring and regulator benches: with 200 ps steps the ff
* run of make crossings at 35c7bc2 stopped with "timestep too small" at 5.343 us (design notes,
* Benches).
tran 200p 5.5u 0 100p

* INPUT AT 0 V
* Over the microsecond before the step. The current leaves the input towards the source.
meas tran iin_zero avg i(vin) from=3u to=$&tstep
meas tran well_zero_v avg v(vin) from=3u to=$&tstep
let input_zero_ua = iin_zero * 1e6
let ta = 0
let tb = 0
meas tran ta when v(xdut.xcore.p0)=$&vmid rise=1 td=3u
meas tran tb when v(xdut.xcore.p0)=$&vmid rise=11 td=3u
let ring_zero_mhz = 0
if ta > 0 & tb > ta & tb < tstep
  let ring_zero_mhz = 10 / (tb - ta) / 1e6
end

* RECOVERY
* Periods of p0 after the step, against the mean of the last ten. Recovery is the time from the
* step to the first edge from which every period lies within 1% of that mean.
let edges = vector(400)
let count = 0
let last = 0
let more = 1
while more & count < 400
  let te = 0
  let rank = count + 1
  meas tran te when v(xdut.xcore.p0)=$&vmid rise=$&rank td=$&tstep
  if te > last
    let edges[count] = te
    let last = te
    let count = count + 1
  else
    let more = 0
  end
end
if count > 30
  let final_period = (edges[count - 1] - edges[count - 11]) / 10
  let settled = edges[0]
  let k = count - 2
  while k >= 0
    let period = edges[k + 1] - edges[k]
    if abs(period - final_period) > 0.01 * final_period
      let settled = edges[k + 1]
      let k = -1
    end
    let k = k - 1
  end
  let recovery_ns = (settled - tstep) * 1e9
  let ring_final_mhz = 1 / final_period / 1e6
  print input_zero_ua well_zero_v ring_zero_mhz ring_final_mhz recovery_ns
else
  echo "ring not running after the step ($&count edges)"
  print input_zero_ua well_zero_v ring_zero_mhz
end
.endc
.end
