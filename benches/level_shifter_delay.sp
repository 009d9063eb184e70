* level_shifter_delay: delay of the level shifter from in to out, on both edges

.csparam vin_mid={vref/2}
.csparam vout_mid={vdd/2}

* SUPPLIES
vdd vdd 0 {vdd}
vring vring 0 {vref}

* INPUT
* One ring-rail pulse through 1 kOhm: in rises at 2 ns and falls at 7 ns.
vin in_src 0 pulse(0 {vref} 2n 100p 100p 4.9n 10n)
rin in_src in 1k

* DEVICE UNDER TEST
xdut vdd vring 0 in out outb level_shifter

* LOADS
* Each output carries what the drawn core gives it. The wire figures are the worst of the five pairs
* in the core's extraction, less what the extractions of the shifter, the sampler and the delay cell
* hold themselves, rounded up: 5.25 fF on out and 5.2 fF on outb, of which 1.55 fF lie between the
* two wires.
cwire_out out 0 3.7f
cwire_outb outb 0 3.65f
cwire_pair out outb 1.55f

* The extracted sampler stands for its input pair, whose charge depends on the clock phase, and for
* its kickback. Its clock rises at 1 ns and stays high, so both edges of in land while it evaluates,
* the slower case in the core.
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
xsampler vdd 0 clk out outb q qb sampler
xdelay ring_clk out vdd 0 sg13g2_dlygate4sd3_1

.option method=gear reltol=1e-3

.control
set num_threads=1
save v(in) v(out) v(outb)
tran 5p 12n

* DELAYS
* A failed meas keeps the old value, so each time starts negative and is checked.
let tin_rise = -1
let tin_fall = -1
let tout_rise = -1
let tout_fall = -1
meas tran tin_rise when v(in)=$&vin_mid rise=1
meas tran tin_fall when v(in)=$&vin_mid fall=1
meas tran tout_rise when v(out)=$&vout_mid rise=1 td=1n
meas tran tout_fall when v(out)=$&vout_mid fall=1 td=5n
meas tran out_start find v(out) at=1.9n
if tin_rise > 0 & tin_fall > tin_rise & tout_rise > tin_rise & tout_fall > tin_fall & out_start < $&vout_mid
  let delay_rise_ps = (tout_rise - tin_rise) * 1e12
  let delay_fall_ps = (tout_fall - tin_fall) * 1e12
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  * The row takes the slower edge. Out falls through four stages (inb, latch, latchb, out) and
  * rises through two, so the fall is the slower one in this cell.
  let delay_ps = delay_rise_ps
  if delay_fall_ps > delay_rise_ps
    let delay_ps = delay_fall_ps
  end
  echo "delay_ps = $&delay_ps"
else
  echo "no delay: out did not follow in"
end
.endc

.end
