* ==============================================================================
* adc_logic.sp    Conversion control, Icarus co-simulation view
* ==============================================================================
.subckt adc_logic clk rst_n trim_en qf1 qf2 qf3 qf4 qf5 qf6 qf7 qs
+ track late flash_en sar_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 dum
+ dout0 dout1 dout2 dout3 dout4 dout5 dvalid raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7
+ vdd vss

* ------------------------------------------------------------ corner timing
* A deck knows its corner only by vdd (1.71 slow, 1.80 typical, 1.89 fast),
* so the register timing is chosen from it. Figures are the routed adc_ctrl's
* delays and slews from its clock pin to each output, printed by
* `benches/flow.py --bridges` on the routed and extracted netlist with the
* Liberty views tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95 (no derate,
* 12 fF a pin). The slow view's 1.60 V lies below ss_cold's 1.71 V, so the
* slow figures are pessimistic, and the fast view is at -40 C.
* The registers of the DAC enables, flash_en and sar_en sit on the clock
* pin's net, and every other register behind the clock tree. d_cosim
* therefore sends every output after tcq, the DAC enables' latest 50 %
* arrival less half a ramp, and a buffer a pin adds each later class's
* difference: phase_delay on flash_en and sar_en (the least step, as they
* come no later than the DAC enables), track and late on each edge, and
* code_delay on dout, dvalid and raw. The ramp is the slowest 20-80 % slew of the analog-facing pins
* stretched to 0-100 %.
*                      slow            typical          fast
.param tcq         = {vdd < 1.755 ? 951e-12 : (vdd < 1.845 ? 446e-12 : 280e-12)}
.param phase_delay = {vdd < 1.755 ?   1e-12 : (vdd < 1.845 ?   1e-12 :   1e-12)}
.param track_rise  = {vdd < 1.755 ? 694e-12 : (vdd < 1.845 ? 352e-12 : 247e-12)}
.param track_fall  = {vdd < 1.755 ? 489e-12 : (vdd < 1.845 ? 273e-12 : 187e-12)}
.param late_rise   = {vdd < 1.755 ? 587e-12 : (vdd < 1.845 ? 301e-12 : 212e-12)}
.param late_fall   = {vdd < 1.755 ? 423e-12 : (vdd < 1.845 ? 227e-12 : 163e-12)}
.param code_delay  = {vdd < 1.755 ? 686e-12 : (vdd < 1.845 ? 352e-12 : 253e-12)}
.param tramp       = {vdd < 1.755 ? 493e-12 : (vdd < 1.845 ? 245e-12 : 182e-12)}

* ------------------------------------------------------------ input bridges
* One threshold and no band, because an edge through an unknown state is
* taken by Icarus as a second clock edge.
a_in [clk rst_n trim_en qf1 qf2 qf3 qf4 qf5 qf6 qf7 qs]
+ [d_clk d_rst_n d_trim_en d_qf1 d_qf2 d_qf3 d_qf4 d_qf5 d_qf6 d_qf7 d_qs] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

* ------------------------------------------------------------ control logic
* The built file is found through $ROOT, which the sign-off tool replaces by
* the repository path. Its path must stay in lower case, because ngspice
* lowers the case of sim_args.
a_ctrl [d_clk d_rst_n d_trim_en d_qf1 d_qf2 d_qf3 d_qf4 d_qf5 d_qf6 d_qf7 d_qs]
+ [d_track_q d_late_q d_flash_en_q d_sar_en_q
+  d_hi0 d_hi1 d_hi2 d_hi3 d_hi4 d_hi5 d_hi6 d_hi7 d_hi8 d_hi9
+  d_lo0 d_lo1 d_lo2 d_lo3 d_lo4 d_lo5 d_lo6 d_lo7 d_lo8 d_lo9 d_dum
+  d_dout0_q d_dout1_q d_dout2_q d_dout3_q d_dout4_q d_dout5_q d_dvalid_q
+  d_raw0_q d_raw1_q d_raw2_q d_raw3_q d_raw4_q d_raw5_q d_raw6_q d_raw7_q] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl_cosim.vvp"] delay={tcq}

* ------------------------------------------------------------ registers behind the clock tree
a_track    d_track_q    d_track    track_register
a_late     d_late_q     d_late     late_register
a_flash_en d_flash_en_q d_flash_en phase_register
a_sar_en   d_sar_en_q   d_sar_en   phase_register
a_dout0    d_dout0_q    d_dout0    code_register
a_dout1    d_dout1_q    d_dout1    code_register
a_dout2    d_dout2_q    d_dout2    code_register
a_dout3    d_dout3_q    d_dout3    code_register
a_dout4    d_dout4_q    d_dout4    code_register
a_dout5    d_dout5_q    d_dout5    code_register
a_dvalid   d_dvalid_q   d_dvalid   code_register
a_raw0     d_raw0_q     d_raw0     code_register
a_raw1     d_raw1_q     d_raw1     code_register
a_raw2     d_raw2_q     d_raw2     code_register
a_raw3     d_raw3_q     d_raw3     code_register
a_raw4     d_raw4_q     d_raw4     code_register
a_raw5     d_raw5_q     d_raw5     code_register
a_raw6     d_raw6_q     d_raw6     code_register
a_raw7     d_raw7_q     d_raw7     code_register
.model track_register d_buffer rise_delay={track_rise}  fall_delay={track_fall}
.model late_register  d_buffer rise_delay={late_rise}   fall_delay={late_fall}
.model phase_register d_buffer rise_delay={phase_delay} fall_delay={phase_delay}
.model code_register  d_buffer rise_delay={code_delay}  fall_delay={code_delay}

* ------------------------------------------------------------ output bridges
a_out [d_track d_late d_flash_en d_sar_en
+      d_hi0 d_hi1 d_hi2 d_hi3 d_hi4 d_hi5 d_hi6 d_hi7 d_hi8 d_hi9
+      d_lo0 d_lo1 d_lo2 d_lo3 d_lo4 d_lo5 d_lo6 d_lo7 d_lo8 d_lo9 d_dum
+      d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dvalid
+      d_raw0 d_raw1 d_raw2 d_raw3 d_raw4 d_raw5 d_raw6 d_raw7]
+ [q_track q_late q_flash_en q_sar_en
+  q_hi0 q_hi1 q_hi2 q_hi3 q_hi4 q_hi5 q_hi6 q_hi7 q_hi8 q_hi9
+  q_lo0 q_lo1 q_lo2 q_lo3 q_lo4 q_lo5 q_lo6 q_lo7 q_lo8 q_lo9 q_dum
+  q_dout0 q_dout1 q_dout2 q_dout3 q_dout4 q_dout5 q_dvalid
+  q_raw0 q_raw1 q_raw2 q_raw3 q_raw4 q_raw5 q_raw6 q_raw7] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tramp} t_fall={tramp}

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
