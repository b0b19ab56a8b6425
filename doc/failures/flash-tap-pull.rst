===================================
Flash thresholds pulled by the taps
===================================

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

3 Fix, first part
=================

Each sampler's flash switches now sit beside their comparators, so every
flash plate is a 15 um stub (10 fF), and the boosted gate runs 210 um along
the row instead (met2, 52.5 ohm, 42 fF). The short bench of the boundary
conversions, rerun at the three corners with this floorplan, read 0, 2 and 4
wrong codes at tt, ss_cold and ff_hot (against 1 at tt before). The plate
routes were therefore one cause but not the only one, and the CI run of
commit 686210b still read 4 wrong codes at ff_hot on the staircase.

4 The rest of the cause
=======================

A scratch bench then measured every flash threshold where it is decided: the
whole circuit, untrimmed and without mismatch, converts one frame at
T(8k) + 18.75 mV and one at T(8k) - 18.75 mV for each comparator k, and each
comparator's top-plate difference read 20 ps before its own fire edge in the
two frames gives its threshold by interpolation. The same run reads the taps
and bottom plates at that instant. Two faults showed, each on its own
corners (threshold shift toward zero, mV, scratch `signoff sim` runs):

.. list-table::
   :header-rows: 1

   * - Circuit
     - Comparator 1, 2, 3 (tt)
     - ss_cold
     - ff_hot
   * - as in 686210b
     - 19.1, 14.9, 7.5
     - 17.4, 17.6, 199.5
     - 21.8, 18.7, 10.1
   * - tapc driven by a buf_16
     - 17.7, 14.7, 7.5
     - 15.6, 12.3, 6.5
     - 20.0, 18.2, 9.9
   * - and taps 9.5 pF
     - 11.8, 10.4, 5.7
     - 10.2, 9.3, 5.4
     - 13.5, 12.0, 6.7
   * - and taps 14.3 pF
     - 9.2, 8.9, 5.2
     - 8.0, 8.0, 4.9
     - 10.5, 9.9, 5.8
   * - taps 9.5 pF, ladder segments halved
     - 10.6, 8.8, 4.5
     - 9.4, 7.6, 4.1
     - 12.0, 10.5, 5.7
   * - taps 14.3 pF, ladder segments halved
     - 8.6, 7.3, 4.0
     - 7.6, 6.6, 3.7
     - 9.7, 8.4, 4.7
   * - taps 9.5 pF, segments halved and set outward (the fix)
     - -0.2, -0.2, -0.3
     - -1.4, -1.4, -0.8
     - 1.1, 1.5, 0.8

Comparators 5 to 7 read the mirror image within 0.4 mV in every run.

- At ss_cold tapc, driven by an and2b_4, carried about 0.7 pF (the tap
  switches and the trim supply and step switches of seven comparators added
  in the trim repair, and the wire) and rose over 2.5 ns. The comparators
  fired 0.85 ns after it began to rise, while the bottom plates of
  comparators 3 to 5 were still up to 130 mV from their taps.
- At every corner the taps were pulled before the decision. When tapc joins
  the bottom plates, tap m takes C_eff (2 tap_m - 1.2 V) every frame whatever
  the input (about 55 fF of C_eff a plate), so taps 1 to 3 rise and 5 to 7
  fall by about 10 mV over their 4.75 pF and recover with a 6 ns time
  constant, far longer than the 1.25 ns from tapc to fire. Each threshold,
  tap m less tap 8 - m, is pulled toward zero by twice that. Larger taps and
  a stiffer ladder only reduce it, as the table shows.

5 Fix
=====

- clkgen drives tapc through a buf_16 after an and2b_2.
- The tap capacitors are 9.5 pF and the ladder segments about 890 ohm
  (169 uA from vref, 0.20 mW).
- The pull left with those is fixed by the charge and the timing, so the
  ladder's segments are set so that its DC taps sit outward by half the mean
  pull at the three corners (taps 1, 2, 3 at 5.4, 4.5 and 2.5 mV below their
  ideal values, taps 5, 6, 7 above), and the thresholds land on T(8k) at the
  decision within 1.6 mV at tt, ss_cold and ff_hot (last row). This holds at
  the 40 MS/s frame, whose timing sets the pull; the trim takes out the rest
  and every comparator's random offset.
