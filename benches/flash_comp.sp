flash_comp testbench: threshold at every trim code, one frame a search step
* ==============================================================================
* flash_comp.sp    Flash comparator trim step, monotonicity and reach
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/flash_comp.sp
.include design/sampler.sp
.include design/ref_ladder.sp
.include design/clkgen.sp
.option num_threads=1 klu reltol=1e-4

* ------------------------------------------------------------ search settings
* Comparator 1 (taps 1 and 7, threshold -0.9 V). Code 0 is searched from
* 16 guessed steps below the nominal threshold in ten halvings of a 128 mV
* span. Each later code starts one guessed step above the last result and
* takes five halvings, so a step within 3.9 mV of the guess is resolved to
* 0.125 mV. The comparator's threshold depends on its earlier decisions (by
* about 15 mV at tt after a one against after a zero), so every searched
* frame follows a frame 60 mV below it, which always reads zero.
.param nominal  = -0.9
.param guess    = 3.2m
.param start    = {-16*guess}
.param tcq      = {vdd < 1.755 ? 774e-12 : (vdd < 1.845 ? 361e-12 : 243e-12)}
.csparam step_guess={guess}
.csparam search_start={start}

* ------------------------------------------------------------ supplies
Vsupply    vdd          0  {vdd}
Vreference vref_source  0  {vref}
Rreference vref_source  vref_wire  10
Lreference vref_wire    vref       1n

* ------------------------------------------------------------ clock
* Frames of 25 ns from 0, rising edges at 2.5, 7.5 and 12.5 ns. The clock
* stops after c2, because nothing that the bench reads happens later.
Vclock clk_source 0 pwl(0 0 2.45n 0 2.55n {vdd} 4.95n {vdd} 5.05n 0 7.45n 0 7.55n {vdd} 9.95n {vdd}
+ 10.05n 0 12.45n 0 12.55n {vdd} 14.95n {vdd} 15.05n 0 25n 0) r=0
Rclock clk_source clk 50

* ------------------------------------------------------------ enables
* Launched at the logic's clock-to-Q of the corner, through kit buffers.
Vtrack    track_source    0 pulse(0 {vdd} {2.5n+tcq}  0.1n 0.1n 4.9n 25n)
Vlate     late_source     0 pulse(0 {vdd} {5n+tcq}    0.1n 0.1n 4.9n 25n)
Vflash_en flash_en_source 0 pulse(0 {vdd} {7.5n+tcq}  0.1n 0.1n 4.9n 25n)
Vsar_en   sar_en_source   0 0
xbuffer_track    track_source    0 0 vdd vdd track    sky130_fd_sc_hd__buf_2
xbuffer_late     late_source     0 0 vdd vdd late     sky130_fd_sc_hd__buf_2
xbuffer_flash_en flash_en_source 0 0 vdd vdd flash_en sky130_fd_sc_hd__buf_2
xbuffer_sar_en   sar_en_source   0 0 vdd vdd sar_en   sky130_fd_sc_hd__buf_2
xclocks clk track late flash_en sar_en clkd phi_se samp tapc fire_f fire_s vdd 0 clkgen
Cclkd clkd 0 20f

* ------------------------------------------------------------ trim pins
* Code 0 for the first 21 frames, then codes 1 to 31 for ten frames each.
* Each bit is a kit buffer on vdd, switched 1 ns into c0.
Vbit0 bit0_source 0 pulse(0 {vdd} 528.5n  0.1n 0.1n 249.9n  500n)
Vbit1 bit1_source 0 pulse(0 {vdd} 778.5n  0.1n 0.1n 499.9n  1000n)
Vbit2 bit2_source 0 pulse(0 {vdd} 1278.5n 0.1n 0.1n 999.9n  2000n)
Vbit3 bit3_source 0 pulse(0 {vdd} 2278.5n 0.1n 0.1n 1999.9n 4000n)
Vbit4 bit4_source 0 pulse(0 {vdd} 4278.5n 0.1n 0.1n 3999.9n 8000n)
xbuffer_bit0 bit0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_bit1 bit1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_bit2 bit2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_bit3 bit3_source 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuffer_bit4 bit4_source 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------ search
* The decision registered at the start of c2 moves the search node in a 1 ns
* window 20 ns into each even frame: down after a one, up after a zero. 1 nF
* integrates the step, in amperes, to volts. Odd frames are the 60 mV presets,
* and the advance to the next code falls in the first preset of that code.
Vwide    wide    0 pwl(0 0
+ 72.5n 0 72.6n 32m 73.5n 32m 73.6n 0 122.5n 0 122.6n 16m 123.5n 16m 123.6n 0
+ 172.5n 0 172.6n 8m 173.5n 8m 173.6n 0 222.5n 0 222.6n 4m 223.5n 4m 223.6n 0
+ 272.5n 0 272.6n 2m 273.5n 2m 273.6n 0 322.5n 0 322.6n 1m 323.5n 1m 323.6n 0
+ 372.5n 0 372.6n 0.5m 373.5n 0.5m 373.6n 0 422.5n 0 422.6n 0.25m 423.5n 0.25m 423.6n 0
+ 472.5n 0 472.6n 0.125m 473.5n 0.125m 473.6n 0 522.5n 0 522.6n 0.0625m 523.5n 0.0625m 523.6n 0)
Vnarrow  narrow  0 pwl(0 0
+ 47.5n 0 47.6n 2m 48.5n 2m 48.6n 0 97.5n 0 97.6n 1m 98.5n 1m 98.6n 0
+ 147.5n 0 147.6n 0.5m 148.5n 0.5m 148.6n 0 197.5n 0 197.6n 0.25m 198.5n 0.25m 198.6n 0
+ 247.5n 0 247.6n 0.125m 248.5n 0.125m 248.6n 0 250n 0) td=525n r=0
Vadvance advance 0 pulse(0 {guess} 547.45n 0.1n 0.1n 0.9n 250n)
Vpreset  preset  0 pulse(0 -60m 28.5n 0.1n 0.1n 24.9n 50n)
Csearch  search  0 1n
Rsearch  search  0 1e12
Bsearch  0 search I = (v(wide) + v(narrow)) * (v(decision) > {vdd/2} ? -1 : 1) + v(advance)

