=========================================
Full-adder chain in the routed logic
=========================================

1 Symptom
=========

The first run of the stock OpenROAD flow on adc_ctrl missed setup by 0.75 ns
at the slow corner (ss_100C_1v60 in that run, 5 % derate). The path ran from
the thermometer register therm[3] through four fa_2 cells and a mux2_4 to
dout[4], 6.08 ns after the clock edge against 5.33 ns required.

2 Cause
=======

The sky130hd platform of the flow maps every adder through its full-adder
file, so the count of ones in the thermometer code became a chain of fa_2
cells at 0.7 to 1.2 ns each. The resizer can only upsize those cells, and
that does not shorten the chain.

3 Fix
=====

The flow configuration sets ADDER_MAP_FILE empty, so Yosys and ABC map the
count to plain gates. In a run of the flow bench with the slow view
ss_n40C_1v60 and max RC, the worst register-to-register path (therm[3] to
dout[4]) then met setup with 0.77 ns of slack.

Once the DAC enable registers were clocked from the clk pin and rebuilt from
therm every cycle, the worst register-to-register path (therm[1] to dout[4])
kept 0.23 ns of setup slack at the same view. therm now also feeds the
enable logic, and the path gained three buffers.
