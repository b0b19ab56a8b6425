# ==============================================================================
# config.mk    Stock OpenROAD flow settings for adc_ctrl
# ==============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------ design
export DESIGN_NAME        = adc_ctrl
export DESIGN_NICKNAME    = adc_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/adc_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/adc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's full-adder map turns the thermometer count into a chain of
# fa_2 cells, 6.1 ns at the slow corner, that the resizer cannot shorten.
# Without it the count maps to plain gates.
export ADDER_MAP_FILE :=

# ------------------------------------------------------------------ corners
# The flow repairs one corner unless it is given both. The slow view is the
# kit's nearest below ss_cold's 1.71 V at its -40 C, where most arcs are
# slower than at 100 C. The fast view is the kit's fastest, for hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------ floorplan and placement
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ------------------------------------------------------------------ port buffers
# A port buffer adds 0.28 ns at the slow corner to every DAC enable, and the
# macro's own kit buf_2 already isolates each output.
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------------ clock tree
# The tree builder makes two levels of clkbuf_16 (0.65 ns at the slow corner)
# whatever its clustering, and even one clkbuf_16 (0.3 ns) ahead of a reset
# flip-flop (1.0 ns) leaves the DAC enables no margin in their 1.3 ns. The
# hook therefore clocks the enable registers straight from the pin, which
# clkgen's clkbuf_8 drives, and repairs timing once they are moved.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/cts_post.tcl

# ------------------------------------------------------------------ timing repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100
