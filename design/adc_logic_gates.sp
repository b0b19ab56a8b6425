* ==============================================================================
* adc_logic_gates.sp    Conversion control as kit-cell transistors
* ==============================================================================
.include build/gates/adc_ctrl_gates.sp

.subckt adc_logic_gates clk rst_n trim_en qf1 qf2 qf3 qf4 qf5 qf6 qf7 qs
+ track late flash_en sar_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 dum
+ dout0 dout1 dout2 dout3 dout4 dout5 dvalid raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7
+ vdd vss

* ------------------------------------------------------------ mapped netlist
* adc_ctrl_gates is the Yosys netlist of adc_ctrl, built by make gates.
* Its qf pins are numbered from 0, the comparators from 1.
xgates clk rst_n trim_en qf1 qf2 qf3 qf4 qf5 qf6 qf7 qs
+ q_track q_late q_flash_en q_sar_en
+ q_hi0 q_hi1 q_hi2 q_hi3 q_hi4 q_hi5 q_hi6 q_hi7 q_hi8 q_hi9
+ q_lo0 q_lo1 q_lo2 q_lo3 q_lo4 q_lo5 q_lo6 q_lo7 q_lo8 q_lo9 q_dum
+ q_dout0 q_dout1 q_dout2 q_dout3 q_dout4 q_dout5 q_dvalid
+ q_raw0 q_raw1 q_raw2 q_raw3 q_raw4 q_raw5 q_raw6 q_raw7
+ vdd vss adc_ctrl_gates

* ------------------------------------------------------------ output buffers
xbuf_track    q_track    vss vss vdd vdd track    sky130_fd_sc_hd__buf_2
xbuf_late     q_late     vss vss vdd vdd late     sky130_fd_sc_hd__buf_2
xbuf_flash_en q_flash_en vss vss vdd vdd flash_en sky130_fd_sc_hd__buf_2
xbuf_sar_en   q_sar_en   vss vss vdd vdd sar_en   sky130_fd_sc_hd__buf_2
xbuf_hi0      q_hi0      vss vss vdd vdd hi0      sky130_fd_sc_hd__buf_2
xbuf_hi1      q_hi1      vss vss vdd vdd hi1      sky130_fd_sc_hd__buf_2
xbuf_hi2      q_hi2      vss vss vdd vdd hi2      sky130_fd_sc_hd__buf_2
xbuf_hi3      q_hi3      vss vss vdd vdd hi3      sky130_fd_sc_hd__buf_2
xbuf_hi4      q_hi4      vss vss vdd vdd hi4      sky130_fd_sc_hd__buf_2
xbuf_hi5      q_hi5      vss vss vdd vdd hi5      sky130_fd_sc_hd__buf_2
xbuf_hi6      q_hi6      vss vss vdd vdd hi6      sky130_fd_sc_hd__buf_2
xbuf_hi7      q_hi7      vss vss vdd vdd hi7      sky130_fd_sc_hd__buf_2
xbuf_hi8      q_hi8      vss vss vdd vdd hi8      sky130_fd_sc_hd__buf_2
xbuf_hi9      q_hi9      vss vss vdd vdd hi9      sky130_fd_sc_hd__buf_2
xbuf_lo0      q_lo0      vss vss vdd vdd lo0      sky130_fd_sc_hd__buf_2
xbuf_lo1      q_lo1      vss vss vdd vdd lo1      sky130_fd_sc_hd__buf_2
xbuf_lo2      q_lo2      vss vss vdd vdd lo2      sky130_fd_sc_hd__buf_2
xbuf_lo3      q_lo3      vss vss vdd vdd lo3      sky130_fd_sc_hd__buf_2
xbuf_lo4      q_lo4      vss vss vdd vdd lo4      sky130_fd_sc_hd__buf_2
xbuf_lo5      q_lo5      vss vss vdd vdd lo5      sky130_fd_sc_hd__buf_2
xbuf_lo6      q_lo6      vss vss vdd vdd lo6      sky130_fd_sc_hd__buf_2
xbuf_lo7      q_lo7      vss vss vdd vdd lo7      sky130_fd_sc_hd__buf_2
xbuf_lo8      q_lo8      vss vss vdd vdd lo8      sky130_fd_sc_hd__buf_2
xbuf_lo9      q_lo9      vss vss vdd vdd lo9      sky130_fd_sc_hd__buf_2
xbuf_dum      q_dum      vss vss vdd vdd dum      sky130_fd_sc_hd__buf_2
xbuf_dout0    q_dout0    vss vss vdd vdd dout0    sky130_fd_sc_hd__buf_2
xbuf_dout1    q_dout1    vss vss vdd vdd dout1    sky130_fd_sc_hd__buf_2
xbuf_dout2    q_dout2    vss vss vdd vdd dout2    sky130_fd_sc_hd__buf_2
xbuf_dout3    q_dout3    vss vss vdd vdd dout3    sky130_fd_sc_hd__buf_2
xbuf_dout4    q_dout4    vss vss vdd vdd dout4    sky130_fd_sc_hd__buf_2
xbuf_dout5    q_dout5    vss vss vdd vdd dout5    sky130_fd_sc_hd__buf_2
xbuf_dvalid   q_dvalid   vss vss vdd vdd dvalid   sky130_fd_sc_hd__buf_2
xbuf_raw0     q_raw0     vss vss vdd vdd raw0     sky130_fd_sc_hd__buf_2
xbuf_raw1     q_raw1     vss vss vdd vdd raw1     sky130_fd_sc_hd__buf_2
xbuf_raw2     q_raw2     vss vss vdd vdd raw2     sky130_fd_sc_hd__buf_2
xbuf_raw3     q_raw3     vss vss vdd vdd raw3     sky130_fd_sc_hd__buf_2
xbuf_raw4     q_raw4     vss vss vdd vdd raw4     sky130_fd_sc_hd__buf_2
xbuf_raw5     q_raw5     vss vss vdd vdd raw5     sky130_fd_sc_hd__buf_2
xbuf_raw6     q_raw6     vss vss vdd vdd raw6     sky130_fd_sc_hd__buf_2
xbuf_raw7     q_raw7     vss vss vdd vdd raw7     sky130_fd_sc_hd__buf_2
.ends
