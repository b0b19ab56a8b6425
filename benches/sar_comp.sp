sar_comp testbench: threshold, trim step, decision delay and input capacitance
* ==============================================================================
* sar_comp.sp    SAR comparator threshold, trim and delay
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/sar_comp.sp
.param vdd=1.8
.temp 27
.option num_threads=1 noinit
.csparam vsupply={vdd}

* ------------------------------------------------------------ supplies
Vsup  vdd      0        {vdd}
Vdut  vdd      vdd_dut  0
Vref  vref_src 0        1.2
Rref  vref_src vref     10
Vbias vref     vref_dut 0

* ------------------------------------------------------------ ladder
XL8 vref t7 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL7 t7   t6 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL6 t6   t5 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL5 t5   t4 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL4 t4   t3 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL3 t3   t2 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL2 t2   t1 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL1 t1   0  0 sky130_fd_pr__res_high_po_0p69 l=3.2
XD4 t4 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* ------------------------------------------------------------ input
Vdiff xdiff 0 0
Vpre  pre   0 0
Vgate gate  0 PWL(0 1 24.9n 1 25n 0)
Binp  inp_src 0 V = 0.6 + (v(xdiff) + v(pre)*v(gate))/2
Binn  inn_src 0 V = 0.6 - (v(xdiff) + v(pre)*v(gate))/2
Rsp   inp_src inp 50
Rsn   inn_src inn 50

* ------------------------------------------------------------ sampler model
XSP inp bootp botp 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XSN inn bootn botn 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
Bbp bootp 0 V = v(sampg)*(1 + v(inp)/v(vdd))
Bbn bootn 0 V = v(sampg)*(1 + v(inn)/v(vdd))

* ------------------------------------------------------------ DAC stand-in
* Four 250 fF MIM capacitors a side. From c1 on the bottom plates are held at
* 0.6 V, the mean of a code-32 DAC, so the input alone moves the top plates.
Vcm   cm_src 0 0.6
Rcm   cm_src cm 10
XDPN  botp dacg   cm 0   sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDPP  botp dacg_n cm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDNN  botn dacg   cm 0   sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDNP  botn dacg_n cm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC1P botp top_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC2P botp top_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3P botp top_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4P botp top_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC1N botn top_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC2N botn top_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3N botn top_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4N botn top_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* estimated wire load of the array's top plates
Cwp top_p 0 60f
Cwn top_n 0 60f

* ------------------------------------------------------------ clocks
* A 25 ns frame, c0 at 0 ns. fire pulses in the low halves of c2, c3 and c4.
Vphi  phi_src  0 PULSE({vdd} 0 5.1n 100p 100p 19.8n 25n)
Vsamp samp_src 0 PULSE({vdd} 0 5.4n 100p 100p 19.7n 25n)
Vdac  dac_src  0 PULSE(0 {vdd} 5.9n 100p 100p 18.9n 25n)
Ven   en_src   0 PULSE(0 {vdd} 10.4n 100p 100p 14.4n 25n)
Vfire fire_src 0 PWL(0 0 12.4n 0 12.5n {vdd} 14.9n {vdd} 15n 0 17.4n 0 17.5n {vdd} 19.9n {vdd} 20n 0
+ 22.4n 0 22.5n {vdd} 24.9n {vdd} 25n 0 37.4n 0 37.5n {vdd} 39.9n {vdd} 40n 0 42.4n 0 42.5n {vdd}
+ 44.9n {vdd} 45n 0 47.4n 0 47.5n {vdd} 49.9n {vdd} 50n 0)
R1 phi_src  phi_in  50
R2 samp_src samp_in 50
R3 dac_src  dac_in  50
R4 fire_src fire_in 50
R5 en_src   en_in   50
XB1  phi_in  0 0 vdd vdd phi_se sky130_fd_sc_hd__buf_4
XB2  samp_in 0 0 vdd vdd sampg  sky130_fd_sc_hd__buf_4
XB3  dac_in  0 0 vdd vdd dacg   sky130_fd_sc_hd__buf_4
XB3N dac_in  0 0 vdd vdd dacg_n sky130_fd_sc_hd__inv_4
XB4  fire_in 0 0 vdd vdd fire   sky130_fd_sc_hd__buf_2
XB5  en_in   0 0 vdd vdd en     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------ trim pins
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0

* ------------------------------------------------------------ comparator and load
XDUT top_p top_n t4 vref_dut phi_se en fire trim0 trim1 trim2 trim3 trim4 q vdd_dut 0 sar_comp
XLOAD q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
* estimated wire load
Cwire q 0 20f

