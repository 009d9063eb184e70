* pin_load: input charge of the dummy load against the kit delay cell's A pin

.param period=100n
.csparam period={period}
.csparam vsupply={vdd}

* SUPPLIES
* Each cell has its own vdd source, so its supply charge can be read alone.
vdd_load vdd_load 0 {vdd}
vdd_delay vdd_delay 0 {vdd}

* INPUTS
* Two copies of one 10 MHz drive with 0.5 ns edges through 1 kOhm
vin_load in_load_src 0 pulse(0 {vdd} 10n 0.5n 0.5n {period/2 - 0.5n} {period})
rin_load in_load_src in_load 1k
vin_delay in_delay_src 0 pulse(0 {vdd} 10n 0.5n 0.5n {period/2 - 0.5n} {period})
rin_delay in_delay_src in_delay 1k

* CELLS
xload in_load vdd_load 0 pin_load
xdelay out_delay in_delay vdd_delay 0 sg13g2_dlygate4sd3_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vin_load) i(vin_delay) i(vdd_load) i(vdd_delay) v(in_load) v(in_delay)
tran 10p 310n

* CHARGE PER EDGE
* The third period is measured. Each whole-edge window starts 1 ns before its edge and ends 1 ns
* before the next, so the two make one whole period. The charge that sets a driver's delay is
* the part drawn until the input passes mid-swing, so that part is taken apart too. A source
* delivers charge as negative current.
let t_rise = 2 * period + 9n
let t_fall = t_rise + period / 2
let t_end = t_rise + period
let vmid = vsupply / 2
foreach cell load delay
  let mid_rise_$cell = 0
  let mid_fall_$cell = 0
  meas tran mid_rise_$cell when v(in_$cell)=$&vmid rise=3
  meas tran mid_fall_$cell when v(in_$cell)=$&vmid fall=3
  let q_rise_$cell = 0
  let q_fall_$cell = 0
  let q_rise_mid_$cell = 0
  let q_fall_mid_$cell = 0
  let q_supply_$cell = 1
  meas tran q_rise_$cell integ i(vin_$cell) from=$&t_rise to=$&t_fall
  meas tran q_fall_$cell integ i(vin_$cell) from=$&t_fall to=$&t_end
  let rise_end = mid_rise_$cell
  let fall_end = mid_fall_$cell
  meas tran q_rise_mid_$cell integ i(vin_$cell) from=$&t_rise to=$&rise_end
  meas tran q_fall_mid_$cell integ i(vin_$cell) from=$&t_fall to=$&fall_end
  meas tran q_supply_$cell integ i(vdd_$cell) from=$&t_rise to=$&t_end
end

* FIGURES
let charge_load = abs(q_rise_load) + abs(q_fall_load)
let charge_delay = abs(q_rise_delay) + abs(q_fall_delay)
let mid_load = abs(q_rise_mid_load) + abs(q_fall_mid_load)
let mid_delay = abs(q_rise_mid_delay) + abs(q_fall_mid_delay)
if charge_delay > 0 & mid_delay > 0 & mid_rise_load > t_rise & mid_fall_load > t_fall
  let mid_charge_ratio = mid_load / mid_delay
  let cin_ratio = charge_load / charge_delay
  let mid_load_fc = mid_load * 1e15
  let mid_delay_fc = mid_delay * 1e15
  let supply_charge_fc = -q_supply_load * 1e15
  let delay_supply_charge_fc = -q_supply_delay * 1e15
  print mid_charge_ratio cin_ratio mid_load_fc mid_delay_fc supply_charge_fc delay_supply_charge_fc
else
  echo "no input charge was measured"
end
.endc
.end
