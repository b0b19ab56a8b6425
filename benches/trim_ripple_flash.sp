trim_ripple_flash testbench: trimmed threshold against a held supply step
* ==============================================================================
* trim_ripple_flash.sp    Flash trim against vdd held 25 mV high and low
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/flash_comp.sp
.include design/sampler.sp
.include design/ref_ladder.sp
.include design/clkgen.sp
.option num_threads=1 klu reltol=1e-4

* ------------------------------------------------------------ settings
* Comparators 1 (-0.9 V) and 7 (+0.9 V), each on its own input and sampler
* pair. The supply, which also feeds the trim pin buffers, is held 25 mV high
* and then 25 mV low at code 0, then again at code 31.
.param offset   = 25m
.param guess    = 3.2m
.param start    = {-16*guess}
.param tcq      = {vdd < 1.755 ? 774e-12 : (vdd < 1.845 ? 361e-12 : 243e-12)}
.csparam search_start={start}

* ------------------------------------------------------------ supplies
* Frames   0 to  27: code 0, vdd high, nine halvings of 128 mV
* Frames  28 to  48: code 0, vdd low, seven halvings of 32 mV
* Frames  49 to  75: code 31, vdd high, nine halvings
* Frames  76 to  96: code 31, vdd low, seven halvings
* Every searched frame follows two preset frames 60 mV below it, because the
* threshold depends on earlier decisions. The supply moves after the last
* search window of a group.
Vsupply    vdd 0 pwl(0 {vdd+offset} 699n {vdd+offset} 700n {vdd-offset} 1224n {vdd-offset}
+ 1225n {vdd+offset} 1899n {vdd+offset} 1900n {vdd-offset})
Vreference vref_source  0  {vref}
Rreference vref_source  vref_wire  10
Lreference vref_wire    vref       1n

* ------------------------------------------------------------ clock
Vclock clk_source 0 pwl(0 0 2.45n 0 2.55n {vdd} 4.95n {vdd} 5.05n 0 7.45n 0 7.55n {vdd} 9.95n {vdd}
+ 10.05n 0 12.45n 0 12.55n {vdd} 14.95n {vdd} 15.05n 0 25n 0) r=0
Rclock clk_source clk 50

* ------------------------------------------------------------ enables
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
* Every bit is a kit buffer on the stepped supply, switched to code 31 1 ns
* into c0 of frame 49.
Vcode code_source 0 pwl(0 0 1228.5n 0 1228.6n {vdd})
xbit1_0 code_source 0 0 vdd vdd trim1_0 sky130_fd_sc_hd__buf_2
xbit1_1 code_source 0 0 vdd vdd trim1_1 sky130_fd_sc_hd__buf_2
xbit1_2 code_source 0 0 vdd vdd trim1_2 sky130_fd_sc_hd__buf_2
xbit1_3 code_source 0 0 vdd vdd trim1_3 sky130_fd_sc_hd__buf_2
xbit1_4 code_source 0 0 vdd vdd trim1_4 sky130_fd_sc_hd__buf_2
xbit7_0 code_source 0 0 vdd vdd trim7_0 sky130_fd_sc_hd__buf_2
xbit7_1 code_source 0 0 vdd vdd trim7_1 sky130_fd_sc_hd__buf_2
xbit7_2 code_source 0 0 vdd vdd trim7_2 sky130_fd_sc_hd__buf_2
xbit7_3 code_source 0 0 vdd vdd trim7_3 sky130_fd_sc_hd__buf_2
xbit7_4 code_source 0 0 vdd vdd trim7_4 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------ searches
* As in the flash_comp testbench: the registered decision moves each search
* node by the step of its frame, and the advance in frame 49 adds 31 guessed
* steps for the change to code 31.
Vwide    wide    0 pwl(0 0
+ 97.5n 0 97.6n 32m 98.5n 32m 98.6n 0 172.5n 0 172.6n 16m 173.5n 16m 173.6n 0
+ 247.5n 0 247.6n 8m 248.5n 8m 248.6n 0 322.5n 0 322.6n 4m 323.5n 4m 323.6n 0
+ 397.5n 0 397.6n 2m 398.5n 2m 398.6n 0 472.5n 0 472.6n 1m 473.5n 1m 473.6n 0
+ 547.5n 0 547.6n 0.5m 548.5n 0.5m 548.6n 0 622.5n 0 622.6n 0.25m 623.5n 0.25m 623.6n 0
+ 697.5n 0 697.6n 0.125m 698.5n 0.125m 698.6n 0 1297.5n 0 1297.6n 32m 1298.5n 32m 1298.6n 0
+ 1372.5n 0 1372.6n 16m 1373.5n 16m 1373.6n 0 1447.5n 0 1447.6n 8m 1448.5n 8m 1448.6n 0
+ 1522.5n 0 1522.6n 4m 1523.5n 4m 1523.6n 0 1597.5n 0 1597.6n 2m 1598.5n 2m 1598.6n 0
+ 1672.5n 0 1672.6n 1m 1673.5n 1m 1673.6n 0 1747.5n 0 1747.6n 0.5m 1748.5n 0.5m 1748.6n 0
+ 1822.5n 0 1822.6n 0.25m 1823.5n 0.25m 1823.6n 0 1897.5n 0 1897.6n 0.125m 1898.5n 0.125m 1898.6n 0)
Vnarrow  narrow  0 pwl(0 0
+ 772.5n 0 772.6n 8m 773.5n 8m 773.6n 0 847.5n 0 847.6n 4m 848.5n 4m 848.6n 0
+ 922.5n 0 922.6n 2m 923.5n 2m 923.6n 0 997.5n 0 997.6n 1m 998.5n 1m 998.6n 0
+ 1072.5n 0 1072.6n 0.5m 1073.5n 0.5m 1073.6n 0 1147.5n 0 1147.6n 0.25m 1148.5n 0.25m 1148.6n 0
+ 1222.5n 0 1222.6n 0.125m 1223.5n 0.125m 1223.6n 0 1972.5n 0 1972.6n 8m 1973.5n 8m 1973.6n 0
+ 2047.5n 0 2047.6n 4m 2048.5n 4m 2048.6n 0 2122.5n 0 2122.6n 2m 2123.5n 2m 2123.6n 0
+ 2197.5n 0 2197.6n 1m 2198.5n 1m 2198.6n 0 2272.5n 0 2272.6n 0.5m 2273.5n 0.5m 2273.6n 0
+ 2347.5n 0 2347.6n 0.25m 2348.5n 0.25m 2348.6n 0 2422.5n 0 2422.6n 0.125m 2423.5n 0.125m 2423.6n 0)
Vadvance advance 0 pwl(0 0 1247.45n 0 1247.55n {31*guess} 1248.45n {31*guess} 1248.55n 0)
Vpreset  preset  0 pulse(0 -60m 28.5n 0.1n 0.1n 49.9n 75n)
Csearch1 search1 0 1n
Rsearch1 search1 0 1e12
Bsearch1 0 search1 I = (v(wide) + v(narrow)) * (v(decision1) > 0.9 ? -1 : 1) + v(advance)
Csearch7 search7 0 1n
Rsearch7 search7 0 1e12
Bsearch7 0 search7 I = (v(wide) + v(narrow)) * (v(decision7) > 0.9 ? -1 : 1) + v(advance)

