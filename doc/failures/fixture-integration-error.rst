==========================================
Comparator thresholds set by the tolerance
==========================================

1 Symptom
=========

A comparator threshold found by bisection moved with the simulator's
tolerance by more than the 0.2 mV that a cheaper setting may cost. Two sets
of runs show it, each on frozen copies of the blocks at tt without mismatch.

The first was the fixture's code-16 search of flash comparators 1, 2 and 3
and the SAR comparator with the blocks of the first cut, in the five-cycle
trim-mode frame (one transient of ten frames).

.. list-table::
   :header-rows: 1

   * - Setting
     - Comparator 1 (mV)
     - Comparator 2 (mV)
     - Comparator 3 (mV)
     - SAR (mV)
     - CPU (s)
   * - trapezoidal, reltol 1e-3
     - 11.498
     - 9.498
     - 4.500
     - 1.501
     - 209
   * - Gear, reltol 1e-3
     - 11.488
     - 9.489
     - 4.493
     - 2.494
     - 266
   * - trapezoidal, reltol 1e-4 (reference)
     - 11.497
     - 9.498
     - 4.499
     - 2.499
     - 424

The second was the sar_decisions bench (SAR threshold at its c2, c3 and c4
decisions at trim codes 0, 16 and 31) with the repaired SAR comparator.

.. list-table::
   :header-rows: 1

   * - Setting
     - c2 at code 16 (mV)
     - c2 at code 0 (mV)
     - Worst c3 or c4 against c2 (mV)
     - CPU (s)
   * - Gear, reltol 1e-3
     - 2.117
     - -50.459
     - 1.312
     - 312
   * - trapezoidal, reltol 3e-4
     - -0.873
     - -53.697
     - 0.937
     - 372
   * - Gear, reltol 3e-4
     - 1.622
     - -51.201
     - 0.187
     - 439
   * - trapezoidal, reltol 1e-4 (reference)
     - 1.624
     - -51.200
     - 0.063
     - 489

CPU times were taken on a loaded machine and compare only roughly.

2 Cause
=======

A comparator decision near its threshold is a bifurcation, so a small error
in the held top-plate charge or in the preamplifier's outputs decides it. At
reltol 1e-3 the integration error on those floating and high-impedance nodes
is a fraction of a millivolt at the input, enough to flip one bisection
decision of the first cut's SAR comparator and to move the repaired one's
thresholds by 0.5 to 2.5 mV. The flash comparators of the first cut were
inside 0.01 mV with either method.

3 Fix
=====

Every deck that searches or sweeps a comparator threshold runs at reltol
1e-4 with the trapezoidal rule. A run at a 10 ps step cap with Gear agreed
with it within 0.02 mV (sar_decisions bench, tt). Gear at reltol 3e-4 came
within 0.13 mV of it for about 10 % less CPU time, too little to carry a
second setting. The fixture's CPU time roughly doubles against reltol 1e-3. The whole-circuit benches keep reltol 1e-3, because
their inputs sit at least half an LSB from every threshold or are judged to
one code.

4 Attempts at the trim's cost
=============================

A fixture trim of one sample takes two sweep passes of 43 frames (a code-16
search of 7 steps and 32 codes) and two residual passes of 9 frames, about
104 frames of five cycles. The project's target is 15 CPU-minutes, about
9 CPU-s a frame. The attempts so far, each compared with the reference
setting on the same pass:

1. Integration method and tolerance (section 1): only reltol 1e-4 with the
   trapezoidal rule, or Gear at 3e-4 for about 10 % less CPU time, keeps the
   SAR thresholds within 0.2 mV. The trim costs about twice its reltol 1e-3
   time.
2. The two passes of each step run side by side (chip and record benches).
   This halves the wall time, not the CPU time.
3. A 0.5 ns step cap in place of the 0.1 ns one, on a code-16 search pass of
   comparators 1, 2, 3 and the SAR comparator (nine frames, tt, nominal
   devices, the commit of the tap fix, two runs side by side on a loaded
   machine): the same thresholds within 0.002 mV, and 606 CPU-s against
   548 CPU-s for the 0.1 ns cap, so no saving. The step is set by the
   switching, as the first cut found for the whole circuit.

4. reltol 1e-3 on a pass that searches only flash comparators (comparators
   4 to 7 at code 16, nine frames, tt, nominal devices, schematic array,
   run beside the reference on a loaded machine): 352 CPU-s against 548 CPU-s,
   but comparator 4's threshold moved from -0.505 mV to +0.503 mV, because
   one bisection step decided the other way. The flash comparators' margin
   of the first cut is gone, so that setting is not kept. A first try of
   this comparison put the looser tolerance after the reference one on the
   same .option line, where ngspice keeps the first, and ran the reference
   twice.

That pass costs about 61 CPU-s a frame, so a trim costs about 105
CPU-minutes, seven times the target; the chip bench's trim and residual of
sample 1 at tt took 133 CPU-minutes in the CI run of commit 69436c1. The levers left are the fixture's
device count (the samplers of the inputs that feed no DAC) and fewer frames
a trim; neither has been tried, so the target stays open.
