foreflash-sar ref_ladder: tap kicks, top-plate resets and reference current
* ==============================================================================
* ref_ladder.sp    Reference ladder under per-frame flash and reset loads
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/ref_ladder.sp
.option num_threads=1
.param vdd=1.8 vref=1.2

* Each flash input is its sampling capacitor to a floating top plate with
* an estimated 30 fF of latch input. A 34 fF MIM from each bottom plate to
* vss brings the tap charge up to the 50 fF x (2 tap_m - 1.2 V) that the
* ladder is specified for, so the tap errors here are a bound. The SAR top
* plates sit on a 0.6 pF MIM whose far plate follows the input, as the DAC
* bottom plates do from one sample to the next.

* ------------------------------------------------------- supplies and reference
Vsupply      vdd           0          {vdd}
Vreference   vref_source   0          {vref}
Rreference   vref_source   vref_wire  10
Lreference   vref_wire     vref       1n
xladder      vref t1 t2 t3 t4 t5 t6 t7 vcm_t 0 ref_ladder

* ----------------------------------- input, 18.33 MHz full scale, 50 ohm a side
Vinput_p     inp_source    0          sin(0.6 0.6 18.33meg 0 0 30)
Vinput_n     inn_source    0          sin(0.6 -0.6 18.33meg 0 0 30)
Rinput_p     inp_source    vinp       50
Rinput_n     inn_source    vinn       50

* ------------------------------------------- frame controls through kit buffers
* Frame k starts at k x 25 ns. phi_se falls at 5.1 ns, track at 5.5 ns and
* tapc rises at 5.8 ns; all return at the next frame. The flash decision is
* taken at 8.0 ns, 2.2 ns after the taps are connected.
Vtrack       track_source  0          pulse({vdd} 0 5.4n 100p 100p 19.6n 25n)
Vtrack_b     track_b_source 0          pulse(0 {vdd} 5.4n 100p 100p 19.6n 25n)
Vphi_se      phi_se_source 0          pulse({vdd} 0 5.0n 100p 100p 20n 25n)
Vtapc        tapc_source   0          pulse(0 {vdd} 5.7n 100p 100p 19.1n 25n)
Vtapc_b      tapc_b_source 0          pulse({vdd} 0 5.7n 100p 100p 19.1n 25n)
xtrack       track_source 0 0 vdd vdd track sky130_fd_sc_hd__buf_4
xtrack_b     track_b_source 0 0 vdd vdd track_b sky130_fd_sc_hd__buf_4
xphi_se      phi_se_source 0 0 vdd vdd phi_se sky130_fd_sc_hd__buf_4
xtapc        tapc_source 0 0 vdd vdd tapc sky130_fd_sc_hd__buf_4
xtapc_b      tapc_b_source 0 0 vdd vdd tapc_b sky130_fd_sc_hd__buf_4

* --------------------------------------------- flash comparator 1: taps 1 and 7
XSPN1   botp1   track    vinp   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bench sampling gate, settles at every corner
XSPP1   botp1   track_b  vinp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bench sampling gate, settles at every corner
XTPN1   botp1   tapc     t1     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bench tap switch, settles at every corner
XTPP1   botp1   tapc_b   t1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bench tap switch, settles at every corner
XRP1    topp1   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the comparator's reset switch
XKP1    topp1   botp1    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBP1    botp1   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKP1    topp1   0        30f
XSNN1   botn1   track    vinn   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP1   botn1   track_b  vinn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN1   botn1   tapc     t7     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNP1   botn1   tapc_b   t7     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1    topn1   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN1    topn1   botn1    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBN1    botn1   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKN1    topn1   0        30f

* --------------------------------------------- flash comparator 2: taps 2 and 6
XSPN2   botp2   track    vinp   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP2   botp2   track_b  vinp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPN2   botp2   tapc     t2     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP2   botp2   tapc_b   t2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP2    topp2   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP2    topp2   botp2    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBP2    botp2   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKP2    topp2   0        30f
XSNN2   botn2   track    vinn   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP2   botn2   track_b  vinn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN2   botn2   tapc     t6     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNP2   botn2   tapc_b   t6     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN2    topn2   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2    topn2   botn2    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBN2    botn2   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKN2    topn2   0        30f