* ------------------------------------------------------------ input
* 50 ohm a side around the 0.6 V common mode.
Binp inp_source 0 V = 0.6 + ({nominal} + {start} + v(search) + v(preset))/2
Binn inn_source 0 V = 0.6 - ({nominal} + {start} + v(search) + v(preset))/2
Rinp inp_source inp 50
Rinn inn_source inn 50

* ------------------------------------------------------------ ladder, samplers and comparator
xladder   vref t1 t2 t3 t4 t5 t6 t7 vcm_t 0 ref_ladder
xsample_p inp samp dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 fp1 fp2 fp3 fp4 fp5 fp6 fp7 vdd 0 sampler
xsample_n inn samp dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 fn1 fn2 fn3 fn4 fn5 fn6 fn7 vdd 0 sampler
xdut fp1 fn1 t1 t7 vcm_t vref phi_se tapc fire_f trim0 trim1 trim2 trim3 trim4 q vdd 0 flash_comp

* ------------------------------------------------------------ output load and register
* estimated wire load
Cwire q 0 20f
xload     q    0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
xregister clkd qbuf 0 0 vdd vdd decision sky130_fd_sc_hd__dfxtp_1

.control
set noaskquit
let fail = 0
save v(search) v(q) v(decision)
tran 0.1n 8275n
* ---------------------------------------------------------- thresholds
* Read after the last halving of each code.
let threshold = vector(32)
let code = 0
let at = 0
let found = 0
while code < 32
  if code = 0
    let at = 523.7e-9
  else
    let at = 523.7e-9 + 250e-9*code
  end
  let found = -99
  meas tran found find v(search) at=$&at
  if found < -98
    let fail = 1
  end
  let threshold[code] = 1000*(search_start + found)
  let code = code + 1
end

* ---------------------------------------------------------- steps and reach
* A code's search ends within 0.1 mV of its span edge only when the
* threshold lies outside it.
let backward = 0
let smallest = 1000
let largest = -1000
let step = 0
if abs(threshold[0] - 1000*search_start) > 63.9
  let fail = 1
end
let code = 1
while code < 32
  let step = threshold[code] - threshold[code - 1]
  if abs(step - 1000*step_guess) > 3.8
    let fail = 1
  end
  if step <= 0
    let backward = backward + 1
  end
  if step < smallest
    let smallest = step
  end
  if step > largest
    let largest = step
  end
  let code = code + 1
end
let code = 0
while code < 32
  let found = threshold[code]
  echo code $&code threshold $&found mV
  let code = code + 1
end
let offset_mv = threshold[16]
let trim_step_mv = (threshold[31] - threshold[0])/31
let trim_step_msb_mv = threshold[16] - threshold[15]
let trim_reach_down_mv = threshold[16] - threshold[0]
let trim_reach_up_mv = threshold[31] - threshold[16]
echo offset_mv = $&offset_mv
echo trim_step_mv = $&trim_step_mv
echo trim_step_msb_mv = $&trim_step_msb_mv
echo trim_step_min_mv = $&smallest
echo trim_step_max_mv = $&largest
echo trim_reach_down_mv = $&trim_reach_down_mv
echo trim_reach_up_mv = $&trim_reach_up_mv
echo backward_steps = $&backward
rusage time
if fail > 0
  echo flash_comp bench: a search ran out of its span or a measure failed
  quit 1
end
quit 0
.endc
.end
