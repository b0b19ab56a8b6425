* ==============================================================================
* clkgen.sp    Sampling edge, sampler, tap and fire clocks
* ==============================================================================
.subckt clkgen clk track late flash_en sar_en clkd phi_se samp tapc fire_f fire_s vdd vss

* ------------------------------------------------------------ clock receiver
xreceive clk vss vss vdd vdd clk_rx sky130_fd_sc_hd__clkbuf_4
xlogic   clk_rx vss vss vdd vdd clkd sky130_fd_sc_hd__clkbuf_8

* ------------------------------------------------------------ sampling edge
* phi_se = track and not (clk and late). The received clock reaches phi_se
* through this one gate and nothing else, because its fall is the sampling
* instant of all eight comparators.
xsample  clk_rx late track vss vss vdd vdd phi_se sky130_fd_sc_hd__a21boi_4

* ------------------------------------------------------------ sampler switches
* samp is track gated by phi_se, so the bootstrapped switches can only open
* after the top plates have been released, at every corner.
xgate    track phi_se vss vss vdd vdd samp_raw sky130_fd_sc_hd__and2_1
xsamp    samp_raw vss vss vdd vdd samp sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------ tap connect
* The delay cell holds tapc off until the samplers' switches, which open about
* 0.2 ns after samp falls, are surely off. tapc carries about 0.7 pF: the tap
* switches and the trim supply and step switches of seven comparators, and the
* wire. Driven by an and2b_4 alone it rose over 2.5 ns at ss and -40 C, and the
* comparators fired on plates still 0.1 V from their taps, so a buf_16 drives it.
xdelay   samp vss vss vdd vdd samp_late sky130_fd_sc_hd__dlygate4sd1_1
xtap     samp_late flash_en vss vss vdd vdd tapc_raw sky130_fd_sc_hd__and2b_2
xtapbuf  tapc_raw vss vss vdd vdd tapc sky130_fd_sc_hd__buf_16

* ------------------------------------------------------------ comparator fire
xfire_f  clk_rx flash_en vss vss vdd vdd fire_f sky130_fd_sc_hd__and2b_4
xfire_s  clk_rx sar_en vss vss vdd vdd fire_s sky130_fd_sc_hd__and2b_2
.ends clkgen
