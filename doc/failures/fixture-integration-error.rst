==========================================
Fixture thresholds off by a bisection step
==========================================

1 Symptom
=========

The fixture's code-16 search of flash comparators 1, 2 and 3 and the SAR
comparator was run on one frozen copy of the blocks (tt, no mismatch, the
five-cycle trim-mode frame) with three simulator settings. With the
trapezoidal rule at the default reltol of 1e-3 the SAR comparator's threshold
came out 1.0 mV below a reference run at reltol 1e-4, one whole step of the
bisection. The flash comparators agreed with the reference within 0.01 mV.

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

Each run was one transient of ten frames, and the CPU times were taken on a
loaded machine, so they compare only roughly.

2 Cause
=======

A comparator decision near its threshold is a bifurcation, so a small error
in the held top-plate charge decides it. With the trapezoidal rule the
integration error on the floating top plates and on the SAR comparator's
preamplifier outputs, at the default tolerance, was large enough to flip one
bisection decision of the SAR comparator.

3 Fix
=====

The fixture runs with Gear integration at the default tolerances. It stayed
within 0.01 mV of the reference on all four thresholds, for about 1.3 times
the CPU time of the trapezoidal rule and 0.6 times that of the reference.
The whole-circuit benches keep the trapezoidal rule, because their inputs sit
at least half an LSB from every threshold or are judged to one code.
