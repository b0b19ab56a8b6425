===============================================
Mixed frame when trim_en changes inside a frame
===============================================

1 Symptom
=========

The logic testbench changes trim_en at the falling edge of each cycle of a
frame, both ways, with the input at the centre of code 33. A conversion there
gives 33 and a trim-mode frame gives 39. When the change fell in c2 or c3, the
frame was neither, and dvalid was still asserted for it. The four failing
frames, measured in a run of the logic bench (model with ideal parameters,
Icarus), are listed below with the DAC code that each SAR decision saw.

.. list-table::
   :header-rows: 1

   * - trim_en at the c2, c3 and c4 edges
     - dout
     - raw[7]
     - DAC code in c2, c3 and c4
   * - 0, 1, 1
     - 32
     - 0
     - 36, 36, 36
   * - 0, 0, 1
     - 32
     - 0
     - 36, 34, 34
   * - 1, 0, 0
     - 36
     - 1
     - 32, 38, 37
   * - 1, 1, 0
     - 38
     - 1
     - 32, 32, 35

A conversion takes 36, 34 and 33, and a trim-mode frame holds 32 in all three
cycles. The changes in c0, c1 and c4 gave a whole frame of one mode.

2 Cause
=======

adc_ctrl reads trim_en at three edges of the frame. The edge that starts c2
chooses between the thermometer code and code 32, and the edges that start c3
and c4 each decide again whether to apply the next SAR test. A change between
the c2 and c4 edges therefore keeps part of one mode's DAC sequence and part
of the other's, and the output register takes the decisions made on it.

3 Fix
=====

The mode must be taken once a frame. A register loaded from trim_en at the
edge that starts c2 (in_c1), used in place of trim_en in the c2 and c3
branches of the DAC enables, makes every frame a whole conversion or a whole
trim-mode frame. With that change on a copy of adc_ctrl, the logic bench
found no failure in 6,639 checks. adc_ctrl carries it as the register
trim_frame, so the gate view and the flow hold one more flip-flop.
