========================================
vcm_t moving at the comparator decisions
========================================

1 Symptom
=========

With 10.9 pF on vcm_t the ref_ladder testbench found vcm_t up to 1.65 mV
away from its quiescent value at the comparator decisions at tt. With
21.8 pF it was still 0.65 mV at ss_cold. The requirement is well under
1 mV.

2 Cause
=======

The 16 top-plate resets at the start of c0 exchange a charge with vcm_t
that depends on the input of the previous and the present sample, partly
because the flash top plates swing beyond the rails for inputs far from
their thresholds. vcm_t recovers through the filter resistor and the ladder
with a time constant of 100 ns or more, so within a frame the disturbance stays
close to the charge divided by the decoupling capacitance.

3 Fix
=====

vcm_t now has 18 MIM capacitors of 30 um x 30 um (32.7 pF). At the decisions
it stays within 0.23 mV (tt), 0.28 mV (ss_cold) and 0.31 mV (ff_hot) of its
quiescent value.
