* level_shifter_delay: the five level shifters driven by the drawn ring at both ends of the input range

.param window=130n
.csparam window={window}
.csparam vin_mid={vref/2}
.csparam vout_mid={vdd/2}

* SUPPLIES
* The shifters have their own vdd and vring sources, so their current can be read alone.
vdd_shift vdd_shift 0 {vdd}
vdd_load vdd_load 0 {vdd}
vring vring 0 {vref}
vring_shift vring_shift 0 {vref}

* RING
* The well sits at 0.55 V for the first window and at 1.1 V for the second.
vwell well 0 pwl(0 0.55 130n 0.55 130.1n 1.1)
xring vring 0 well p0 p1 p2 p3 p4 ring
.ic v(p0)=0 v(p1)={vref} v(p2)=0

* LEVEL SHIFTERS
xls0 vdd_shift vring_shift 0 p0 o0 ob0 level_shifter
xls1 vdd_shift vring_shift 0 p1 o1 ob1 level_shifter
xls2 vdd_shift vring_shift 0 p2 o2 ob2 level_shifter
xls3 vdd_shift vring_shift 0 p3 o3 ob3 level_shifter
xls4 vdd_shift vring_shift 0 p4 o4 ob4 level_shifter

* OUTPUT AND PHASE WIRES
* The worst pair of the drawn core's extraction less what the shifter, sampler and load cells
* hold themselves: 2.1 fF on out and 2.55 fF on outb, 0.85 fF of it between the two. Each phase
* carries 1.15 fF between the ring's own wiring and the shifter's input.
cw0 o0 0 1.25f
cwb0 ob0 0 1.7f
cwp0 o0 ob0 0.85f
cw1 o1 0 1.25f
cwb1 ob1 0 1.7f
cwp1 o1 ob1 0.85f
cw2 o2 0 1.25f
cwb2 ob2 0 1.7f
cwp2 o2 ob2 0.85f
cw3 o3 0 1.25f
cwb3 ob3 0 1.7f
cwp3 o3 ob3 0.85f
cw4 o4 0 1.25f
cwb4 ob4 0 1.7f
cwp4 o4 ob4 0.85f
cph0 p0 0 1.15f
cph1 p1 0 1.15f
cph2 p2 0 1.15f
cph3 p3 0 1.15f
cph4 p4 0 1.15f

* SAMPLERS
* Each window holds one rising and one falling edge of the 10 MHz clock, so the edges are measured
* with the samplers both resetting and evaluating, and the current carries their kickback.
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
xs0 vdd_load 0 clk o0 ob0 s0 sb0 sampler
xs1 vdd_load 0 clk o1 ob1 s1 sb1 sampler
xs2 vdd_load 0 clk o2 ob2 s2 sb2 sampler
xs3 vdd_load 0 clk o3 ob3 s3 sb3 sampler
xs4 vdd_load 0 clk o4 ob4 s4 sb4 sampler

* PIN LOADS
xdelay ring_clk o0 vdd_load 0 sg13g2_dlygate4sd3_1
xd1 o1 vdd_load 0 pin_load
xd2 o2 vdd_load 0 pin_load
xd3 o3 vdd_load 0 pin_load
xd4 o4 vdd_load 0 pin_load

.option method=trap reltol=5e-4

.control
set num_threads=1
save v(p0) v(p1) v(p2) v(p3) v(p4) v(o0) v(o1) v(o2) v(o3) v(o4)
save i(vdd_shift) i(vring_shift)
tran 100p 260n 0 100p

* DELAYS
* Worst over the five shifters and over the first five edges of each phase from 15 ns into each
* window. A failed meas keeps its old value, so every time is reset first and each delay must
* end before the phase's next edge.
let rise = vector(2) * 0
let fall = vector(2) * 0
let idd = vector(2) * 0
let iring = vector(2) * 0
let freq = vector(2) * 0
let missing = 0
let w = 0
while w < 2
  let tstart = w * window + 15n
  let tstop = (w + 1) * window
  foreach phase 0 1 2 3 4
    foreach edge 1 2 3 4 5
      let tp = -1
      let tq = -1
      let to = -1
      meas tran tp when v(p$phase)=$&vin_mid rise=$edge td=$&tstart
      meas tran tq when v(p$phase)=$&vin_mid fall=1 td=$&tp
      meas tran to when v(o$phase)=$&vout_mid rise=1 td=$&tp
      if tp > tstart & tq > tp & tq < tstop & to > tp & to < tq
        if to - tp > rise[w]
          let rise[w] = to - tp
        end
      else
        let missing = missing + 1
      end
      let tp = -1
      let tq = -1
      let to = -1
      meas tran tp when v(p$phase)=$&vin_mid fall=$edge td=$&tstart
      meas tran tq when v(p$phase)=$&vin_mid rise=1 td=$&tp
      meas tran to when v(o$phase)=$&vout_mid fall=1 td=$&tp
      if tp > tstart & tq > tp & tq < tstop & to > tp & to < tq
        if to - tp > fall[w]
          let fall[w] = to - tp
        end
      else
        let missing = missing + 1
      end
    end
  end

  * SUPPLY CURRENT
  * Whole ring periods of phase 0 over about one clock period, per shifter. A source delivers
  * negative current.
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=$&vin_mid rise=1 td=$&tstart
  meas tran tb when v(p0)=$&vin_mid rise=2 td=$&tstart
  let periods = floor((tstop - ta) / (tb - ta)) - 1
  let tb = -1
  meas tran tb when v(p0)=$&vin_mid rise=$&periods td=$&ta
  if ta > tstart & tb > ta & tb < tstop
    meas tran idd_avg avg i(vdd_shift) from=$&ta to=$&tb
    meas tran iring_avg avg i(vring_shift) from=$&ta to=$&tb
    let idd[w] = -idd_avg / 5
    let iring[w] = -iring_avg / 5
    let freq[w] = periods / (tb - ta)
  else
    let missing = missing + 1
  end
  let w = w + 1
end

* A missing edge leaves every figure unprinted, so the row fails.
if missing > 0
  echo "level shifters lost $&missing edges"
else
  let delay_rise_ps_lo = rise[0] * 1e12
  let delay_fall_ps_lo = fall[0] * 1e12
  let delay_rise_ps_hi = rise[1] * 1e12
  let delay_fall_ps_hi = fall[1] * 1e12
  let delay_ps = vecmax(rise) * 1e12
  if vecmax(fall) > vecmax(rise)
    let delay_ps = vecmax(fall) * 1e12
  end
  let idd_ua_lo = idd[0] * 1e6
  let idd_ua_hi = idd[1] * 1e6
  let iring_ua_lo = iring[0] * 1e6
  let iring_ua_hi = iring[1] * 1e6
  let freq_mhz_lo = freq[0] / 1e6
  let freq_mhz_hi = freq[1] / 1e6
  print delay_rise_ps_lo delay_fall_ps_lo delay_rise_ps_hi delay_fall_ps_hi delay_ps
  print idd_ua_lo idd_ua_hi iring_ua_lo iring_ua_hi freq_mhz_lo freq_mhz_hi
end
.endc

.end
