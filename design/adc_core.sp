* ==============================================================================
* adc_core.sp    Analog core: sampling, flash, DAC and SAR
* ==============================================================================
.subckt adc_core vinp vinn vref clk track late flash_en sar_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8
+ hi9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 dum trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0
+ trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim5_0 trim5_1
+ trim5_2 trim5_3 trim5_4 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2
+ trim7_3 trim7_4 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qs clkd vdd vss

* ------------------------------------------------------------ reference ladder
xladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t vss ref_ladder

* ------------------------------------------------------------ bootstrapped samplers
xsample_p vinp samp dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 fp1 fp2 fp3 fp4 fp5 fp6 fp7 vdd vss sampler
xsample_n vinn samp dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 fn1 fn2 fn3 fn4 fn5 fn6 fn7 vdd vss sampler

* ------------------------------------------------------------ flash comparators
* Comparator k takes tap k on its positive plate and tap 8-k on its negative one.
xflash1 fp1 fn1 t1 t7 vcm_t vref phi_se tapc fire_f trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 qf1 vdd vss flash_comp
xflash2 fp2 fn2 t2 t6 vcm_t vref phi_se tapc fire_f trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 qf2 vdd vss flash_comp
xflash3 fp3 fn3 t3 t5 vcm_t vref phi_se tapc fire_f trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 qf3 vdd vss flash_comp
xflash4 fp4 fn4 t4 t4 vcm_t vref phi_se tapc fire_f trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 qf4 vdd vss flash_comp
xflash5 fp5 fn5 t5 t3 vcm_t vref phi_se tapc fire_f trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 qf5 vdd vss flash_comp
xflash6 fp6 fn6 t6 t2 vcm_t vref phi_se tapc fire_f trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 qf6 vdd vss flash_comp
xflash7 fp7 fn7 t7 t1 vcm_t vref phi_se tapc fire_f trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 qf7 vdd vss flash_comp

* ------------------------------------------------------------ capacitive DAC
xdac top_p top_n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dn10 vss cdac
xdrive hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 dum
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dn10 vref vdd vss cdac_drive

* ------------------------------------------------------------ SAR comparator
xsar top_p top_n vcm_t vref phi_se sar_en fire_s trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 qs vdd vss sar_comp

* ------------------------------------------------------------ clocks
xclocks clk track late flash_en sar_en clkd phi_se samp tapc fire_f fire_s vdd vss clkgen
.ends adc_core
