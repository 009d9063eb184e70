* regulator: ring-rail loop gain with the ring running, and vref step response

.param base=0.5e6 tone=2m
.param tonesoff=2.5u tjump=0.6u tstop=1.4u vstep=10m
* The tones run 0.5 us before the 2 us window of the DFT, and the step comes 0.6 us into its run
* and is read 0.6 to 0.8 us after it. These windows with trapezoidal integration, against 1 us
* and 0.8 us of settling with gear before, moved the margin by 0.11 degrees at ff and the
* overshoot from 3.43 to 3.50%, and halved the cost (design notes, Benches).
.csparam base={base}
.csparam tone={tone}
.csparam tonesoff={tonesoff}
.csparam tjump={tjump}
.csparam tstop={tstop}
.csparam vrefstep={vref + vstep}
.csparam vrefnom={vref}

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 pulse({vref} {vref+vstep} {tjump} 1n 1n 1 2)
xbias vdd 0 vbn bias
xldo vdd 0 vref vbn fb vring ldo

* INJECTION
* Eight tones on the odd harmonics of 0.5 MHz, so second-order products fall between them.
* Schroeder phases keep the peak of the sum under 8 mV. The tones are plain sources in series:
* one behavioural source holding the whole sum stalled gear at ff.
vinj1 inj1 vring sin(0 {tone} {1*base} 0 0 0)
vinj3 inj3 inj1 sin(0 {tone} {3*base} 0 0 22.3)
vinj5 inj5 inj3 sin(0 {tone} {5*base} 0 0 90.0)
vinj7 inj7 inj5 sin(0 {tone} {7*base} 0 0 202.3)
vinj9 inj9 inj7 sin(0 {tone} {9*base} 0 0 359.8)
vinj11 inj11 inj9 sin(0 {tone} {11*base} 0 0 562.6)
vinj13 inj13 inj11 sin(0 {tone} {13*base} 0 0 810.2)
vinj15 fb inj13 sin(0 {tone} {15*base} 0 0 1102.4)

* LOAD
* The ring and the five level shifters, which are all that draw from vring, with the core's wire
* loads. Each shifter output carries its wire from the core's extraction (5.25 fF on out, 5.2 fF on
* outb), the input of an evaluating sampler (5.7 fF) and, on out, the delay cell's input (1.5 fF).
* Left unloaded at ff, the outputs' edges shrank the step until gear stalled. The well sits behind
* the 50 kOhm source.
vload vring vring_load 0
xring vring_load 0 well p0 p1 p2 p3 p4 ring
xls0 vdd vring_load 0 p0 o0 ob0 level_shifter
xls1 vdd vring_load 0 p1 o1 ob1 level_shifter
xls2 vdd vring_load 0 p2 o2 ob2 level_shifter
xls3 vdd vring_load 0 p3 o3 ob3 level_shifter
xls4 vdd vring_load 0 p4 o4 ob4 level_shifter
cw_p0 p0 0 1.5f
cw_p1 p1 0 1.5f
cw_p2 p2 0 1.5f
cw_p3 p3 0 1.5f
cw_p4 p4 0 1.5f
cl_o0 o0 0 12.5f
cl_o1 o1 0 12.5f
cl_o2 o2 0 12.5f
cl_o3 o3 0 12.5f
cl_o4 o4 0 12.5f
cl_ob0 ob0 0 11f
cl_ob1 ob1 0 11f
cl_ob2 ob2 0 11f
cl_ob3 ob3 0 11f
cl_ob4 ob4 0 11f
vwell win 0 0.55
rwell win well 50k
.ic v(p0)=0 v(p1)={vref} v(p2)=0

* RIPPLE FILTER
* Two buffered 10 ns poles take the ring ripple off vring for the step figure. They only observe.
efa fa 0 vring 0 1
rfa fa fb1 1k
cfa fb1 0 10p
efb fc 0 fb1 0 1
rfb fc vflt 1k
cfb vflt 0 10p

.option method=trap reltol=1e-3

.control
set num_threads=1
* The runs cap the step at 100 ps. At the 200 ps that tstep allows, a drawn level shifter's latch
* could flip within one step, and the ff run stopped with "timestep too small" (design notes).
let ntone = 8
let order = vector(ntone) * 2 + 1
let window = 1 / base
let tfirst = tonesoff - window
let tone_phase = vector(ntone)
compose tone_phase values 0 22.3 90.0 202.3 359.8 562.6 810.2 1102.4
set worst_margin = 180
set worst_overshoot = -100

