* ==============================================================================
* adc_core.sp    Analog core: sampling, flash, DAC and SAR
* ==============================================================================
.include design/wires.sp

.subckt adc_core vinp vinn vref clk track late flash_en sar_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8
+ hi9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 dum trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0
+ trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim5_0 trim5_1
+ trim5_2 trim5_3 trim5_4 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2
+ trim7_3 trim7_4 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qs clkd vdd vss

* ------------------------------------------------------------ reference ladder
xladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t vss ref_ladder

* ------------------------------------------------------------ bootstrapped samplers
xsample_p vinp samp_p dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 fp1 fp2 fp3 fp4 fp5 fp6 fp7 vdd vss sampler
xsample_n vinn samp_n dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 fn1 fn2 fn3 fn4 fn5 fn6 fn7 vdd vss sampler

* ------------------------------------------------------------ flash comparators
* Comparator k takes tap k on its positive plate and tap 8-k on its negative one.
xflash1 bp1 bn1 tp1 tn1 vcm_f1 vref phi_f1 tapc_f1 fire_f1 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 cf1 vdd vss flash_comp
xflash2 bp2 bn2 tp2 tn2 vcm_f2 vref phi_f2 tapc_f2 fire_f2 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 cf2 vdd vss flash_comp
xflash3 bp3 bn3 tp3 tn3 vcm_f3 vref phi_f3 tapc_f3 fire_f3 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 cf3 vdd vss flash_comp
xflash4 bp4 bn4 tp4 tn4 vcm_f4 vref phi_f4 tapc_f4 fire_f4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 cf4 vdd vss flash_comp
xflash5 bp5 bn5 tp5 tn5 vcm_f5 vref phi_f5 tapc_f5 fire_f5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 cf5 vdd vss flash_comp
xflash6 bp6 bn6 tp6 tn6 vcm_f6 vref phi_f6 tapc_f6 fire_f6 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 cf6 vdd vss flash_comp
xflash7 bp7 bn7 tp7 tn7 vcm_f7 vref phi_f7 tapc_f7 fire_f7 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 cf7 vdd vss flash_comp

* ------------------------------------------------------------ capacitive DAC
xdac top_p top_n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dn10 vss cdac
xdrive hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 dum
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dn10 vref_dac vdd vss cdac_drive

* ------------------------------------------------------------ SAR comparator
xsar sar_p sar_n vcm_s vref phi_s sar_en fire_sar trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 cs vdd vss sar_comp

* ------------------------------------------------------------ decision buffers
* Each comparator drives one kit buffer, the input stage that the logic's
* register sees in both views of the logic.
xbuf_qf1 bf1 vss vss vdd vdd qf1 sky130_fd_sc_hd__buf_2
xbuf_qf2 bf2 vss vss vdd vdd qf2 sky130_fd_sc_hd__buf_2
xbuf_qf3 bf3 vss vss vdd vdd qf3 sky130_fd_sc_hd__buf_2
xbuf_qf4 bf4 vss vss vdd vdd qf4 sky130_fd_sc_hd__buf_2
xbuf_qf5 bf5 vss vss vdd vdd qf5 sky130_fd_sc_hd__buf_2
xbuf_qf6 bf6 vss vss vdd vdd qf6 sky130_fd_sc_hd__buf_2
xbuf_qf7 bf7 vss vss vdd vdd qf7 sky130_fd_sc_hd__buf_2
xbuf_qs  bs  vss vss vdd vdd qs  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------ clocks
xclocks clk track late flash_en sar_en clkd phi_se samp tapc fire_f fire_s vdd vss clkgen

* ------------------------------------------------------------ wire loads
xwire_phi_se   phi_se phi_f1 phi_f2 phi_f3 phi_f4 phi_f5 phi_f6 phi_f7 phi_s vss wire_phi_se
xwire_vcm      vcm_t vcm_f1 vcm_f2 vcm_f3 vcm_f4 vcm_f5 vcm_f6 vcm_f7 vcm_s vss wire_vcm
xwire_samp     samp samp_p samp_n vss wire_samp
xwire_tapc     tapc tapc_f1 tapc_f2 tapc_f3 tapc_f4 tapc_f5 tapc_f6 tapc_f7 vss wire_tapc
xwire_fire_f   fire_f fire_f1 fire_f2 fire_f3 fire_f4 fire_f5 fire_f6 fire_f7 vss wire_fire_f
xwire_fire_s   fire_s fire_sar vss wire_fire_s
xwire_vref     vref vref_dac vss wire_vref
xwire_top      top_p top_n sar_p sar_n vss wire_top
xwire_t1       t1 tp1 tn7 vss wire_tap1
xwire_t2       t2 tp2 tn6 vss wire_tap2
xwire_t3       t3 tp3 tn5 vss wire_tap3
xwire_t4       t4 tp4 tn4 vss wire_tap4
xwire_t5       t5 tp5 tn3 vss wire_tap5
xwire_t6       t6 tp6 tn2 vss wire_tap6
xwire_t7       t7 tp7 tn1 vss wire_tap7
xwire_plates_p fp1 fp2 fp3 fp4 fp5 fp6 fp7 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vss wire_plates
xwire_plates_n fn1 fn2 fn3 fn4 fn5 fn6 fn7 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vss wire_plates
xwire_decide   cf1 cf2 cf3 cf4 cf5 cf6 cf7 cs bf1 bf2 bf3 bf4 bf5 bf6 bf7 bs vss wire_decisions
.ends adc_core
