# ==============================================================================
# adc_ctrl_synth.tcl    Yosys mapping of adc_ctrl onto sky130_fd_sc_hd
# ==============================================================================
yosys -import

set liberty $::env(LIBERTY)
set out     $::env(GATES_DIR)
set avoid   {-dont_use *lpflow* -dont_use *probe*}

# ------------------------------------------------------------------ read
read_liberty -lib $liberty
read_slang rtl/adc_ctrl.sv
hierarchy -check -top adc_ctrl

# ------------------------------------------------------------------ map
# Registers that load once or twice a frame share one dlclkp_1 for each
# enable. Smaller enable groups stay on the free-running clock, where a
# clock gate would cost about as much as it saves.
synth -top adc_ctrl -flatten
clockgate -liberty $liberty -min_net_size 4
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty -D 5000 {*}$avoid
opt_clean -purge

# ------------------------------------------------------------------ ties and port buffers
# Two outputs of one register (dout[2] and raw[7]) get a buffer between
# them, because a SPICE subcircuit cannot join two ports without a device.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean
check -assert

# ------------------------------------------------------------------ write
tee -q -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/adc_ctrl.v
write_json $out/adc_ctrl.json
