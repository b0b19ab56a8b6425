foreflash-sar record: 24 conversions of an 18.33 MHz tone at -0.5 dBFS
* ==============================================================================
* record.sp    Whole circuit after trim, near-Nyquist tone
* ==============================================================================
* The record bench sets the trim codes from the fixture trim. -0.5 dBFS is
* 1.133 V peak differential, so 0.566 V a side.
.param trim_code_0=16 trim_code_1=16 trim_code_2=16 trim_code_3=16 trim_code_4=16 trim_code_5=16 trim_code_6=16 trim_code_7=16
.param trim_mode=0 reset_release=8.75n
.include benches/harness.sp
Vripple      vdd          vdd_main   0
.include benches/macro.sp
Vinput_p     inp_source   0          sin(0.6 0.5665 18.33meg)
Vinput_n     inn_source   0          sin(0.6 -0.5665 18.33meg)
.option num_threads=1 klu

* Only what the record needs is kept, because every node of the whole circuit
* over the run would take gigabytes.
.save v(xmacro.xcore.phi_se) v(vinp) v(vinn) v(dvalid) v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(vdd_main) v(clk) v(xmacro.xcore.top_p) v(xmacro.xcore.top_n)

.control
tran 50p 625n
linearize v(xmacro.xcore.phi_se) v(vinp) v(vinn) v(dvalid) v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(vdd_main) v(clk) v(xmacro.xcore.top_p) v(xmacro.xcore.top_n)
set wr_singlescale
set wr_vecnames
wrdata record.txt v(xmacro.xcore.phi_se) v(vinp) v(vinn) v(dvalid) v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(vdd_main) v(clk) v(xmacro.xcore.top_p) v(xmacro.xcore.top_n)
rusage time
.endc
.end
