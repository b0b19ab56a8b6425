foreflash-sar frame: four conversions at code centres
* ==============================================================================
* frame.sp    Whole circuit, four conversions, untrimmed
* ==============================================================================
.param trim_code_0=16 trim_code_1=16 trim_code_2=16 trim_code_3=16 trim_code_4=16 trim_code_5=16 trim_code_6=16 trim_code_7=16
.param trim_mode=0 reset_release=8.75n
.include benches/harness.sp
Vripple      vdd          vdd_main   0
.include benches/macro.sp
.include benches/stimulus_frame.sp
.option num_threads=1 klu

* Only what the record needs is kept, because every node of the whole circuit
* over the run would take gigabytes.
.save v(xmacro.xcore.phi_se) v(vinp) v(vinn) v(dvalid) v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(vdd_main)

.control
tran 50p 122n
linearize v(xmacro.xcore.phi_se) v(vinp) v(vinn) v(dvalid) v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(vdd_main)
set wr_singlescale
set wr_vecnames
wrdata frame.txt v(xmacro.xcore.phi_se) v(vinp) v(vinn) v(dvalid) v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(vdd_main)
rusage time
.endc
.end
