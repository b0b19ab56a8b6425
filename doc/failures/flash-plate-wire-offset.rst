=====================================
Flash thresholds pulled by plate wires
=====================================

1 Symptom
=========

With the wire loads of the first floorplan sketch, the staircase bench
(untrimmed, trim codes 16) read 2, 4 and 4 wrong codes at tt, ss_cold and
ff_hot in a CI run. Every miss was at a flash group boundary and pointed
the same way: the outer comparators (1 and 7 at tt, also 3 and 5 at ss_cold,
2 and 6 at ff_hot) had their thresholds pulled toward zero by more than half
an LSB. The record bench at tt, trimmed first, still met its row, and the
trim codes it picked ran from 9 for comparator 1 to 22 for comparator 7.

2 Cause
=======

Runs of a short bench of the twelve conversions beside the group boundaries
at tt separated it. The first cut's flash comparator (with or without the
new output latch, resets 1 um or 1.6 um), the first cut's sampler and the
logic without its new register delays all still missed one code. The first
cut's adc_core, without the wires, missed none. In the sketch the flash
switches sat in the samplers, so each flash plate ran up to 105 um to its
comparator and carried up to 21 fF more bottom-plate capacitance. When tapc
joins a bottom plate to its tap, that capacitance draws charge from the tap,
and the ladder cannot restore the tap before the decision, so the shift that
every frame puts on taps 1, 2, 6 and 7 grew past half an LSB less the
comparators' other offsets.

3 Fix
=====

Each sampler's flash switches now sit beside their comparators, so every
flash plate is a 15 um stub (10 fF), and the boosted gate runs 210 um along
the row instead (met2, 52.5 ohm, 42 fF). The short bench of the boundary
conversions, rerun at the three corners with this floorplan, read 0, 2 and 4
wrong codes at tt, ss_cold and ff_hot (against 1 at tt before). The plate
routes are therefore one cause but not the only one. At ff_hot another wire
of the sketch still pulls the outer thresholds, and it is not found yet, so
the function rows stay unmet.
