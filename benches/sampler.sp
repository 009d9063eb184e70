* sampler: input offset, hysteresis and decision time of one phase sampler at its level shifter's crossing

.param vd=0
.param vprep=0
.param vcm=0.6
.param ring=0
.param ramp={3.5n / 0.8}
.csparam vmid={vdd/2}

vdd vdd 0 {vdd}
vring vring 0 {vref}

* LEVEL SHIFTER
* in follows a ring phase on its slowest edge, 3.5 ns from 10 to 90% (ss at 1.1 V input), up at
* 2 ns and down at 12 ns. ring = 0 holds it low while the thresholds are searched.
vin in 0 pwl(0 0 2n 0 {2n + ramp} {ring * vref} 12n {ring * vref} {12n + ramp} 0)
xshift vdd vring 0 in out outb level_shifter

* The core's wire on each output, and a second sampler as the shifter's load. Its clock is high
* from 1 ns, so both edges meet an evaluating input pair, as in the level shifter's own bench.
* The wires are the worst pair of the drawn core's extraction less what the cells hold themselves
* (2.1 fF on out, 2.55 fF on outb, 0.85 fF of it between the two). The gate pair of the delay
* cell or its dummy on out stands here as 1.5 fF.
cwire_out out 0 1.25f
cwire_outb outb 0 1.7f
cwire_pair out outb 0.85f
cpin out 0 1.5f
vclk_load clk_load 0 pulse(0 {vdd} 1n 100p 100p 30n 60n)
vprobe out load_inp 0
xload vdd 0 clk_load load_inp outb load_q load_qb sampler

* INPUTS
* The first evaluation sees vprep and sets the latch's state, the second sees vd, both about vcm.
vinp inp_src 0 pwl(0 {vcm + vprep/2} 8.5n {vcm + vprep/2} 8.6n {vcm + vd/2})
vinn inn_src 0 pwl(0 {vcm - vprep/2} 8.5n {vcm - vprep/2} 8.6n {vcm - vd/2})
rinp inp_src inp 1k
rinn inn_src inn 1k

* CLOCK
* Evaluation from 2 and 12 ns, 5 ns each, as at the 10 MHz sample clock.
vclk clk_src 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
rclk clk_src clk_in 1k
xclk clk clk_in vdd 0 sg13g2_inv_1

xdut vdd 0 clk inp inn q qb sampler

* LOADS
xlq q_load q vdd 0 sg13g2_inv_1
xlqb qb_load qb vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-3

.control
set num_threads=1
save v(out) v(outb) v(clk) v(q) v(qb) vprobe#branch

* Vectors made before the first run stay in the const plot and are seen from every later run.
* The others belong to the run that made them.
let middle = 0
let threshold = 0
let drive = 0
let prep = 0

* LEVEL SHIFTER
alterparam ring = 1
reset
tran 5p 20n

* INPUT CHARGE
* Charge that out delivers into one sampler input on its rising edge, the clock high.
meas tran input_charge integ vprobe#branch from=1.5n to=11.5n
let input_charge_fc = input_charge * 1e15
print input_charge_fc

* CROSSINGS
* out - outb rises through zero on in's rising edge and falls on its falling edge. Each crossing
* gives its common mode and the slope of out - outb, taken over 20 ps either side.
let split = v(out) - v(outb)
set crossed = 1
set levels = ( )
set slopes = ( )
foreach edge 1 2
  let tcross = -1
  meas tran tcross when v(out)=v(outb) cross=$edge
  if tcross < 0
    set crossed = 0
  else
    let early = tcross - 20p
    let late = tcross + 20p
    meas tran level find v(out) at=$&tcross
    meas tran before find split at=$&early
    meas tran after find split at=$&late
    let slope = abs(after - before) * 1e3 / 40
    set levels = ( $levels "$&level" )
    set slopes = ( $slopes "$&slope" )
  end
end
alterparam ring = 0
if $crossed = 1
  echo "vcm_rise_v = $levels[1]"
  echo "vcm_fall_v = $levels[2]"
  echo "slope_rise_mv_per_ps = $slopes[1]"
  echo "slope_fall_mv_per_ps = $slopes[2]"
end

* THRESHOLDS AND DECISION AT EACH CROSSING
* The worse crossing gives the figures. Without both crossings nothing is searched or printed.
set worst_abs = -1
set worst_decision = 0
set decided = 1
if $crossed = 0
  echo "out and outb did not cross on both edges of in"
  set levels = ( )
end
set index = 0
foreach level $levels
  let count = $index + 1
  set index = "$&count"
  set slope = $slopes[$index]
  alterparam vcm = $level

  * Bisection on the second evaluation's input, once from each held state. up is the input that
  * sets q from q = 0, down the one that clears it from q = 1.
  foreach sign 1 -1
    set low = -0.25
    set high = 0.25
    let prep = -0.3 * $sign
    repeat 13
      let middle = ($low + $high) / 2
      alterparam vprep = $&prep
      alterparam vd = $&middle
      reset
      tran 20p 17n
      let qend = v(q)[length(v(q)) - 1]
      if qend > vmid
        set high = "$&middle"
      else
        set low = "$&middle"
      end
    end
    let threshold = ($low + $high) / 2
    if $sign > 0
      set up = "$&threshold"
    else
      set down = "$&threshold"
    end
  end

  * 10 mV past each threshold, from the sampler's clock at mid-rail to the rising output: q after
  * the setting input, qb after the clearing one.
  foreach sign 1 -1
    if $sign > 0
      let drive = $up + 0.01
    else
      let drive = $down - 0.01
    end
    let prep = -0.3 * $sign
    alterparam vprep = $&prep
    alterparam vd = $&drive
    reset
    tran 20p 17n
    let tclk = 0
    let tout = 0
    meas tran tclk when v(clk)=$&vmid rise=1 td=10n
    if $sign > 0
      meas tran tout when v(q)=$&vmid rise=1 td=10n
    else
      meas tran tout when v(qb)=$&vmid rise=1 td=10n
    end
    * A failed measure keeps its zero, so a missing edge leaves no delay.
    if tout > tclk & tclk > 0
      let delay = (tout - tclk) * 1e9
      if delay > $worst_decision
        set worst_decision = "$&delay"
      end
    else
      set decided = 0
    end
  end

  * A threshold at either end of the search range was not found.
  if abs($up) > 0.2499 | abs($down) > 0.2499
    echo "a threshold lies outside the search range of 250 mV"
    set worst_abs = 1e9
  else
    let offset = ($up + $down) / 2 * 1e3
    if abs(offset) > $worst_abs
      let hysteresis = ($up - $down) * 1e3
      let timing = abs(offset) / $slope
      let magnitude = abs(offset)
      set worst_abs = "$&magnitude"
      set worst_offset = "$&offset"
      set worst_hysteresis = "$&hysteresis"
      set worst_timing = "$&timing"
      set worst_level = $level
    end
  end
end

* FIGURES
if $worst_abs >= 0 & $worst_abs < 1e9
  let vcm_v = $worst_level
  let offset_mv = $worst_offset
  let offset_abs_mv = abs(offset_mv)
  let hysteresis_mv = $worst_hysteresis
  let offset_ps = $worst_timing
  print vcm_v offset_mv offset_abs_mv offset_ps hysteresis_mv
end
if $crossed = 1 & $decided = 1
  let decision_ns = $worst_decision
  print decision_ns
else
  echo "sampler did not decide within its evaluation"
end
.endc
