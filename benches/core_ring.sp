* core_ring: ring frequency and phase delays of the drawn core at mid-scale input

.csparam vmid={vref/2}
.csparam vhalf={vdd/2}

* SUPPLIES
vdd vdd 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vring vring 0 {vref}

* INPUT
vin vin_src 0 0.825
rin vin_src well 50k

* SAMPLE CLOCK
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)

xcore vdd vring 0 well clk ring_clk s0 s1 s2 s3 s4 core

* The extraction has no junction for the ring's well, so the converter's stand-in goes on the well
* here too (netlist/viswell.spice).
xwell well 0 ddnwpsub w=14.2u l=2.71u

.ic v(xcore.p0)=0 v(xcore.p1)={vref} v(xcore.p2)=0
.option method=gear reltol=1e-3

.control
set num_threads=1
save v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.o0) v(xcore.o1)
save v(xcore.o2) v(xcore.o3) v(xcore.o4)
tran 20p 80n

* FREQUENCY
* Two periods from 20 ns, after the well and the start-up have settled.
let missing = 0
let ta = 0
let tb = 0
meas tran ta when v(xcore.p0)=$&vmid rise=1 td=20n
meas tran tb when v(xcore.p0)=$&vmid rise=3 td=20n
if tb > ta
  let freq_mhz = 2 / (tb - ta) / 1e6
else
  let missing = missing + 1
end

* PHASE DELAYS
* Ring phase at vring/2 to its level shifter's output at vdd/2 after 20 ns. delayK_ps is the mean of
* both edges; edge_spread_ps is the wider of the rising and falling spreads, as phase_spread_ps in
* the ring bench.
let delay = vector(5)
let rises = vector(5)
let falls = vector(5)
let k = 0
foreach phase 0 1 2 3 4
  let tp = 0
  let to = 0
  meas tran tp when v(xcore.p$phase)=$&vmid rise=1 td=20n
  meas tran to when v(xcore.o$phase)=$&vhalf rise=1 td=$&tp
  if tp = 0 | to <= tp
    let missing = missing + 1
  end
  let rises[k] = to - tp
  let tp = 0
  let to = 0
  meas tran tp when v(xcore.p$phase)=$&vmid fall=1 td=20n
  meas tran to when v(xcore.o$phase)=$&vhalf fall=1 td=$&tp
  if tp = 0 | to <= tp
    let missing = missing + 1
  end
  let falls[k] = to - tp
  let delay[k] = (rises[k] + falls[k]) / 2 * 1e12
  let k = k + 1
end

* A missing edge leaves every figure unprinted, so the row fails.
if missing > 0
  echo "core ring stopped: $&missing edges missing"
else
  let delay0_ps = delay[0]
  let delay1_ps = delay[1]
  let delay2_ps = delay[2]
  let delay3_ps = delay[3]
  let delay4_ps = delay[4]
  let delay_spread_ps = vecmax(delay) - vecmin(delay)
  let edge_spread_ps = vecmax(rises) - vecmin(rises)
  if vecmax(falls) - vecmin(falls) > edge_spread_ps
    let edge_spread_ps = vecmax(falls) - vecmin(falls)
  end
  let edge_spread_ps = edge_spread_ps * 1e12
  print freq_mhz delay0_ps delay1_ps delay2_ps delay3_ps delay4_ps delay_spread_ps edge_spread_ps
end
.endc
.end
