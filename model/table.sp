* model: ring frequency of the extracted core against input and rail, and its delay per sample clock
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS

* SUPPLIES
vdd vdd 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vring vring 0 pwl($RAIL_PWL)

* INPUT
vin vin_src 0 pwl($INPUT_PWL)
rin vin_src well 50k
xwell well 0 ddnwpsub w=14.2u l=2.71u

* SAMPLE CLOCK
* Held through the table windows, so that the samplers load the shifters but kick no phase steps
* into them, and running in the last window, for the ring's delay at each sample clock.
vclk clk_src 0 pulse({vdd} 0 $CLOCK_START 100p 100p 49.9n 100n)
rclk clk_src clk_in 1k
xclk clk clk_in vdd_clock 0 sg13g2_inv_1

xcore vdd vring 0 well clk ring_clk s0 s1 s2 s3 s4 core

.ic v(xcore.p0)=0 v(xcore.p1)={vref} v(xcore.p2)=0
* A node with no DC path, such as a well cut off from its port, stops the operating point at
* -20 C. 1 TOhm from every node to ground gives it one. It moved the gain by 0.3% at most.
.option method=trap reltol=5e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(vring) v(well) v(clk)
tran 200p $STOP 0 100p
wrdata $SIGNOFF_DIR/$NAME.txt v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(vring) v(well) v(clk)
.endc
.end
