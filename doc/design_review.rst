======================================
foreflash-sar design review findings
======================================

1 Findings
==========

The architecture was reviewed before any circuit was designed, by reading and
short arithmetic. Each finding below was fixed in the architecture, and each
is covered by a unit test or a bench of this repository. Identifiers R1 to R11
are kept for reference. A second review of the plan, by reading, added the
cases S1 and S2 (section 2).

The table lists each finding with its severity, its fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A noiseless readout is a clean 0/1 step. Every code is then 0.5 away
       from 0.5, so a rule of "nearest 0.5, tie to the lower code" returns
       code 0, about 48 mV off.
     - The procedure finds the single crossing and picks between the two
       codes beside it (nearer 0.5, tie to the lower code). A clean step is a
       valid readout.
     - ``tests/test_trim.py`` (clean steps falling and rising, each listed in
       both orders, ties in both orders); chip bench
   * - R2
     - serious
     - A fixture with one input per comparator puts each comparator at its
       own threshold, so its bottom plates draw no tap charge. In the whole
       circuit tap m gives C_eff (2 tap_m - 1.2 V) each frame, which moves
       comparators 1 and 7 by 6 to 8 mV.
     - Four fixture inputs, one per pair of comparators that share taps
       (k and 8 - k, comparator 4 with the SAR comparator), each with its own
       samplers, in two passes.
     - ``benches/fixture.py``; chip and record benches at every corner
   * - R3
     - moderate
     - At a 2 mV step a 5-bit trim reaches only -32/+30 mV from code 16, so
       about 0.2 % of comparators have no crossing.
     - Trim step of 2.7 to 4 mV at every corner.
     - chip bench prints the step of every comparator at every corner and
       sample (``step_N_mv``)
   * - R4
     - serious
     - phi_se = track and not clk releases the top plates in the high half
       of c0 while the bottom plates slew to the new input, leaving about
       73 mV of memory.
     - phi_se = track and not (clk and late), with late launched on the
       falling edge in c0.
     - ``benches/clkgen.sp``; record bench at every corner
   * - R5
     - serious
     - An adc_bridge with a band between in_low and in_high makes a 100 ps
       clock edge pass through an unknown state, which Icarus takes as a
       second clock edge.
     - Every adc_bridge has in_low = in_high = 0.9 V.
     - staircase bench (row function_tt); planted fault
       ``tests/faults/bridge_band.patch``
   * - R6
     - serious
     - With 6 samples at 3 corners and faults on sampled rows, CI needs
       about 72 minutes on eight cores.
     - 4 samples at each of the three corners, SNDR rows without mismatch,
       faults on rows without samples, searches of one frame a step.
     - CI time recorded in the README for every landing
   * - R7
     - moderate
     - The sampling instant trails the raw clock edge by 0.2 to 0.35 ns, so
       a record bench that takes the ideal code at the raw edge reads samples
       near zero crossings 2 codes off at ss_cold.
     - Benches take the ideal code at the measured phi_se crossing.
     - ``benches/measures.py`` (``conversions``) with its tests; record bench
   * - R8
     - moderate
     - dvalid defined as high when dout changes gives no strobe at a steady
       input.
     - dvalid is high for one cycle in every frame.
     - ripple bench (24 conversions at a steady input)
   * - R9
     - moderate
     - 10 ps of RC mismatch and 10 ps of instant skew at 0.15 V/ns already
       give 3 mV, against a 2 mV budget line.
     - Budget line of 3 mV, fixed terms 13 mV.
     - ``benches/sampler.sp``; record bench
   * - R10
     - moderate
     - With 30 to 53 registers at about 9 uW each, the logic needs 280 to
       490 uW against 170 uW in the power split.
     - Logic budget of 350 uW, registers that change once a frame held by
       an enable.
     - power bench, with the logic as kit-cell transistors
   * - R11
     - moderate
     - At ss and -40 C the clock buffer, register and output buffer take
       1.0 to 1.2 ns, and a d_cosim bridge with a short delay would hide it.
     - 1.3 ns from the edge to the DAC switched. The output bridges carry
       the kit's dfxtp_1 clock-to-Q of each corner.
     - staircase and record benches at ss_cold; flow slack rows (flow not
       built yet, listed in ``signoff/pending``)

2 Cases of the second review
============================

A second reading of the plan raised the two cases below. Each is kept with
its status.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Nothing checks the logic's timing to and from the analog blocks. At
       the slow corner the SAR decision reaches the logic near 4.3 ns into
       the cycle, so 1 ns of routing from that pin loses the bit, while a
       flow given only a 5 ns clock and a derate still passes. d_cosim runs
       zero-delay logic, and the gate view runs at typical only.
     - The flow script, when it is built, constrains every analog-facing pin
       with input and output delays from the cycle budget (half-cycle enables
       included), and the d_cosim bridge delays are then taken from the
       routed netlist's timing at each corner.
     - Not built yet (flow), listed in ``signoff/pending``
   * - S2
     - moderate
     - Ripple at 25 MHz has an edge every 20 ns, four clock cycles, so every
       edge falls at the same point of the cycle. With edges that end before
       a comparator fires, and a circuit without mismatch, the ripple bench
       cannot fail.
     - The ripple bench places the edges 0.2 ns after a falling clock edge,
       while a comparator decides. A phase sweep over 40 conversions on a
       fixed-seed mismatch sample with fixture trim codes is not built yet.
     - ripple bench; the phase sweep is listed in ``signoff/pending``
