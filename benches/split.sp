* split: supply current of the analog part by block, extracted core, from a settled start
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $CORE
.include $STDCELLS

* SUPPLY AND SENSES
* Every branch of the 1.2 V supply passes a 0 V source of its own, so that each block's current
* is read directly and the supply's own current stays an independent total.
vsupply vdd 0 {vdd}
vsense_ref vdd bias_vdd 0
vsense_ldo vdd ldo_vdd 0
vsense_other vdd core_vdd 0
vsense_shifters vdd vdd_shifter 0
vsense_samplers vdd vdd_sampler 0
vsense_clock_delay vdd vdd_clock_delay 0
vsense_dummies vdd vdd_dummy 0
vsense_pass ldo_out vring 0
vsense_ring vring vring_ring 0
vsense_shifter_input vring vring_shifter 0
vref vref 0 {vref}

* BIAS AND RING RAIL
xbias bias_vdd 0 vbn bias
xldo ldo_vdd 0 vref vbn vring ldo_out ldo

* CORE
$INSTANCE
xwell well 0 ddnwpsub w=14.2u l=2.71u

* INPUT AND FILTER
vin vin_src 0 $INPUT
rin vin_src well 50k
xcin well 0 cap_cmim w=25.8u l=25.8u

* SAMPLE CLOCK
* The driver has a supply of its own, outside the figures.
vclock vclock 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} $CLOCK_DELAY 100p 100p 49.9n 100n)
rclk clk_src clk_in 1k
xclk clk clk_in vclock 0 sg13g2_inv_1

* ESTIMATED WIRE LOADS
cw_vring vring 0 10f
cw_vbn vbn 0 5f
cw_vin well 0 10f

* The run starts from the rail and the reference near their operating points, not from a supply
* ramp. vbn settles at 0.26 V (ff) to 0.32 V (ss), and starting it there keeps the reference off its
* zero-current state. The rail is within 0.2 mV of its final value when the window opens at 0.52 us.
.ic v(xcore.p0)=0 v(xcore.p1)={vref} v(xcore.p2)=0 v(vring)={vref} v(vbn)=0.3
.option method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsupply#branch vsense_ref#branch vsense_ldo#branch vsense_other#branch
+ vsense_shifters#branch vsense_samplers#branch vsense_clock_delay#branch vsense_dummies#branch
+ vsense_pass#branch vsense_ring#branch vsense_shifter_input#branch vring vbn xcore.p0
tran 200p $STOP 0 100p

let total = -i(vsupply)
let ref = i(vsense_ref)
let ldo = i(vsense_ldo)
let other = i(vsense_other)
let shifters = i(vsense_shifters)
let samplers = i(vsense_samplers)
let clock_delay = i(vsense_clock_delay)
let dummies = i(vsense_dummies)
let pass = i(vsense_pass)
let ring = i(vsense_ring)
let shifter_input = i(vsense_shifter_input)
let rail = v(vring)
let bias = v(vbn)
let phase = v(xcore.p0)
wrdata $SIGNOFF_DIR/$NAME.txt total ref ldo other shifters samplers clock_delay dummies pass ring
+ shifter_input rail bias phase
.endc
.end
