* ring: tuning curve of the loaded ring over the input range
.include $ROOT/netlist/core.spice

.param window=75n
.csparam npoints=12
.csparam window={window}
.csparam vmid={vref/2}
.csparam vhalf={vdd/2}

* SUPPLIES
vdd vdd 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vring vring 0 {vref}

* INPUT
* Twelve equal steps from 0.55 to 1.1 V, each held for one window.
vin vin_src 0 pwl(0 0.55 75n 0.55 75.1n 0.60 150n 0.60 150.1n 0.65 225n 0.65 225.1n 0.70
+ 300n 0.70 300.1n 0.75 375n 0.75 375.1n 0.80 450n 0.80 450.1n 0.85 525n 0.85 525.1n 0.90
+ 600n 0.90 600.1n 0.95 675n 0.95 675.1n 1.00 750n 1.00 750.1n 1.05 825n 1.05 825.1n 1.10)
rin vin_src well 50k

* SAMPLE CLOCK
vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
rclk clk_src clk_in 1k
xclk clk clk_in vdd_clock 0 sg13g2_inv_1

xcore vdd vring 0 well clk ring_clk s0 s1 s2 s3 s4 core

* The ring's n-well holds only the ring PMOS and their dummies. The kit has no plain n-well to
* substrate junction model, so the outer junction of its isolation box stands in, sized to the
* drawn well (14.2 um x 2.71 um, layout/ring.tcl).
xwell well 0 ddnwpsub w=14.2u l=2.71u

.ic v(xcore.p0)=0 v(xcore.p1)={vref} v(xcore.p2)=0
.option method=trap reltol=5e-4
* Trapezoidal integration at reltol 5e-4: at ff the ring reads 140.04 MHz at 0.55 V against
* 140.13 at reltol 1e-4, within 0.1%, and costs 110 CPU-seconds against 127 for gear at 1e-3,
* which reads 140.25 (design notes, Benches).

.control
set num_threads=1
save v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.o0) v(xcore.o1)
save v(xcore.o2) v(xcore.o3) v(xcore.o4)
* The step is capped at 100 ps, as in the regulator bench. With the shifters' outputs buffered,
* their latch nodes are light, and mismatch sample 10 at tt stopped with "timestep too small" at
* 397.5 ns after 200 ps steps across a flip of shifter 0's latch (design notes, Benches).
tran 200p 900n 0 100p

* FREQUENCY PER WINDOW
* Two periods from 15 ns into each window. The well settles in about 5 ns, and the slowest ring
* (ss at 1.1 V, 54 MHz with the drawn cells) still fits three periods before the next step.
let freq = vector(npoints)
let missing = 0
let k = 0
while k < npoints
  let tstart = k * window + 15n
  let ta = 0
  let tb = 0
  meas tran ta when v(xcore.p0)=$&vmid rise=1 td=$&tstart
  meas tran tb when v(xcore.p0)=$&vmid rise=3 td=$&tstart
  let tstop = (k + 1) * window
  if tb > ta & tb < tstop
    let freq[k] = 2 / (tb - ta)
  else
    let freq[k] = 0
    let missing = missing + 1
  end
  let k = k + 1
end

let span_ratio = freq[npoints - 1] / freq[0]
let monotonic = 1
let k = 1
while k < npoints
  if freq[k] >= freq[k - 1]
    let monotonic = 0
  end
  let k = k + 1
end
* PHASE DELAYS
* Ring phase at vring/2 to its level shifter's output at vdd/2, each edge, in the first window.
let rise = vector(5)
let fall = vector(5)
let k = 0
foreach phase 0 1 2 3 4
  let tp = 0
  let to = 0
  meas tran tp when v(xcore.p$phase)=$&vmid rise=1 td=15n
  meas tran to when v(xcore.o$phase)=$&vhalf rise=1 td=$&tp
  let rise[k] = to - tp
  if tp = 0 | to <= tp
    let missing = missing + 1
  end
  let tp = 0
  let to = 0
  meas tran tp when v(xcore.p$phase)=$&vmid fall=1 td=15n
  meas tran to when v(xcore.o$phase)=$&vhalf fall=1 td=$&tp
  let fall[k] = to - tp
  if tp = 0 | to <= tp
    let missing = missing + 1
  end
  let k = k + 1
