foreflash-sar held: flash and SAR held values at 0.15 V/ns
* ==============================================================================
* held.sp    Held input of every comparator, slewing input
* ==============================================================================
.param trim_code_0=16 trim_code_1=16 trim_code_2=16 trim_code_3=16 trim_code_4=16 trim_code_5=16 trim_code_6=16 trim_code_7=16
.param trim_mode=1 reset_release=8.75n
.include benches/harness.sp
Vripple      vdd          vdd_main   0
.include benches/macro.sp
.option num_threads=1 klu

* ------------------------------------------------------------ input
* Differential levels a frame: +25 mV (warm-up), 0 and +50 mV (calibration),
* then a ramp of 0.15 V/ns that crosses 0 V at the c1 edge of 97.5 ns.
Vinput_p     inp_source   0          pwl(0n 0.6125 43.5n 0.6125 43.6n 0.6 68.5n 0.6 68.6n 0.625 93.5n 0.625 93.6n 0.4875 96n 0.4875 99n 0.7125)
Vinput_n     inn_source   0          pwl(0n 0.5875 43.5n 0.5875 43.6n 0.6 68.5n 0.6 68.6n 0.575 93.5n 0.575 93.6n 0.7125 96n 0.7125 99n 0.4875)
Vhalf        half         0          {vdd / 2}

.save v(clk) v(half)
+ v(xmacro.xcore.sar_p) v(xmacro.xcore.sar_n)
+ v(xmacro.xcore.xflash1.top_p) v(xmacro.xcore.xflash1.top_n)
+ v(xmacro.xcore.xflash2.top_p) v(xmacro.xcore.xflash2.top_n)
+ v(xmacro.xcore.xflash3.top_p) v(xmacro.xcore.xflash3.top_n)
+ v(xmacro.xcore.xflash4.top_p) v(xmacro.xcore.xflash4.top_n)
+ v(xmacro.xcore.xflash5.top_p) v(xmacro.xcore.xflash5.top_n)
+ v(xmacro.xcore.xflash6.top_p) v(xmacro.xcore.xflash6.top_n)
+ v(xmacro.xcore.xflash7.top_p) v(xmacro.xcore.xflash7.top_n)
+ v(xmacro.xcore.fire_f1) v(xmacro.xcore.fire_f2) v(xmacro.xcore.fire_f3) v(xmacro.xcore.fire_f4) v(xmacro.xcore.fire_f5) v(xmacro.xcore.fire_f6) v(xmacro.xcore.fire_f7)

.control
tran 50p 105.2n
let half = v(half)[0]
let slope = 1.5e8

* ------------------------------------------------------------ top plates a frame
* Each flash comparator's plates are read 20 ps before its own fire clock
* rises in c1, so that they hold what the latch sees: the bottom plates have
* then moved onto the taps, and the read follows the fire wire's delay. The SAR
* plates are read 0.2 ns before the SAR fires in c2, with the DAC at code 32.
* A read that finds no fire edge leaves 2 kV in its column, which held.py
* refuses.
* flash top-plate differences, named so that a loop index can end the name
let top1 = v(xmacro.xcore.xflash1.top_p) - v(xmacro.xcore.xflash1.top_n)
let top2 = v(xmacro.xcore.xflash2.top_p) - v(xmacro.xcore.xflash2.top_n)
let top3 = v(xmacro.xcore.xflash3.top_p) - v(xmacro.xcore.xflash3.top_n)
let top4 = v(xmacro.xcore.xflash4.top_p) - v(xmacro.xcore.xflash4.top_n)
let top5 = v(xmacro.xcore.xflash5.top_p) - v(xmacro.xcore.xflash5.top_n)
let top6 = v(xmacro.xcore.xflash6.top_p) - v(xmacro.xcore.xflash6.top_n)
let top7 = v(xmacro.xcore.xflash7.top_p) - v(xmacro.xcore.xflash7.top_n)
* kind: 0 warm-up, 1 static calibration, 2 ramp
echo "# frame kind level slope crossing clock sar f1 f2 f3 f4 f5 f6 f7" > held.txt
* frame 0
meas tran clock_edge when v(clk)=$&half rise=1 from=21.5n to=23.5n
meas tran sar_p find v(xmacro.xcore.sar_p) at=29.8n
meas tran sar_n find v(xmacro.xcore.sar_n) at=29.8n
let sar = sar_p - sar_n
foreach k 1 2 3 4 5 6 7
  let fire_at = -1
  let top = 2e3
  meas tran fire_at when v(xmacro.xcore.fire_f$k)=$&half rise=1 from=24.50n to=27.00n
  let read_at = fire_at - 20e-12
  meas tran top find top$k at=$&read_at
  let f$k = top
end
let kind = 0
let level = 0.025
let frame_slope = 0
let crossing = 0
echo "0 $&kind $&level $&frame_slope $&crossing $&clock_edge $&sar $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 $&f7" >> held.txt

* frame 1
meas tran clock_edge when v(clk)=$&half rise=1 from=46.5n to=48.5n
meas tran sar_p find v(xmacro.xcore.sar_p) at=54.8n
meas tran sar_n find v(xmacro.xcore.sar_n) at=54.8n
let sar = sar_p - sar_n
foreach k 1 2 3 4 5 6 7
  let fire_at = -1
  let top = 2e3
  meas tran fire_at when v(xmacro.xcore.fire_f$k)=$&half rise=1 from=49.50n to=52.00n
  let read_at = fire_at - 20e-12
  meas tran top find top$k at=$&read_at
  let f$k = top
end
let kind = 1
let level = 0.0
let frame_slope = 0
let crossing = 0
echo "1 $&kind $&level $&frame_slope $&crossing $&clock_edge $&sar $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 $&f7" >> held.txt

* frame 2
meas tran clock_edge when v(clk)=$&half rise=1 from=71.5n to=73.5n
meas tran sar_p find v(xmacro.xcore.sar_p) at=79.8n
meas tran sar_n find v(xmacro.xcore.sar_n) at=79.8n
let sar = sar_p - sar_n
foreach k 1 2 3 4 5 6 7
  let fire_at = -1
  let top = 2e3
  meas tran fire_at when v(xmacro.xcore.fire_f$k)=$&half rise=1 from=74.50n to=77.00n
  let read_at = fire_at - 20e-12
  meas tran top find top$k at=$&read_at
  let f$k = top
end
let kind = 1
let level = 0.05
let frame_slope = 0
let crossing = 0
echo "2 $&kind $&level $&frame_slope $&crossing $&clock_edge $&sar $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 $&f7" >> held.txt

* frame 3
meas tran clock_edge when v(clk)=$&half rise=1 from=96.5n to=98.5n
meas tran sar_p find v(xmacro.xcore.sar_p) at=104.8n
meas tran sar_n find v(xmacro.xcore.sar_n) at=104.8n
let sar = sar_p - sar_n
foreach k 1 2 3 4 5 6 7
  let fire_at = -1
  let top = 2e3
  meas tran fire_at when v(xmacro.xcore.fire_f$k)=$&half rise=1 from=99.50n to=102.00n
  let read_at = fire_at - 20e-12
  meas tran top find top$k at=$&read_at
  let f$k = top
end
let kind = 2
let level = 0.0
let frame_slope = slope
let crossing = 97.5e-9
echo "3 $&kind $&level $&frame_slope $&crossing $&clock_edge $&sar $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 $&f7" >> held.txt

rusage time
.endc
.end
