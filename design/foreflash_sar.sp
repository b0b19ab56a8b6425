* ==============================================================================
* foreflash_sar.sp    Macro top, logic through d_cosim
* ==============================================================================
.include design/adc_core.sp
.include design/adc_logic.sp

.subckt foreflash_sar vdd vss vref vinp vinn clk rst_n trim_en trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0
+ trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1
+ trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim5_0 trim5_1 trim5_2
+ trim5_3 trim5_4 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3
+ trim7_4 dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dvalid raw_0 raw_1 raw_2 raw_3 raw_4
+ raw_5 raw_6 raw_7

* ------------------------------------------------------------ analog core
xcore vinp vinn vref clk track late flash_en sar_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 dum
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0
+ trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1
+ trim4_2 trim4_3 trim4_4 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim6_0 trim6_1 trim6_2
+ trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 qf1 qf2 qf3 qf4 qf5 qf6 qf7
+ qs clkd vdd vss adc_core

* ------------------------------------------------------------ control
xlogic clkd rst_n trim_en qf1 qf2 qf3 qf4 qf5 qf6 qf7 qs track late flash_en sar_en hi0 hi1
+ hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 dum dout_0
+ dout_1 dout_2 dout_3 dout_4 dout_5 dvalid raw_0 raw_1 raw_2 raw_3 raw_4 raw_5 raw_6
+ raw_7 vdd vss adc_logic
.ends foreflash_sar
