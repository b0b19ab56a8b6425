=========================================
DAC enables late at the slow corner
=========================================

1 Symptom
=========

The flow bench reported a worst setup slack of -0.36 ns at the slow corner
(ss_n40C_1v60 with max RC, 5 % derate, routed and extracted). Every DAC
enable (hi, lo and dum, 21 outputs) reached its pin 1.57 to 1.66 ns after
the rising edge at the logic's clock pin, against the 1.30 ns that the
constraint allows. The SAR decision qs also missed the hi[7] register by
0.24 ns. At the fast corner setup held with 0.54 ns of slack.

The enables act on the SAR comparator's decision at the next falling edge.
The DAC and reference need 0.9 ns to settle before it, and the kit buf_2
and the driver switch take up to 0.3 ns, so each enable is due at the pin
1.3 ns after the rising edge.

2 Cause
=======

The timing budget of the architecture allows 1.3 ns from the rising edge to
a switched DAC driver and counts one clock buffer, a dfxtp_1 and a buf_2
(1.0 to 1.2 ns). The routed logic had more in that path. The delays of the
worst enable, hi[2], are listed below.

+-----------------------------------------------+----------------+
| Stage at ss_n40C_1v60, max RC, 5 % derate     | Delay (ns)     |
+===============================================+================+
| Clock tree, two levels of clkbuf_16           | 0.65           |
+-----------------------------------------------+----------------+
| dfrtp_2 clock to Q, driving the pin directly  | 1.01           |
+-----------------------------------------------+----------------+
| Arrival at the pin                            | 1.66           |
+-----------------------------------------------+----------------+

The comparators' fire edges do not pass through that tree, so its latency
is lost from the half cycle. The qs path took 4.3 ns of input delay and
then a mux2_4 (0.65 ns) ahead of two more gates and a 0.37 ns setup time.
The flow had already stopped buffering the ports, which gave back 0.28 ns on
every enable.

3 Fix
=====

The constraints were left as they were. The clock of the enable registers,
the logic ahead of the registers that take a decision, and track were
changed. Each attempt below is one run of the flow bench on the routed,
extracted netlist (slow view ss_n40C_1v60 with max RC, fast view
ff_n40C_1v95 with min RC, 5 % derate). Every RTL version was compared with
the RTL of A0 in a randomised Icarus run outside the project's benches
(600,000 output checks, no difference), and the final RTL passed the logic
bench (failures 0, reset_unknowns 0).

3.1 Attempts
------------

The changes are listed in the order they were made.

+-----+------------------------------------------------------------------------+
| Run | Change                                                                 |
+=====+========================================================================+
| A0  | Starting point: two-level tree, enables held through their own output  |
+-----+------------------------------------------------------------------------+
| A1  | The 21 enable registers are moved from the tree onto the clk pin net   |
|     | after the tree is built, and timing is repaired afterwards             |
+-----+------------------------------------------------------------------------+
| A2  | Enables rebuilt every cycle from the frame state, so no enable output  |
|     | feeds back, and qs selected last by registered c2 and c3 flags         |
+-----+------------------------------------------------------------------------+
| A3  | track kept inverted in a reset flip-flop, qf selected last             |
+-----+------------------------------------------------------------------------+
| A4  | Decisions written as AND-OR terms, dum kept apart from sar_en          |
+-----+------------------------------------------------------------------------+
| A5  | The other terms of each decision's gate held on kept nets              |
+-----+------------------------------------------------------------------------+
| A6  | lo[8:7] as an OR-AND-invert of complements, with no inverter on qs     |
+-----+------------------------------------------------------------------------+
| A8  | flash_en and sar_en registers moved onto the clk pin net as well, and  |
|     | held to the DAC enables' 1.3 ns in the SDC                             |
+-----+------------------------------------------------------------------------+

Their slack in nanoseconds and their route violations are listed below. The
four right-hand columns give the worst setup slack of each path group at the
slow view.

