# ==============================================================================
# adc_ctrl.sdc    Clock and analog port budgets of adc_ctrl
# ==============================================================================
# Every budget counts from the edge at the clk pin. clkgen drives that pin
# through one clkbuf_8 and fires the comparators through one and2b from the
# same received clock, so the two edges are about one gate apart.

set period 5.0

# ------------------------------------------------------------------ clock
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------ port groups
set decisions [get_ports {qf[*] qs}]
set controls  [get_ports {rst_n trim_en}]
set dac       [get_ports {hi[*] lo[*] dum}]
set fires     [get_ports {flash_en sar_en}]
set code      [get_ports {dout[*] dvalid raw[*]}]

# Every input is driven by a kit buf_2. Every output drives one kit buf_2
# (2.3 fF) and at least 10 fF of estimated wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $decisions $controls]
set_load 0.012 [all_outputs]

# ------------------------------------------------------------------ comparator decisions
# The comparators fire on the falling edge, and at the slow corner a decision
# with 1 mV overdrive reaches this pin about 4.3 ns after the rising edge
# (1.5 ns in the latch after the fire gate). Nothing can change before the
# falling edge.
set_input_delay -clock clk -max 4.3 $decisions
set_input_delay -clock clk -min 2.5 $decisions

# ------------------------------------------------------------------ reset and trim mode
# Driven by the receiver's logic on the same clock, which keeps half a cycle
set_input_delay -clock clk -max 2.5 $controls
set_input_delay -clock clk -min 0.0 $controls

# ------------------------------------------------------------------ DAC enables
# The SAR comparator fires on the falling edge, and the DAC and reference need
# 0.9 ns before it to settle. The kit buf_2 and the driver switch take up to
# 0.3 ns more at the slow corner, so the pin is due 1.3 ns after the rising
# edge. The previous decision is latched by the rising edge, so the enables
# may change at once.
set_output_delay -clock clk -clock_fall -max 1.2 $dac
set_output_delay -clock clk -min 0.0 -add_delay $dac

# ------------------------------------------------------------------ fire enables
# flash_en and sar_en gate the fire clocks. flash_en also opens tapc, which
# joins the flash bottom plates to their taps, and the taps need the rest of
# the half cycle to settle before the flash fires. Arriving 1.74 ns after
# the edge at the slow view, flash_en left the held bench reading up to
# 5.1 mV at ss_cold (note "Routed logic delays taken as one clock-to-Q").
# Both are therefore due with the DAC enables.
set_output_delay -clock clk -clock_fall -max 1.2 $fires
set_output_delay -clock clk -min 0.0 -add_delay $fires

# ------------------------------------------------------------------ phase outputs
# track falls one cycle after it rises, and late falls on the next falling
# edge. track must be low at the sampling gate first, or phi_se would reset
# the top plates after the sample.
set_output_delay -clock clk -clock_fall -max 0.3 [get_ports track]
set_output_delay -clock clk -min 0.0 -add_delay [get_ports track]

# late is launched on the falling edge and must be high at the sampling gate
# before the received clock rises, 0.25 ns ahead of this pin's clock, through
# the kit buf_2. The rising capture makes this a half-cycle path.
set_output_delay -clock clk -max 0.5 [get_ports late]
set_output_delay -clock clk -min 0.0 [get_ports late]

# ------------------------------------------------------------------ code outputs
# Read by the receiver's logic on the same clock, which keeps half a cycle
set_output_delay -clock clk -max 2.5 $code
set_output_delay -clock clk -min 0.0 $code
