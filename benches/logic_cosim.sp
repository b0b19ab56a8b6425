Co-simulation test of adc_logic
* ==============================================================================
* logic_cosim.sp    adc_logic co-simulation, three frames at fixed decisions
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/adc_logic.sp

.option num_threads=1
.param vdd=1.8

* ------------------------------------------------------------ supplies
vsup   vdd 0 {vdd}
vgnd   vss 0 0

* ------------------------------------------------------------ clock and reset
* Rising edges at 1.05 ns + k x 5 ns. Reset is released in the high half at
* 13 ns, so the logic leaves reset at 21.05 ns and the frames that follow end
* at 46.05, 71.05 and 96.05 ns.
vclk   clk_src   0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk   clk_src   clk    50
vrst   rst_src   0 pwl(0 0 13n 0 13.1n {vdd})
rrst   rst_src   rst_n  50
vtrim  trim_src  0 0
rtrim  trim_src  trim_en 50

* ------------------------------------------------------------ comparator decisions
* Flash thermometer 0011111 (five ones). The SAR decisions are 1, 0, 1 in
* every frame, with qs changing in the low halves of c3 and c4 as an SR
* latch would.
* The code is then 8 x 5 + 5 = 45.
vqf_on  qf_on  0 {vdd}
vqf_off qf_off 0 0
rqf1    qf_on  qf1 50
rqf2    qf_on  qf2 50
rqf3    qf_on  qf3 50
rqf4    qf_on  qf4 50
rqf5    qf_on  qf5 50
rqf6    qf_off qf6 50
rqf7    qf_off qf7 50
vqs     qs_src 0 pulse({vdd} 0 38.5n 100p 100p 4.9n 25n)
rqs     qs_src qs  50

* ------------------------------------------------------------ logic
xlogic clk rst_n trim_en qf1 qf2 qf3 qf4 qf5 qf6 qf7 qs
+ track late flash_en sar_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 dum
+ dout0 dout1 dout2 dout3 dout4 dout5 dvalid raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7
+ vdd vss adc_logic

.control
save vdd dout0 dout1 dout2 dout3 dout4 dout5 dvalid
tran 100p 107n

* ------------------------------------------------------------ read each frame
* dout and dvalid are read 3 ns into the c0 that ends each frame, and
* dvalid again one cycle later, when it must be low.
let expected = 45
let failures = 0
foreach frame 1 2 3
  let sample = 21.05e-9 + 25e-9 * $frame + 3e-9
  meas tran supply find v(vdd) at=$&sample
  let code = 0
  foreach bit 0 1 2 3 4 5
    meas tran level find v(dout$bit) at=$&sample
    let code = code + (level gt supply / 2) * 2 ^ $bit
  end
  meas tran strobe find v(dvalid) at=$&sample
  meas tran after find v(dvalid) at=$&sample+5e-9
  let valid = (strobe gt supply / 2) * (after lt supply / 2)
  echo "dout_$frame = $&code"
  echo "dvalid_$frame = $&valid"
  if code ne expected
    let failures = failures + 1
  end
  if valid ne 1
    let failures = failures + 1
  end
end
if failures ne 0
  echo "logic_cosim: $&failures wrong frame readings"
  quit 1
end
.endc

.end
