* ==============================================================================
* harness.sp    Bench sources and loads around the macro
* ==============================================================================
* The including deck sets trim_code_0 .. trim_code_7, trim_mode and
* reset_release, and places a source Vripple from vdd_main to vdd.

* ------------------------------------------------------------ supply
Vsupply      vdd_main     0          {vdd}

* ------------------------------------------------------------ reference from the bench
Vreference   vref_source  0          {vref}
Rreference   vref_source  vref_wire  10
Lreference   vref_wire    vref       1n

* ------------------------------------------------------------ clock, 50 ohm and 100 ps edges
* Rising edges cross half supply at 2.5 ns + k x 5 ns.
Vclock       clk_source   0          pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
Rclock       clk_source   clk        50

* ------------------------------------------------------------ inputs, 50 ohm a side
Rinput_p     inp_source   vinp       50
Rinput_n     inn_source   vinn       50

* ------------------------------------------------------------ reset and mode
Vreset       reset_source 0          pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
Rreset       reset_source rst_n      50
Vtrim_mode   mode_source  0          {vdd * trim_mode}
Rtrim_mode   mode_source  trim_en    50

* ------------------------------------------------------------ trim codes
Vtrim0_0     trim0_0      0          {vdd * (floor(trim_code_0/1) - 2*floor(trim_code_0/2))}
Vtrim0_1     trim0_1      0          {vdd * (floor(trim_code_0/2) - 2*floor(trim_code_0/4))}
Vtrim0_2     trim0_2      0          {vdd * (floor(trim_code_0/4) - 2*floor(trim_code_0/8))}
Vtrim0_3     trim0_3      0          {vdd * (floor(trim_code_0/8) - 2*floor(trim_code_0/16))}
Vtrim0_4     trim0_4      0          {vdd * (floor(trim_code_0/16) - 2*floor(trim_code_0/32))}
Vtrim1_0     trim1_0      0          {vdd * (floor(trim_code_1/1) - 2*floor(trim_code_1/2))}
Vtrim1_1     trim1_1      0          {vdd * (floor(trim_code_1/2) - 2*floor(trim_code_1/4))}
Vtrim1_2     trim1_2      0          {vdd * (floor(trim_code_1/4) - 2*floor(trim_code_1/8))}
Vtrim1_3     trim1_3      0          {vdd * (floor(trim_code_1/8) - 2*floor(trim_code_1/16))}
Vtrim1_4     trim1_4      0          {vdd * (floor(trim_code_1/16) - 2*floor(trim_code_1/32))}
Vtrim2_0     trim2_0      0          {vdd * (floor(trim_code_2/1) - 2*floor(trim_code_2/2))}
Vtrim2_1     trim2_1      0          {vdd * (floor(trim_code_2/2) - 2*floor(trim_code_2/4))}
Vtrim2_2     trim2_2      0          {vdd * (floor(trim_code_2/4) - 2*floor(trim_code_2/8))}
Vtrim2_3     trim2_3      0          {vdd * (floor(trim_code_2/8) - 2*floor(trim_code_2/16))}
Vtrim2_4     trim2_4      0          {vdd * (floor(trim_code_2/16) - 2*floor(trim_code_2/32))}
Vtrim3_0     trim3_0      0          {vdd * (floor(trim_code_3/1) - 2*floor(trim_code_3/2))}
Vtrim3_1     trim3_1      0          {vdd * (floor(trim_code_3/2) - 2*floor(trim_code_3/4))}
Vtrim3_2     trim3_2      0          {vdd * (floor(trim_code_3/4) - 2*floor(trim_code_3/8))}
Vtrim3_3     trim3_3      0          {vdd * (floor(trim_code_3/8) - 2*floor(trim_code_3/16))}
Vtrim3_4     trim3_4      0          {vdd * (floor(trim_code_3/16) - 2*floor(trim_code_3/32))}
Vtrim4_0     trim4_0      0          {vdd * (floor(trim_code_4/1) - 2*floor(trim_code_4/2))}
Vtrim4_1     trim4_1      0          {vdd * (floor(trim_code_4/2) - 2*floor(trim_code_4/4))}
Vtrim4_2     trim4_2      0          {vdd * (floor(trim_code_4/4) - 2*floor(trim_code_4/8))}
Vtrim4_3     trim4_3      0          {vdd * (floor(trim_code_4/8) - 2*floor(trim_code_4/16))}
Vtrim4_4     trim4_4      0          {vdd * (floor(trim_code_4/16) - 2*floor(trim_code_4/32))}
Vtrim5_0     trim5_0      0          {vdd * (floor(trim_code_5/1) - 2*floor(trim_code_5/2))}
Vtrim5_1     trim5_1      0          {vdd * (floor(trim_code_5/2) - 2*floor(trim_code_5/4))}
Vtrim5_2     trim5_2      0          {vdd * (floor(trim_code_5/4) - 2*floor(trim_code_5/8))}
Vtrim5_3     trim5_3      0          {vdd * (floor(trim_code_5/8) - 2*floor(trim_code_5/16))}
Vtrim5_4     trim5_4      0          {vdd * (floor(trim_code_5/16) - 2*floor(trim_code_5/32))}
Vtrim6_0     trim6_0      0          {vdd * (floor(trim_code_6/1) - 2*floor(trim_code_6/2))}
Vtrim6_1     trim6_1      0          {vdd * (floor(trim_code_6/2) - 2*floor(trim_code_6/4))}
Vtrim6_2     trim6_2      0          {vdd * (floor(trim_code_6/4) - 2*floor(trim_code_6/8))}
Vtrim6_3     trim6_3      0          {vdd * (floor(trim_code_6/8) - 2*floor(trim_code_6/16))}
Vtrim6_4     trim6_4      0          {vdd * (floor(trim_code_6/16) - 2*floor(trim_code_6/32))}
Vtrim7_0     trim7_0      0          {vdd * (floor(trim_code_7/1) - 2*floor(trim_code_7/2))}
Vtrim7_1     trim7_1      0          {vdd * (floor(trim_code_7/2) - 2*floor(trim_code_7/4))}
Vtrim7_2     trim7_2      0          {vdd * (floor(trim_code_7/4) - 2*floor(trim_code_7/8))}
Vtrim7_3     trim7_3      0          {vdd * (floor(trim_code_7/8) - 2*floor(trim_code_7/16))}
Vtrim7_4     trim7_4      0          {vdd * (floor(trim_code_7/16) - 2*floor(trim_code_7/32))}

* ------------------------------------------------------------ output loads, next register and wire
Cload_dout_0  dout_0       0          20f
Cload_dout_1  dout_1       0          20f
Cload_dout_2  dout_2       0          20f
Cload_dout_3  dout_3       0          20f
Cload_dout_4  dout_4       0          20f
Cload_dout_5  dout_5       0          20f
Cload_dvalid  dvalid       0          20f
Cload_raw_0   raw_0        0          20f
Cload_raw_1   raw_1        0          20f
Cload_raw_2   raw_2        0          20f
Cload_raw_3   raw_3        0          20f
Cload_raw_4   raw_4        0          20f
Cload_raw_5   raw_5        0          20f
Cload_raw_6   raw_6        0          20f
Cload_raw_7   raw_7        0          20f