foreach well 0.55 1.1
  alter vwell dc = $well
  let millivolt = $well * 1000
  set tag = "$&millivolt"

  * LOOP GAIN RUN
  * Tones on, vref held: its step is moved past the end of the run.
  foreach order_index 1 3 5 7 9 11 13 15
    let freq = $order_index * base
    let shift = tone_phase[($order_index - 1) / 2]
    alter vinj$order_index sin = [ 0 $&tone $&freq 0 0 $&shift ]
  end
  alter vref pulse = [ $&vrefnom $&vrefstep 1 1n 1n 1 2 ]
  save vring fb vload#branch
  tran 200p $&tonesoff 0 100p
  meas tran vring_avg avg v(vring) from=$&tfirst to=$&tonesoff
  meas tran iload avg i(vload) from=$&tfirst to=$&tonesoff
  let load = iload * 1e6
  echo "vring_v_$tag = $&vring_avg"
  echo "ring_current_ua_$tag = $&load"

  * LOOP GAIN PER TONE
  * The DFT runs over exactly one base period, ending where the tones stop.
  linearize vring fb
  let inside = (time gt tfirst - 50p) * (time lt tonesoff - 50p)
  let gain = vector(ntone)
  let phase = vector(ntone)
  let k = 0
  while k < ntone
    let f = order[k] * base
    let c = cos(2 * pi * f * time) * inside
    let s = sin(2 * pi * f * time) * inside
    let loop = -(mean(v(vring) * c) - j(mean(v(vring) * s))) / (mean(v(fb) * c) - j(mean(v(fb) * s)))
    let gain[k] = mag(loop)
    let phase[k] = ph(loop) * 180 / pi
    let k = k + 1
  end
  let tone_mhz = order * base / 1e6
  print tone_mhz gain phase

  * CROSSOVER
  * Interpolated in log frequency between the two tones that bracket |T| = 1.
  * No crossing inside the tone range leaves the margin at -1, which fails the row.
  let margin = -1
  let crossover = 0
  let k = 0
  while k < ntone - 1
    if gain[k] ge 1 & gain[k + 1] lt 1
      let a = ln(gain[k]) / (ln(gain[k]) - ln(gain[k + 1]))
      let crossover = base * exp(ln(order[k]) + a * (ln(order[k + 1]) - ln(order[k]))) / 1e6
      let margin = 180 + phase[k] + a * (phase[k + 1] - phase[k])
      if margin > 180
        let margin = margin - 360
      end
    end
    let k = k + 1
  end
  echo "crossover_mhz_$tag = $&crossover"
  echo "phase_margin_deg_$tag = $&margin"
  if margin < $worst_margin
    set worst_margin = "$&margin"
  end

  * STEP RUN
  * Tones off, 10 mV step of vref once the loop has settled.
  foreach order_index 1 3 5 7 9 11 13 15
    alter vinj$order_index sin = [ 0 0 1e6 0 0 0 ]
  end
  alter vref pulse = [ $&vrefnom $&vrefstep $&tjump 1n 1n 1 2 ]
  save vring vflt
  tran 200p $&tstop 0 100p
  let before = tjump - 200n
  let settled = tjump + 600n
  meas tran vlow avg v(vflt) from=$&before to=$&tjump
  meas tran vhigh avg v(vflt) from=$&settled to=$&tstop
  meas tran vpeak max v(vflt) from=$&tjump to=$&tstop
  meas tran vstep_pp pp v(vring) from=$&settled to=$&tstop
  let overshoot = 100 * (vpeak - vhigh) / (vhigh - vlow)
  let ripple = vstep_pp * 1e3
  let rise = (vhigh - vlow) * 1e3
  echo "ripple_mv_$tag = $&ripple"
  echo "step_mv_$tag = $&rise"
  echo "overshoot_pct_$tag = $&overshoot"
  if overshoot > $worst_overshoot
    set worst_overshoot = "$&overshoot"
  end
end

echo "phase_margin_deg = $worst_margin"
echo "vref_step_overshoot_pct = $worst_overshoot"
.endc
.end
