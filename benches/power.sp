foreflash-sar power: 24 conversions at 40 MS/s with the logic as kit cells
* ==============================================================================
* power.sp    Average power from vdd and vref
* ==============================================================================
.param trim_code_0=16 trim_code_1=16 trim_code_2=16 trim_code_3=16 trim_code_4=16 trim_code_5=16 trim_code_6=16 trim_code_7=16 
.param trim_mode=0 reset_release=8.75n
.include benches/harness.sp
Vripple      vdd          vdd_main   0
.include benches/macro_gates.sp
Vinput_p     inp_source   0          sin(0.6 0.566 18.33meg)
Vinput_n     inn_source   0          sin(0.6 -0.566 18.33meg)
.option num_threads=1 klu
.save i(Vsupply) i(Vreference) v(vdd_main) v(vref_source)

.control
tran 50p 630n
* 24 whole frames after the first sampling instant
let i_vdd = 1
let i_vref = 1
meas tran i_vdd avg i(Vsupply) from=22.5n to=622.5n
meas tran i_vref avg i(Vreference) from=22.5n to=622.5n
let drawn_vdd = -i_vdd
let drawn_vref = -i_vref
let supply = v(vdd_main)[0]
let reference = v(vref_source)[0]
echo "# vdd vref i_vdd i_vref" > power.txt
echo "$&supply $&reference $&drawn_vdd $&drawn_vref" >> power.txt
rusage time
.endc
.end
