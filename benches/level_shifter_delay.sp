* level_shifter_delay: delay of the level shifter from in to out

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
* Each output drives one sampler input (1 um by 0.13 um, about 3 fF from its gate area) through
* about 1 fF of wire.
cout out 0 4f
coutb outb 0 4f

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
else
  echo "no delay: out did not follow in"
end
.endc

.end
