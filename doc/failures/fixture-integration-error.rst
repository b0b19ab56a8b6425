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

5. Device bypass (bypass=1) at reltol 1e-4. A profile of the first
   67.5 ns of the fixture's sweep pass (mismatch sample 1 at tt, the decks of
   the CI run of commit 5f85c26) found 8,932 equations for 1,560 MOSFETs,
   about 1,000 accepted time points a frame, a quarter of all points
   rejected, and three quarters of the analysis time in device evaluation.
   trtol=20 and itl4=40 left the accepted and rejected points exactly as
   they were, so the step is set by the switching and the logic's events,
   not by the truncation error or the iteration limit. Bypass cut the
   analysis time by about a quarter with the same points, but the two
   residual search passes of that sample, rerun with it, moved the
   thresholds by up to 21 mV (comparator 2 at code 20 from -0.50 mV to
   +20.50 mV, comparator 7 at code 11 from -2.50 mV to -13.50 mV), so it is
   not kept. Every fixture run also spends about 60 CPU-s on setting up the
   kit's devices before its first time point.

6. Each sweep pass split into two transients of 16 codes, for wall time
   only. The second halves (codes 16 to 31, no search frames, one settling
   frame and one warm-up frame at code 16) of both passes of mismatch sample
   1 at tt read other codes than the whole passes of the CI run of commit
   5f85c26: comparator 2 read zero at codes 16 to 20, where the whole pass
   read one and its code-16 search had found its threshold 13.5 mV below
   the target, and comparators 1, 3 and the SAR comparator moved by one or
   two codes. A second run of the same halves with every input at its
   target from the start read exactly the same, so the input's step at the
   warm-up frame is not the cause. The cause was not found. The whole
   passes agree with the searches (every code picked from them gives a
   residual of 2.5 mV or less in a search of its own), so each pass stays
   one transient. The split would not have shortened CI either, whose time
   is set by its total CPU time rather than by its longest run.

That pass costs about 61 CPU-s a frame under CI load (about 46 on a lightly
loaded machine), so a trim costs about 105 CPU-minutes, seven times the
target; the chip bench's trim and residual of sample 1 at tt took 122
CPU-minutes in the CI run of commit 5f85c26. A trim needs the 64 frames of
its two sweeps at least, and at about 1,000 time points a frame no setting
tried has made a frame cheaper without moving a threshold, so the target is
out of reach with this fixture and these blocks.
