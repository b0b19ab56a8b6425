clkgen testbench: aperture, sampler margin, tap and fire edges
* ==============================================================================
* clkgen.sp    Clock generator edges with the comparators' real inputs
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/clkgen.sp
.param vdd=1.8
.temp 27
.option num_threads=1 noinit
.csparam vsupply={vdd}

* ------------------------------------------------------------ supplies
Vsup    vdd       0        {vdd}
Vclkgen vdd       vdd_dut  0
Vcm     vcm       0        0.6

* ------------------------------------------------------------ clock pin
* Rising edges at 5, 10, 15 ns and so on. c0 runs from 5 to 10 ns.
Vclk    clk_src   0        PULSE(0 {vdd} -0.05n 100p 100p 2.4n 5n)
Rclk    clk_src   clk      50

* ------------------------------------------------------------ enables
* Pulse sources through kit buffers, as the logic drives them. Each reaches its
* pin about 0.35 ns after its clock edge.
Vtrack  track_src 0        PULSE(0 {vdd} 5.2n 100p 100p 4.9n 25n)
Vlate   late_src  0        PULSE(0 {vdd} 7.7n 100p 100p 4.9n 25n)
Vflash  flash_src 0        PULSE(0 {vdd} 10.2n 100p 100p 4.9n 25n)
Vsar    sar_src   0        PULSE(0 {vdd} 15.2n 100p 100p 14.9n 25n)
xbtrack track_src 0 0 vdd vdd track    sky130_fd_sc_hd__buf_2
xblate  late_src  0 0 vdd vdd late     sky130_fd_sc_hd__buf_2
xbflash flash_src 0 0 vdd vdd flash_en sky130_fd_sc_hd__buf_2
xbsar   sar_src   0 0 vdd vdd sar_en   sky130_fd_sc_hd__buf_2

xdut clk track late flash_en sar_en clkd phi_se samp tapc fire_f fire_s vdd_dut 0 clkgen

* ------------------------------------------------------------ phi_se load
* Reset switches of seven flash comparators (two 1 um devices each) and of the
* SAR comparator (two 15 um devices), source and drain at vcm_t.
xr1p vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3p vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3n vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4p vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4n vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5p vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5n vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr6p vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr6n vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr7p vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr7n vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsp vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrsn vcm phi_se vcm 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* estimated wire load, a net across eight comparators
Cphi phi_se 0 60f

* ------------------------------------------------------------ fire_f load
* Fire inverters of seven flash comparators, each into its tail gate and delay stage.
xf1n fn1 fire_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1p fn1 fire_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2n fn2 fire_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2p fn2 fire_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3n fn3 fire_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf3p fn3 fire_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf4n fn4 fire_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf4p fn4 fire_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf5n fn5 fire_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf5p fn5 fire_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf6n fn6 fire_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf6p fn6 fire_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf7n fn7 fire_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf7p fn7 fire_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate load of each tail switch and delay inverter, estimated
Cfn1 fn1 0 12f
Cfn2 fn2 0 12f
Cfn3 fn3 0 12f
Cfn4 fn4 0 12f
Cfn5 fn5 0 12f
Cfn6 fn6 0 12f
Cfn7 fn7 0 12f
* estimated wire load
Cfire_f fire_f 0 50f

* ------------------------------------------------------------ fire_s load
xfsn fns fire_s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsp fns fire_s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate load of the tail switch and delay inverter, estimated
Cfns fns 0 12f
* estimated wire load
Cfire_s fire_s 0 20f

* ------------------------------------------------------------ tapc load
* Each flash comparator: the local inverter, two 2 um lvt tap nfets, and the
* trim's switches on tapc: the 16 um supply pfet, its 2 um nfet and the ten
* step nfets (15.84 um in all), lumped here as one nfet and one pfet.
xt1i tn1 tapc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1j tn1 tapc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1k vcm tapc vcm 0 sky130_fd_pr__nfet_01v8 w=17.84 l=0.15 ad=5.17 as=5.17 pd=36.26 ps=36.26
xt1l vdd tapc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1p vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2i tn2 tapc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2j tn2 tapc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2k vcm tapc vcm 0 sky130_fd_pr__nfet_01v8 w=17.84 l=0.15 ad=5.17 as=5.17 pd=36.26 ps=36.26
xt2l vdd tapc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2p vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2n vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3i tn3 tapc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3j tn3 tapc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3k vcm tapc vcm 0 sky130_fd_pr__nfet_01v8 w=17.84 l=0.15 ad=5.17 as=5.17 pd=36.26 ps=36.26
xt3l vdd tapc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt3p vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3n vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4i tn4 tapc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4j tn4 tapc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4k vcm tapc vcm 0 sky130_fd_pr__nfet_01v8 w=17.84 l=0.15 ad=5.17 as=5.17 pd=36.26 ps=36.26
xt4l vdd tapc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt4p vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4n vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5i tn5 tapc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5j tn5 tapc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5k vcm tapc vcm 0 sky130_fd_pr__nfet_01v8 w=17.84 l=0.15 ad=5.17 as=5.17 pd=36.26 ps=36.26
xt5l vdd tapc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt5p vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5n vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6i tn6 tapc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6j tn6 tapc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6k vcm tapc vcm 0 sky130_fd_pr__nfet_01v8 w=17.84 l=0.15 ad=5.17 as=5.17 pd=36.26 ps=36.26
xt6l vdd tapc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt6p vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6n vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7i tn7 tapc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7j tn7 tapc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt7k vcm tapc vcm 0 sky130_fd_pr__nfet_01v8 w=17.84 l=0.15 ad=5.17 as=5.17 pd=36.26 ps=36.26
xt7l vdd tapc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt7p vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7n vcm tapc vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate load of the two 16 um lvt tap pfets and the centre trim pair behind
* each inverter, estimated
Ctn1 tn1 0 100f
Ctn2 tn2 0 100f
Ctn3 tn3 0 100f
Ctn4 tn4 0 100f
Ctn5 tn5 0 100f
Ctn6 tn6 0 100f
Ctn7 tn7 0 100f
* estimated wire load
Ctapc tapc 0 50f

