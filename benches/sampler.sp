* sampler: input offset, hysteresis and decision time of one phase sampler

.param vd=0
.param vprep=0
.csparam vmid={vdd/2}

vdd vdd 0 {vdd}

* INPUTS
* The first evaluation sees vprep and sets the latch's state, the second sees vd.
vinp inp_src 0 pwl(0 {vdd/2 + vprep/2} 8.5n {vdd/2 + vprep/2} 8.6n {vdd/2 + vd/2})
vinn inn_src 0 pwl(0 {vdd/2 - vprep/2} 8.5n {vdd/2 - vprep/2} 8.6n {vdd/2 - vd/2})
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
save v(clk) v(q) v(qb)

* THRESHOLDS
* Bisection on the second evaluation's input, once from each held state. up is the input that
* sets q from q = 0, down the one that clears it from q = 1. Loop values are kept in variables,
* because each run starts a new plot.
foreach prep -0.3 0.3
  set low = -0.5
  set high = 0.5
  repeat 14
    let middle = ($low + $high) / 2
    alterparam vprep = $prep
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
  if $prep < 0
    set up = "$&threshold"
  else
    set down = "$&threshold"
  end
end
* DECISION TIME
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
  * A failed measure keeps its zero, so a missing edge leaves a zero delay.
  let delay = 0
  if tout > tclk & tclk > 0
    let delay = (tout - tclk) * 1e9
  end
  if $sign > 0
    set delay_set = "$&delay"
  else
    set delay_reset = "$&delay"
  end
end

* FIGURES
let offset_mv = ($up + $down) / 2 * 1e3
let offset_abs_mv = abs(offset_mv)
let hysteresis_mv = ($up - $down) * 1e3
if $delay_set > 0 & $delay_reset > 0
  let decision_ns = $delay_set
  if $delay_reset > $delay_set
    let decision_ns = $delay_reset
  end
  print offset_mv offset_abs_mv hysteresis_mv decision_ns
else
  echo "sampler did not decide within its evaluation"
  print offset_mv offset_abs_mv hysteresis_mv
end
.endc