end
let phase_delay_ps = mean(rise) / 2 * 1e12 + mean(fall) / 2 * 1e12
let phase_spread_ps = vecmax(rise) - vecmin(rise)
if vecmax(fall) - vecmin(fall) > phase_spread_ps
  let phase_spread_ps = vecmax(fall) - vecmin(fall)
end
let phase_spread_ps = phase_spread_ps * 1e12

* INTERVALS
* Eleven successive crossings around the ring in the first window, from the first p4 fall after
* 15 ns: p0 rise, p1 fall, p2 rise, p3 fall, p4 rise, p0 fall, p1 rise, p2 fall, p3 rise, p4 fall.
* ring_interval_ps_k ends on the k-th of these, so ring_interval_ps_0 ends on p0 rise and
* ring_interval_ps_9 on p4 fall. interval_ps_k is the same at the shifter outputs, each taken as the
* first crossing of the same edge after its ring phase. At ff a shifter rises more than one ring
* interval later than it falls, so the outputs change order and an interval ending on a fall can be
* negative.
let interval = vector(10)
let ring_interval = vector(10)
let n = 0
let rising = 0
let tprev = 0
let pprev = 15n
foreach phase 4 0 1 2 3 4 0 1 2 3 4
  let to = 0
  let tp = 0
  if rising
    meas tran tp when v(xcore.p$phase)=$&vmid rise=1 td=$&pprev
    meas tran to when v(xcore.o$phase)=$&vhalf rise=1 td=$&tp
  else
    meas tran tp when v(xcore.p$phase)=$&vmid fall=1 td=$&pprev
    meas tran to when v(xcore.o$phase)=$&vhalf fall=1 td=$&tp
  end
  if tp <= pprev | to <= tp | to > window
    let missing = missing + 1
  end
  if n > 0
    let interval[n - 1] = to - tprev
    let ring_interval[n - 1] = tp - pprev
  end
  let tprev = to
  let pprev = tp
  let rising = 1 - rising
  let n = n + 1
end
let interval = interval * 1e12
let ring_interval = ring_interval * 1e12
let interval_spread_ps = vecmax(interval) - vecmin(interval)
let ring_interval_spread_ps = vecmax(ring_interval) - vecmin(ring_interval)

* The even intervals end on rising edges and the odd ones on falling edges. Each set has its own
* spread, because the pull-ups are much slower than the pull-downs.
let rising_interval = vector(5)
let falling_interval = vector(5)
let k = 0
while k < 10
  let interval_ps_$&k = interval[k]
  let ring_interval_ps_$&k = ring_interval[k]
  let k = k + 1
end
let k = 0
while k < 5
  let rising_interval[k] = interval[2 * k]
  let falling_interval[k] = interval[2 * k + 1]
  let k = k + 1
end
let rise_interval_spread_ps = vecmax(rising_interval) - vecmin(rising_interval)
let fall_interval_spread_ps = vecmax(falling_interval) - vecmin(falling_interval)
let k = 0
while k < 5
  let rising_interval[k] = ring_interval[2 * k]
  let falling_interval[k] = ring_interval[2 * k + 1]
  let k = k + 1
end
let ring_rise_interval_spread_ps = vecmax(rising_interval) - vecmin(rising_interval)
let ring_fall_interval_spread_ps = vecmax(falling_interval) - vecmin(falling_interval)

let f_lo_mhz = freq[0] / 1e6
let f_hi_mhz = freq[npoints - 1] / 1e6
let slope_hi_mhz_per_v = (freq[npoints - 2] - freq[npoints - 1]) / 0.05 / 1e6
* A window without two periods, or a phase without its edges, leaves the figures unprinted, so
* the rows fail.
if missing > 0
  echo "ring stopped in $&missing windows"
else
  print f_lo_mhz f_hi_mhz slope_hi_mhz_per_v span_ratio monotonic phase_delay_ps phase_spread_ps
  print interval_ps_0 interval_ps_1 interval_ps_2 interval_ps_3 interval_ps_4
  print interval_ps_5 interval_ps_6 interval_ps_7 interval_ps_8 interval_ps_9 interval_spread_ps
  print ring_interval_ps_0 ring_interval_ps_1 ring_interval_ps_2 ring_interval_ps_3 ring_interval_ps_4
  print ring_interval_ps_5 ring_interval_ps_6 ring_interval_ps_7 ring_interval_ps_8 ring_interval_ps_9
  print ring_interval_spread_ps rise_interval_spread_ps fall_interval_spread_ps
  print ring_rise_interval_spread_ps ring_fall_interval_spread_ps
end
.endc
.end