* --------------------------------------------- flash comparator 3: taps 3 and 5
XSPN3   botp3   track    vinp   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP3   botp3   track_b  vinp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPN3   botp3   tapc     t3     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP3   botp3   tapc_b   t3     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP3    topp3   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP3    topp3   botp3    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBP3    botp3   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKP3    topp3   0        30f
XSNN3   botn3   track    vinn   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP3   botn3   track_b  vinn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN3   botn3   tapc     t5     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNP3   botn3   tapc_b   t5     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN3    topn3   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN3    topn3   botn3    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBN3    botn3   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKN3    topn3   0        30f

* --------------------------------------------- flash comparator 4: taps 4 and 4
XSPN4   botp4   track    vinp   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP4   botp4   track_b  vinp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPN4   botp4   tapc     t4     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP4   botp4   tapc_b   t4     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP4    topp4   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP4    topp4   botp4    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBP4    botp4   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKP4    topp4   0        30f
XSNN4   botn4   track    vinn   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP4   botn4   track_b  vinn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN4   botn4   tapc     t4     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNP4   botn4   tapc_b   t4     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN4    topn4   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN4    topn4   botn4    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBN4    botn4   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKN4    topn4   0        30f

* --------------------------------------------- flash comparator 5: taps 5 and 3
XSPN5   botp5   track    vinp   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP5   botp5   track_b  vinp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPN5   botp5   tapc     t5     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP5   botp5   tapc_b   t5     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP5    topp5   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP5    topp5   botp5    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBP5    botp5   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKP5    topp5   0        30f
XSNN5   botn5   track    vinn   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP5   botn5   track_b  vinn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN5   botn5   tapc     t3     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNP5   botn5   tapc_b   t3     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN5    topn5   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN5    topn5   botn5    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBN5    botn5   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKN5    topn5   0        30f

* --------------------------------------------- flash comparator 6: taps 6 and 2
XSPN6   botp6   track    vinp   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP6   botp6   track_b  vinp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPN6   botp6   tapc     t6     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP6   botp6   tapc_b   t6     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP6    topp6   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP6    topp6   botp6    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBP6    botp6   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKP6    topp6   0        30f
XSNN6   botn6   track    vinn   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP6   botn6   track_b  vinn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN6   botn6   tapc     t2     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNP6   botn6   tapc_b   t2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN6    topn6   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN6    topn6   botn6    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBN6    botn6   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKN6    topn6   0        30f

* --------------------------------------------- flash comparator 7: taps 7 and 1
XSPN7   botp7   track    vinp   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP7   botp7   track_b  vinp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPN7   botp7   tapc     t7     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP7   botp7   tapc_b   t7     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP7    topp7   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP7    topp7   botp7    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBP7    botp7   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKP7    topp7   0        30f
XSNN7   botn7   track    vinn   0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP7   botn7   track_b  vinn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN7   botn7   tapc     t1     0    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNP7   botn7   tapc_b   t1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN7    topn7   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN7    topn7   botn7    sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XBN7    botn7   0        sky130_fd_pr__cap_mim_m3_1  w=4 l=4
CKN7    topn7   0        30f

* ----------------------------------------- SAR comparator top plates on the DAC
XKPS    topps   vinp     sky130_fd_pr__cap_mim_m3_1  w=17 l=17
XKNS    topns   vinn     sky130_fd_pr__cap_mim_m3_1  w=17 l=17
CKPS    topps   0        40f
CKNS    topns   0        40f
XRPS    topps   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ resets a 0.6 pF top plate within c0 at every corner
XRNS    topns   phi_se   vcm_t  0    sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the positive side

.control
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vcm_t) v(vref_source) i(Vreference)
tran 10p 250n
linearize v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vcm_t) v(vref_source) i(Vreference)