* ------------------------------------------------------------ inputs
Binp1 inp1_source 0 V = 0.6 + (-0.9 + {start} + v(search1) + v(preset))/2
Binn1 inn1_source 0 V = 0.6 - (-0.9 + {start} + v(search1) + v(preset))/2
Binp7 inp7_source 0 V = 0.6 + (0.9 + {start} + v(search7) + v(preset))/2
Binn7 inn7_source 0 V = 0.6 - (0.9 + {start} + v(search7) + v(preset))/2
Rinp1 inp1_source inp1 50
Rinn1 inn1_source inn1 50
Rinp7 inp7_source inp7 50
Rinn7 inn7_source inn7 50

* ------------------------------------------------------------ ladder, samplers and comparators
xladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t 0 ref_ladder
xsample_p1 inp1 samp d1p0 d1p1 d1p2 d1p3 d1p4 d1p5 d1p6 d1p7 d1p8 d1p9 d1p10 f1p1 f1p2 f1p3 f1p4 f1p5 f1p6 f1p7 vdd 0 sampler
xsample_n1 inn1 samp d1n0 d1n1 d1n2 d1n3 d1n4 d1n5 d1n6 d1n7 d1n8 d1n9 d1n10 f1n1 f1n2 f1n3 f1n4 f1n5 f1n6 f1n7 vdd 0 sampler
xsample_p7 inp7 samp d7p0 d7p1 d7p2 d7p3 d7p4 d7p5 d7p6 d7p7 d7p8 d7p9 d7p10 f7p1 f7p2 f7p3 f7p4 f7p5 f7p6 f7p7 vdd 0 sampler
xsample_n7 inn7 samp d7n0 d7n1 d7n2 d7n3 d7n4 d7n5 d7n6 d7n7 d7n8 d7n9 d7n10 f7n1 f7n2 f7n3 f7n4 f7n5 f7n6 f7n7 vdd 0 sampler
xflash1 f1p1 f1n1 t1 t7 vcm_t vref phi_se tapc fire_f trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 q1 vdd 0 flash_comp
xflash7 f7p7 f7n7 t7 t1 vcm_t vref phi_se tapc fire_f trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 q7 vdd 0 flash_comp

* ------------------------------------------------------------ output loads and registers
* estimated wire loads
Cwire1 q1 0 20f
Cwire7 q7 0 20f
xload1     q1    0 0 vdd vdd qbuf1 sky130_fd_sc_hd__buf_2
xload7     q7    0 0 vdd vdd qbuf7 sky130_fd_sc_hd__buf_2
xregister1 clkd qbuf1 0 0 vdd vdd decision1 sky130_fd_sc_hd__dfxtp_1
xregister7 clkd qbuf7 0 0 vdd vdd decision7 sky130_fd_sc_hd__dfxtp_1

.control
set noaskquit
let fail = 0
save v(search1) v(search7)
tran 0.1n 2425n

* ---------------------------------------------------------- thresholds
* Each search ends 23.7 ns into frames 27, 48, 75 and 96. The code-31 results
* carry the advance.
let worst = 0
let found = 0
let high = 0
let low = 0
let shift = 0
foreach comparator 1 7
  foreach group 0 1
    let high = -99
    let low = -99
    if $group = 0
      meas tran high find v(search$comparator) at=698.7n
      meas tran low find v(search$comparator) at=1223.7n
    else
      meas tran high find v(search$comparator) at=1898.7n
      meas tran low find v(search$comparator) at=2423.7n
    end
    if high < -98 | low < -98
      let fail = 1
    end
    let shift = 1000*(low - high)
    if abs(shift) > 15.8
      let fail = 1
    end
    if abs(shift) > abs(worst)
      let worst = shift
    end
    let found = 1000*(search_start + high)
    echo comparator $comparator group $group threshold at vdd high $&found mV, shift at vdd low $&shift mV
  end
end
let shift_mv = abs(worst)
echo shift_mv = $&shift_mv
rusage time
if fail > 0
  echo trim_ripple_flash bench: a search ran out of its span or a measure failed
  quit 1
end
quit 0
.endc
.end
