flash_comp testbench: threshold, trim step and decision delay
* ==============================================================================
* flash_comp.sp    Flash comparator threshold, trim and delay
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/flash_comp.sp
.param vdd=1.8
.temp 27
.option num_threads=1 noinit
.csparam vsupply={vdd}

* ------------------------------------------------------------ supplies
Vsup  vdd      0        {vdd}
Vdut  vdd      vdd_dut  0
Vref  vref_src 0        1.2
Rref  vref_src vref     10

* ------------------------------------------------------------ ladder
* Eight equal segments with 2 pF on the taps in use. Comparator 2 takes tap 2
* (0.3 V) and tap 6 (0.9 V), so its threshold is -0.6 V.
XL8 vref t7 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL7 t7   t6 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL6 t6   t5 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL5 t5   t4 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL4 t4   t3 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL3 t3   t2 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL2 t2   t1 0 sky130_fd_pr__res_high_po_0p69 l=3.2
XL1 t1   0  0 sky130_fd_pr__res_high_po_0p69 l=3.2
XD2 t2 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XD4 t4 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XD6 t6 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* ------------------------------------------------------------ input
* The input is xdiff relative to the nominal threshold, plus pre during the
* first frame only. pre presets q for the delay runs.
Vdiff xdiff 0 0
Vpre  pre   0 0
Vgate gate  0 PWL(0 1 24.9n 1 25n 0)
Binp  inp_src 0 V = 0.6 + (-0.6 + v(xdiff) + v(pre)*v(gate))/2
Binn  inn_src 0 V = 0.6 - (-0.6 + v(xdiff) + v(pre)*v(gate))/2
Rsp   inp_src inp 50
Rsn   inn_src inn 50

* ------------------------------------------------------------ sampler model
* One kit nfet a side, with the gate lifted to input + vdd while samp is high,
* as the bootstrapped sampler does.
XSP inp bootp botp 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSN inn bootn botn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Bbp bootp 0 V = v(sampg)*(1 + v(inp)/v(vdd))
Bbn bootn 0 V = v(sampg)*(1 + v(inn)/v(vdd))

* ------------------------------------------------------------ clocks
* A 25 ns frame with c0 at 0 ns. phi_se falls at 5.1 ns, samp at 5.4 ns, tapc
* rises at 5.9 ns and fire rises at 7.5 ns, all through kit buffers. A search
* step stops at the end of c1.
Vphi  phi_src  0 PULSE({vdd} 0 5.1n 100p 100p 19.8n 25n)
Vsamp samp_src 0 PULSE({vdd} 0 5.4n 100p 100p 19.7n 25n)
Vtapc tapc_src 0 PULSE(0 {vdd} 5.9n 100p 100p 3.9n 25n)
Vfire fire_src 0 PULSE(0 {vdd} 7.4n 100p 100p 2.4n 25n)
R1 phi_src  phi_in  50
R2 samp_src samp_in 50
R3 tapc_src tapc_in 50
R4 fire_src fire_in 50
XB1 phi_in  0 0 vdd vdd phi_se sky130_fd_sc_hd__buf_4
XB2 samp_in 0 0 vdd vdd sampg  sky130_fd_sc_hd__buf_4
XB3 tapc_in 0 0 vdd vdd tapc   sky130_fd_sc_hd__buf_2
XB4 fire_in 0 0 vdd vdd fire   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------ trim pins
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0

* ------------------------------------------------------------ comparator and load
XDUT botp botn t2 t6 t4 vref phi_se tapc fire trim0 trim1 trim2 trim3 trim4 q vdd_dut 0 flash_comp
XLOAD q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
* estimated wire load
Cwire q 0 20f

* The output latch starts with q low, so every search step and the delay runs
* see a defined state rather than a metastable one.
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
let taps = 0
let code = 0
let bit = 0
let thr0 = 0
let thr15 = 0
let thr16 = 0
let thr31 = 0
let atten = 0

* ---------------------------------------------------------- threshold searches
* Twelve halvings of a 300 mV window, one frame up to the end of c1 each.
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
    save v(q) v(t2) v(t6)
    tran 20p 10n
    let tend = time[length(time)-1]
    if tend < 9.9e-9
      let fail = 1
    end
    let qv = v(q)[length(v(q))-1]
    let taps = v(t2)[length(v(q))-1] - v(t6)[length(v(q))-1]
    if qv > half
      let high = mid
    else
      let low = mid
    end
    destroy all
  end
  let thr$c = 1000*((low + high)/2 - 0.6 - taps)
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

* ---------------------------------------------------------- steady-state threshold
* The first frame starts from the operating point, with the tail and cascode
* nodes where no earlier decision left them. The delay runs need the threshold
* of a later frame, so code 16 is searched again in the second frame, within
* 4 mV of the first result.
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = vsupply
let low = thr16/1000 + 0.6 + taps - 0.004
let high = thr16/1000 + 0.6 + taps + 0.004
repeat 7
  let mid = (low + high)/2
  alter vdiff dc = mid
  save v(q)
  tran 20p 35n
  let tend = time[length(time)-1]
  if tend < 34.9e-9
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
let thr_late = 1000*((low + high)/2 - 0.6 - taps)
let frame_shift_mv = thr_late - thr16
if high >= thr16/1000 + 0.6 + taps + 0.0039 | low <= thr16/1000 + 0.6 + taps - 0.0039
  let fail = 1
end
echo threshold_late_code16_mv = $&thr_late
echo first_frame_shift_mv = $&frame_shift_mv

* ---------------------------------------------------------- decision delay
* Code 16, 1 mV beyond the later-frame threshold, q preset the other way by the
* first frame.
let overdrive_mv = 1
let dly_rise = 0
let dly_fall = 0
let energy = 0
foreach dir 1 -1
  let mid = (thr_late + $dir*overdrive_mv)/1000 + 0.6 + taps
  alter vdiff dc = mid
  alter vpre dc = -0.05*$dir
  save v(q) v(fire) v(xdut.top_p) v(xdut.top_n) i(vdut)
  tran 10p 35n
  meas tran tfire when v(fire)=$&half rise=2
  if $dir > 0
    meas tran tq when v(q)=$&half rise=1 td=25n
    let dly_rise = (tq - tfire)*1e9
    meas tran supply integ i(vdut) from=10n to=35n
    let energy = supply*vsupply
    meas tran top_p find v(xdut.top_p) at=7.3n
    meas tran top_n find v(xdut.top_n) at=7.3n
    let atten = abs(top_p - top_n)/abs(mid - 0.6 - taps - 0.05)
  else
    meas tran tq when v(q)=$&half fall=1 td=25n
    let dly_fall = (tq - tfire)*1e9
  end
  destroy all
end
alter vpre dc = 0

let power_uw = energy/25e-9*1e6
let input_cap_ff = 53.045*(1/atten - 1)
if dly_rise <= 0 | dly_fall <= 0 | power_uw <= 0
  let fail = 1
end
echo delay_rise_ns = $&dly_rise
echo delay_fall_ns = $&dly_fall
echo power_uw = $&power_uw
echo plate_attenuation = $&atten
echo top_plate_cap_ff = $&input_cap_ff
if fail > 0
  echo flash_comp bench: a search or measure failed
  quit 1
end
quit 0
.endc
.end