* The output latch starts with q low.
.ic v(xdut.hold)=0 v(xdut.hold_n)={vdd}

.control
set noaskquit
let fail = 0
let half = vsupply/2
let low = 0
let high = 0
let mid = 0
let qv = 0
let tend = 0
let code = 0
let bit = 0
let thr0 = 0
let thr15 = 0
let thr16 = 0
let thr31 = 0
let atten = 0

* ---------------------------------------------------------- threshold searches
* Twelve halvings of a 300 mV window, one frame up to the c2 decision each.
foreach c 0 15 16 31
  let code = $c
  let bit = code - 2*floor(code/2)
  alter vt0 dc = bit*vsupply
  let bit = floor(code/2) - 2*floor(code/4)
  alter vt1 dc = bit*vsupply
  let bit = floor(code/4) - 2*floor(code/8)
  alter vt2 dc = bit*vsupply
  let bit = floor(code/8) - 2*floor(code/16)
  alter vt3 dc = bit*vsupply
  let bit = floor(code/16)
  alter vt4 dc = bit*vsupply
  let low = -0.15
  let high = 0.15
  repeat 12
    let mid = (low + high)/2
    alter vdiff dc = mid
    save v(q)
    tran 20p 15n
    let tend = time[length(time)-1]
    if tend < 14.9e-9
      let fail = 1
    end
    let qv = v(q)[length(v(q))-1]
    if qv > half
      let high = mid
    else
      let low = mid
    end
    destroy all
  end
  let thr$c = 1000*(low + high)/2
  if high >= 0.149 | low <= -0.149
    let fail = 1
  end
end

let offset_mv = thr16
let step_mv = (thr31 - thr0)/31
let step_msb_mv = thr16 - thr15
let range_down_mv = thr16 - thr0
let range_up_mv = thr31 - thr16
if step_msb_mv <= 0 | step_mv <= 0
  let fail = 1
end
echo threshold_code0_mv = $&thr0
echo threshold_code15_mv = $&thr15
echo threshold_code16_mv = $&thr16
echo threshold_code31_mv = $&thr31
echo offset_mv = $&offset_mv
echo trim_step_mv = $&step_mv
echo trim_step_msb_mv = $&step_msb_mv
echo trim_range_down_mv = $&range_down_mv
echo trim_range_up_mv = $&range_up_mv

* ---------------------------------------------------------- decision delay and power
* Two frames at code 16. The first, 50 mV on the other side, presets q. The
* second sits 1 mV beyond the threshold and is decided at c2, c3 and c4.
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = vsupply
let dly_rise = 0
let dly_fall = 0
let energy = 0
let energy_ref = 0
foreach dir 1 -1
  let mid = (thr16 + $dir)/1000
  alter vdiff dc = mid
  alter vpre dc = -0.05*$dir
  save v(q) v(fire) v(top_p) v(top_n) i(vdut) i(vbias)
  tran 20p 50n
  meas tran tfire when v(fire)=$&half rise=4
  if $dir > 0
    meas tran tq when v(q)=$&half rise=1 td=25n
    let dly_rise = (tq - tfire)*1e9
    meas tran supply integ i(vdut) from=25n to=50n
    meas tran supply_ref integ i(vbias) from=25n to=50n
    let energy = supply*vsupply
    let energy_ref = supply_ref*1.2
    meas tran top_p find v(top_p) at=12.3n
    meas tran top_n find v(top_n) at=12.3n
    let atten = abs(top_p - top_n)/abs(mid - 0.05)
  else
    meas tran tq when v(q)=$&half fall=1 td=25n
    let dly_fall = (tq - tfire)*1e9
  end
  destroy all
end
alter vpre dc = 0

let power_uw = (energy + energy_ref)/25e-9*1e6
let power_vref_uw = energy_ref/25e-9*1e6
* The array is 4 x 249 fF a side with 60 fF of wire, so the rest of the plate
* load is the comparator's own input.
let input_cap_ff = 996.2/atten - 996.2 - 60
let parasitic_pct = 100*(input_cap_ff + 60)/996.2
if dly_rise <= 0 | dly_fall <= 0 | power_uw <= 0 | input_cap_ff <= 0
  let fail = 1
end
echo delay_rise_ns = $&dly_rise
echo delay_fall_ns = $&dly_fall
echo power_uw = $&power_uw
echo power_vref_uw = $&power_vref_uw
echo plate_attenuation = $&atten
echo input_cap_ff = $&input_cap_ff
echo plate_parasitic_pct = $&parasitic_pct
if fail > 0
  echo sar_comp bench: a search or measure failed
  quit 1
end
quit 0
.endc
.end