* ------------------------------------------------------------ samp load
* sw input of each sampler: 6 um of nfet and 6 um of pfet gate.
xs1n vcm samp vcm 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1p vcm samp vcm vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2n vcm samp vcm 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2p vcm samp vcm vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* estimated wire load to both samplers
Csamp samp 0 40f

* ------------------------------------------------------------ clkd load
* estimated: the logic's clock tree input and its wire
Cclkd clkd 0 60f

.control
set noaskquit
save v(xdut.clk_rx) v(clk) v(track) v(late) v(flash_en) v(sar_en) v(clkd) v(phi_se) v(samp) v(tapc) v(fire_f) v(fire_s) i(vclkgen)
tran 5p 32n
let fail = 0
let half = vsupply/2
let low = vsupply*0.1
let high = vsupply*0.9

meas tran clk_c1   when v(clk)=$&half rise=2
meas tran phi_fall when v(phi_se)=$&half fall=1 td=9n
meas tran samp_fall when v(samp)=$&half fall=1 td=9n
meas tran tapc_rise when v(tapc)=$&half rise=1 td=9n
meas tran tapc_fall when v(tapc)=$&half fall=1 td=14n
meas tran clk_c2   when v(clk)=$&half rise=3
meas tran clk_f1   when v(clk)=$&half fall=3
meas tran fire_f_rise when v(fire_f)=$&half rise=1
meas tran fire_f_fall when v(fire_f)=$&half fall=1
meas tran clk_f2   when v(clk)=$&half fall=4
meas tran fire_s_rise when v(fire_s)=$&half rise=1
meas tran fire_s_fall when v(fire_s)=$&half fall=1
meas tran fire_f_tr trig v(fire_f) val=$&low rise=1 targ v(fire_f) val=$&high rise=1
meas tran fire_f_tf trig v(fire_f) val=$&high fall=1 targ v(fire_f) val=$&low fall=1
meas tran fire_s_tr trig v(fire_s) val=$&low rise=1 targ v(fire_s) val=$&high rise=1
meas tran phi_tf trig v(phi_se) val=$&high fall=1 td=9n targ v(phi_se) val=$&low fall=1 td=9n
meas tran clk_c0   when v(clk)=$&half rise=1
meas tran track_rise when v(track)=$&half rise=1
meas tran phi_rise when v(phi_se)=$&half rise=1 td=4n
meas tran clkd_rise when v(clkd)=$&half rise=2
meas tran flash_fall when v(flash_en)=$&half fall=1
meas tran rx_rise when v(xdut.clk_rx)=$&half rise=2
meas tran idd avg i(vclkgen) from=5n to=30n

let aperture_ns = (phi_fall - clk_c1)*1e9
let samp_margin_ns = (samp_fall - phi_fall)*1e9
let tapc_after_samp_ns = (tapc_rise - samp_fall)*1e9
let tapc_rise_ns = (tapc_rise - clk_c1)*1e9
let tapc_fall_ns = (tapc_fall - clk_c2)*1e9
let fire_f_delay_ns = (fire_f_rise - clk_f1)*1e9
let fire_f_end_ns = (fire_f_fall - clk_c2)*1e9
let fire_s_delay_ns = (fire_s_rise - clk_f2)*1e9
let fire_f_rise_ns = fire_f_tr*1e9
let fire_f_fall_ns = fire_f_tf*1e9
let fire_s_rise_ns = fire_s_tr*1e9
let phi_fall_ns = phi_tf*1e9
let phi_release_ns = (phi_rise - track_rise)*1e9
let clkd_delay_ns = (clkd_rise - clk_c1)*1e9
let enable_arrival_ns = (track_rise - clk_c0)*1e9
let power_uw = idd*vsupply*1e6

if aperture_ns < 0.05 | aperture_ns > 1
  let fail = 1
end
if samp_margin_ns <= 0 | tapc_after_samp_ns <= 0 | fire_f_delay_ns <= 0 | fire_s_delay_ns <= 0
  let fail = 1
end
if power_uw <= 0
  let fail = 1
end
echo aperture_ns = $&aperture_ns
echo samp_margin_ns = $&samp_margin_ns
echo tapc_after_samp_ns = $&tapc_after_samp_ns
echo tapc_rise_ns = $&tapc_rise_ns
echo tapc_fall_ns = $&tapc_fall_ns
echo fire_f_delay_ns = $&fire_f_delay_ns
echo fire_f_end_ns = $&fire_f_end_ns
echo fire_s_delay_ns = $&fire_s_delay_ns
echo fire_f_rise_ns = $&fire_f_rise_ns
echo fire_f_fall_ns = $&fire_f_fall_ns
echo fire_s_rise_ns = $&fire_s_rise_ns
echo phi_fall_ns = $&phi_fall_ns
echo phi_release_ns = $&phi_release_ns
echo clkd_delay_ns = $&clkd_delay_ns
echo enable_arrival_ns = $&enable_arrival_ns
echo power_uw = $&power_uw
if fail > 0
  echo clkgen bench: a measure failed or is out of range
  quit 1
end
quit 0
.endc
.end
