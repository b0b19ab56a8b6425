* ==============================================================================
* macro_gates.spThe macro with its logic as kit cells
* ==============================================================================
.include design/foreflash_sar_gates.sp
xmacro vdd 0 vref vinp vinn clk rst_n trim_en trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0
+ trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1
+ trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim5_0 trim5_1 trim5_2
+ trim5_3 trim5_4 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3
+ trim7_4 dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dvalid raw_0 raw_1 raw_2 raw_3 raw_4
+ raw_5 raw_6 raw_7 foreflash_sar_gates