+-----+--------+--------+-------+-------+-------+---------+--------+--------+--------+
| Run | Setup  | Setup  | Hold  | Hold  | Route | Enable  | Phase  | qs     | qf     |
|     | slow   | fast   | slow  | fast  |       | pins    | pins   | paths  | paths  |
+=====+========+========+=======+=======+=======+=========+========+========+========+
| A0  | -0.359 | 0.551  | 0.160 | 0.110 | 0     | -0.359  | 0.066  | -0.239 | 0.215  |
+-----+--------+--------+-------+-------+-------+---------+--------+--------+--------+
| A1  | -0.553 | 0.418  | 0.103 | 0.091 | 0     | -0.036  | -0.222 | -0.553 | -0.045 |
+-----+--------+--------+-------+-------+-------+---------+--------+--------+--------+
| A2  | -0.193 | 0.516  | 0.200 | 0.091 | 0     | -0.045  | -0.193 | -0.127 | 0.016  |
+-----+--------+--------+-------+-------+-------+---------+--------+--------+--------+
| A3  | -0.131 | 0.493  | 0.196 | 0.130 | 0     | -0.016  | 0.175  | -0.131 | 0.015  |
+-----+--------+--------+-------+-------+-------+---------+--------+--------+--------+
| A4  | -0.486 | 0.458  | 0.321 | 0.126 | 0     | 0.033   | 0.126  | -0.486 | -0.035 |
+-----+--------+--------+-------+-------+-------+---------+--------+--------+--------+
| A5  | -0.045 | 0.515  | 0.157 | 0.122 | 0     | 0.049   | 0.124  | -0.045 | 0.121  |
+-----+--------+--------+-------+-------+-------+---------+--------+--------+--------+
| A6  | 0.064  | 0.539  | 0.295 | 0.118 | 0     | 0.064   | 0.136  | 0.151  | 0.076  |
+-----+--------+--------+-------+-------+-------+---------+--------+--------+--------+
| A8  | 0.042  | n/a    | n/a   | n/a   | 0     | n/a     | n/a    | n/a    | n/a    |
+-----+--------+--------+-------+-------+-------+---------+--------+--------+--------+

A8 was read from the flow bench's figures alone (worst setup 0.042 ns and
worst hold 0.127 ns over both views), not split by view and path group.

3.2 Clock tree
--------------

The SDC already gave the clk pin the driver that clkgen puts on clkd, a
clkbuf_8. The tree builder made two levels of clkbuf_16 (five buffers) with
its default settings, without sink clustering, with clusters of 60 sinks and
a 2,000 um diameter, with one clustering level, and with balanced levels, so
the stock flow cannot build one level. No tree at all was estimated by
removing the tree buffers after it was built (placement parasitics): the pin
net then carried 0.18 pF, rose in 0.49 ns with a 0.63 ns slew, and hi[2]
arrived at 1.74 ns, later than with the tree. One level of clkbuf_16 costs
about 0.3 ns at the slow view before any register, which leaves a reset
flip-flop (about 1.0 ns) no margin.

The flow therefore moves only the 21 enable registers onto the pin net, in a
hook that runs after the tree is built and then repairs timing. Their clock
arrives 0.23 ns after the edge with a 0.29 ns slew at the slow view (0.14 ns
typical, 0.11 ns fast). The other registers keep the tree, which now clocks
them 0.9 ns after the edge because its root buffer sees the slower pin net.
The enable registers then capture the decisions about 0.4 ns earlier than
before, so A1 moved the worst paths to qs and to the phase outputs. The
enables feed no other register, and hold stayed at 0.09 ns or more at the
fast view in every run.

3.3 Enable registers
--------------------

A synchronous reset from reset_n, which would allow a dfxtp, was tried in a
run of the logic bench and failed the reset test (reset_unknowns 3). hi, lo
and dum stayed unknown until the first clock edge after rst_n fell, so the
enables keep their asynchronous reset. Each enable is instead rebuilt every
cycle from the frame counter, trim_frame, therm, b2 and the c2 and c3 flags,
so its register drives the pin alone. Synthesis merged dum with sar_en,
whose next state was the same, and dum then drove both pins (-0.016 ns in
A3), so dum is formed from flash_en (high exactly in c1) instead. track was
a set flip-flop rising 1.49 ns after its clock. It is now a reset flip-flop
with an inverter.

3.4 Decision paths
------------------

qs now reaches the D pin of hi[8:7] and lo[8:7] through one gate (a21o or
o21ai), whose other inputs are registers or kept nets that are low while
the decision is taken. qf reaches hi[6:0] through one a21o and lo[6:0]
through at most two gates. Without the kept nets synthesis folded the
decisions into a221o and a222oi cells, up to 0.84 ns (A4), because it takes
every input as arriving at the clock edge. b1 and dout[0] take qs through
one mux2 as before, and b2 through two gates with 0.8 ns to spare. In A6
the worst qs path, to hi[7], arrives at 4.77 ns against 4.92 ns required.

3.5 Result
----------

In run A6 setup, hold and routing were clean at both views, with the worst
setup slack of 0.064 ns on the enable pins at the slow view. flash_en then
arrived 1.74 ns after the edge at the slow view. That met its SDC line but
left the taps too little time to settle after tapc opened, and the held
bench read 5.12 mV at ss_cold (note "Routed logic delays taken as one
clock-to-Q"). In run A8 the flash_en and sar_en registers hang on the pin
net too, and the SDC holds them to the DAC enables' 1.3 ns. The flow bench
then read a worst setup slack of 0.042 ns, a worst hold slack of 0.127 ns
and no route violation. The co-simulation view takes each output class's
delay from that run. Note that the slow view is at 1.60 V, the kit's nearest
below the 1.71 V of ss_cold.
