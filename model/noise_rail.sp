* model: noise of the ring rail from the regulator, with the extracted core as its load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS

.param vin_dc=0.825

* SUPPLIES
vdd vdd 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vref vref 0 {vref}
xbias vdd 0 vbn bias
xldo vdd 0 vref vbn vring vring ldo

* INPUT
vin vin_src 0 dc {vin_dc} ac 1
rin vin_src well 50k
xwell well 0 ddnwpsub w=14.2u l=2.71u

* The sample clock stands still and the ring sits at its operating point.
vclk clk_src 0 0
rclk clk_src clk_in 1k
xclk clk clk_in vdd_clock 0 sg13g2_inv_1

xcore vdd vring 0 well clk ring_clk s0 s1 s2 s3 s4 core

* A node with no DC path, such as a well cut off from its port, stops the operating point at
* -20 C. 1 TOhm from every node to ground gives it one. It moved the gain by 0.3% at most.
.option rshunt=1e12

.control
set num_threads=1
op
let vring_op = v(vring)
let p0_op = v(xcore.p0)
print vring_op p0_op

noise v(vring) vin dec 4 10 100meg
setplot noise1
wrdata $SIGNOFF_DIR/noise_rail.txt onoise_spectrum
.endc
.end
