* SAMPLE CLOCK
* The source idles low, so the inverted clock that the samplers see first rises 50 ns after tclock.
vclk clk_src 0 pulse(0 {vdd} {tclock} 100p 100p 49.9n 100n)
rclk clk_src clk_in 1k
xclk clk clk_in vdd_clock 0 sg13g2_inv_1
vrst rst_n 0 pwl(0 0 {tclock - 200n} 0 {tclock - 199.9n} {vdd})

* LOGIC
* Every bridge gets an explicit delay. The 1 ns default would skew the counter against the samplers.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p
.model logic d_cosim simulation="$ROOT/build/cosim/viswell_cosim.so" delay=10p
abridge_in [s4 s3 s2 s1 s0 ring_clk rst_n clk] [ds4 ds3 ds2 ds1 ds0 dring drst dclk] to_digital
alogic [ds4 ds3 ds2 ds1 ds0 dring drst dclk]
+ [dvalid dph11 dph10 dph9 dph8 dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0
+ dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic
abridge_out [dvalid dph11 dph10 dph9 dph8 dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0
+ dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [valid ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog

* WORD READOUT
* Bench-side weighted sums, so that one node carries each word to the waveform file.
bphase phase 0 v=(v(ph0) + 2*v(ph1) + 4*v(ph2) + 8*v(ph3) + 16*v(ph4) + 32*v(ph5) + 64*v(ph6)
+ + 128*v(ph7) + 256*v(ph8) + 512*v(ph9) + 1024*v(ph10) + 2048*v(ph11)) / 4096
bcount count 0 v=(v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)
+ + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11)) / 4096