* quiescent values from the operating point, on a 10 ps grid
let quiet = vector(8)
foreach tap 1 2 3 4 5 6 7
  let quiet[$tap - 1] = v(t$tap)[0]
end
let quiet[7] = v(vcm_t)[0]

* frames 4 to 9, after the slow nodes have started up
let shift_low = unitvec(3)
let shift_high = -1 * unitvec(3)
let tap_worst = 0
let recovery_worst = 0
let vcm_decision = 0
let vcm_sample = 0
let frame = 4
while frame < 10
  let decide = 2500*frame + 800
  let last = 2500*frame + 2490
  let error = vector(7)
  foreach tap 1 2 3 4 5 6 7
    let error[$tap - 1] = v(t$tap)[decide] - 0.15 * $tap
    if abs(error[$tap - 1]) > tap_worst
      let tap_worst = abs(error[$tap - 1])
    end
    let drift = abs(v(t$tap)[last] - quiet[$tap - 1])
    if drift > recovery_worst
      let recovery_worst = drift
    end
  end

  * comparator k compares tap k with tap 8-k, so its threshold moves by
  * the difference of their errors
  foreach comparator 1 2 3
    let shift = error[$comparator - 1] - error[7 - $comparator]
    if shift < shift_low[$comparator - 1]
      let shift_low[$comparator - 1] = shift
    end
    if shift > shift_high[$comparator - 1]
      let shift_high[$comparator - 1] = shift
    end
  end

  * vcm_t at the flash decision and the three SAR decisions, and at the
  * sampling instant
  foreach offset 800 1300 1800 2300
    let moved = abs(v(vcm_t)[2500*frame + $offset] - quiet[7])
    if moved > vcm_decision
      let vcm_decision = moved
    end
  end
  let moved = abs(v(vcm_t)[2500*frame + 505] - quiet[7])
  if moved > vcm_sample
    let vcm_sample = moved
  end
  let frame = frame + 1
end

* tap errors at the decision of the last frame
foreach tap 1 2 3 4 5 6 7
  let tap_mv = 1000 * error[$tap - 1]
  echo "error_mv_t$tap = $&tap_mv"
end

* the spread of a threshold shift over the frames is the ladder's memory
let shift1_mv = 500 * (shift_high[0] + shift_low[0])
let shift2_mv = 500 * (shift_high[1] + shift_low[1])
let shift3_mv = 500 * (shift_high[2] + shift_low[2])
let memory_mv = 1000 * vecmax(shift_high - shift_low)
let tap_error_mv = 1000 * tap_worst
let tap_recovery_mv = 1000 * recovery_worst
let vcm_decision_mv = 1000 * vcm_decision
let vcm_sample_mv = 1000 * vcm_sample
let vcm_peak_mv = 1000 * vecmax(abs(v(vcm_t)[10000,24999] - quiet[7]))
let vcm_dc_mv = 1000 * (quiet[7] - 0.6)
let ladder_dc_mv = 1000 * vecmax(abs(quiet[0,6] - 0.15 * (vector(7) + 1)))
let vref_current_ua = -1e6 * mean(i(Vreference)[10000,24999])
let ladder_power_uw = -1e6 * mean(v(vref_source)[10000,24999] * i(Vreference)[10000,24999])
echo "tap_error_mv = $&tap_error_mv"
echo "shift1_mv = $&shift1_mv"
echo "shift2_mv = $&shift2_mv"
echo "shift3_mv = $&shift3_mv"
echo "memory_mv = $&memory_mv"
echo "tap_recovery_mv = $&tap_recovery_mv"
echo "vcm_decision_mv = $&vcm_decision_mv"
echo "vcm_sample_mv = $&vcm_sample_mv"
echo "vcm_peak_mv = $&vcm_peak_mv"
echo "vcm_dc_mv = $&vcm_dc_mv"
echo "ladder_dc_mv = $&ladder_dc_mv"
echo "vref_current_ua = $&vref_current_ua"
echo "ladder_power_uw = $&ladder_power_uw"
.endc
.end
