foreflash-sar ripple: 24 conversions at mid-scale under supply ripple
* ==============================================================================
* ripple.sp    Code spread under 50 mV square ripple on vdd
* ==============================================================================
* The ripple's edges (every 20 ns) fall 0.2 ns after a falling clock edge,
* while a comparator is deciding.
.param trim_code_0=16 trim_code_1=16 trim_code_2=16 trim_code_3=16 trim_code_4=16 trim_code_5=16 trim_code_6=16 trim_code_7=16 
.param trim_mode=0 ripple_pp=50m ripple_delay=0.2n reset_release=8.75n
.include benches/harness.sp
.include benches/macro.sp
Vinput_p     inp_source   0          0.6
Vinput_n     inn_source   0          0.6
.option num_threads=1 klu

.control
tran 50p 625n
linearize v(xmacro.xcore.phi_se) v(vinp) v(vinn) v(dvalid) v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(vdd_main)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(xmacro.xcore.phi_se) v(vinp) v(vinn) v(dvalid) v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(vdd_main)
rusage time
.endc
.end
