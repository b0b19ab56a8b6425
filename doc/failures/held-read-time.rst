=====================================
Held bench read before the taps moved
=====================================

1 Symptom
=========

In the CI run of commit 5f9ff49 the held bench refused its own record at
ss_cold: the calibration frames gave a flash top-plate gain of -0.046, under
the 0.05 that the bench takes as a plate that follows its input. At tt and
ff_hot it read 1.41 and 0.46 mV.

2 Cause
=======

The bench read every flash comparator's top plates at a fixed time, 2.45 ns
after the sampling edge and 50 ps before the falling clock edge. At 1.71 V
tapc rose 1.95 to 2.34 ns after the edge and then took over 2 ns to reach
the supply (note "Flash thresholds pulled by the taps"), so at that time the
bottom plates had hardly left the input and the top plates held almost no
signal.

3 Fix
=====

The bench reads each comparator's plates 20 ps before its own fire clock
crosses half supply in c1, which is what its latch sees, and a comparator
whose fire edge is not found leaves 2 kV in its column, which held.py
refuses. With tapc on its buf_16 the row reads 1.21, 1.91 and 0.51 mV at tt,
ss_cold and ff_hot (CI run of commit 69436c1, schematic with the extracted
array).
