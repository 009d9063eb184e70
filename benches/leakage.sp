* leakage: input current of the ring's well with the ring running
.include $ROOT/netlist/core.spice

.param window=140n
.csparam npoints=3
.csparam window={window}
.csparam vmid={vref/2}

* SUPPLIES
vdd vdd 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vring vring 0 {vref}

* INPUT
* Both ends of the range and mid-scale, one window each.
vin vin_src 0 pwl(0 0.55 140n 0.55 140.1n 0.825 280n 0.825 280.1n 1.1)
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
* The step is held to 20 ps because the well's kickback charge is not integrated exactly. With
* 200 ps steps the error alone reads 1.4 nA at tt and 85 C, and with 20 ps it falls to about 30 pA.
* abstol 1e-14 keeps the current tolerance below the tens of pA that the bench reads.
.option method=gear reltol=1e-4 abstol=1e-14

.control
set num_threads=1
save v(xcore.p0) i(vin)
tran 20p 420n

* MEAN CURRENT PER WINDOW
* The mean is taken over five whole ring periods, so the well's kickback current cancels.
let current = vector(npoints)
let missing = 0
let k = 0
while k < npoints
  let tstart = k * window + 30n
  let tstop = (k + 1) * window
  let ta = 0
  let tb = 0
  meas tran ta when v(xcore.p0)=$&vmid rise=1 td=$&tstart
  meas tran tb when v(xcore.p0)=$&vmid rise=6 td=$&tstart
  if tb > ta & tb < tstop
    meas tran iin avg i(vin) from=$&ta to=$&tb
    let current[k] = abs(iin)
  else
    let missing = missing + 1
  end
  let k = k + 1
end

if missing > 0
  echo "ring stopped in $&missing windows"
else
  let input_max_na = vecmax(current) * 1e9
  let input_lo_na = current[0] * 1e9
  let input_hi_na = current[npoints - 1] * 1e9
  print input_max_na input_lo_na input_hi_na
end
.endc
.end
