=====================================
SAR trim not monotonic at code 16
=====================================

1 Symptom
=========

The fixture sweep of the SAR comparator crossed 0.5 more than once near code
16, so the trim procedure refused it and no residual was measured. The CI run
of the first review read, codes 0 to 31, 11111111111101101110000000000000 at
tt on mismatch sample 1, and garbled shapes at ss_cold and ff_hot as well.
Flash comparator 4, swept in the same frames on the same input, toggled
cleanly.

2 Measurements
==============

Every run below is a schematic simulation of the comparator fixture of that
time, copied to a scratch folder and run from Python. "Reduced" is the
fixture with input d, flash comparator 4 and the SAR comparator only, which
reproduces the failure. Unless a row says otherwise the transient is the
fixture's own (`tran 0.1n`, so a 0.1 ns step cap, reltol 1e-3,
trapezoidal), the flash trim code is held at 16 and the decision is read
0.2 ns before the edge that starts c3.

The readouts and thresholds below were measured at mismatch sample 1.

+-----------------------------------------------+---------+--------------------------------------------------------------+
| Run                                           | Corner  | Result                                                       |
+===============================================+=========+==============================================================+
| Full fixture, pass 1 (comparators 1 to 4 and  | tt      | 11111111111111111110000000000000, a clean step; offset at    |
| the SAR comparator swept)                     |         | code 16 -7.48 mV                                             |
+-----------------------------------------------+---------+--------------------------------------------------------------+
| Reduced, flash comparator 4 swept with it     | tt      | 11111111111010101011100000000000; flash 4 clean at 15/16;    |
|                                               |         | offset at code 16 -13.49 mV                                  |
+-----------------------------------------------+---------+--------------------------------------------------------------+
| Reduced, flash code held at 16                | tt      | 11111111111010101011100000000000, the same                   |
+-----------------------------------------------+---------+--------------------------------------------------------------+
| Reduced, codes 10 to 20 held three frames     | tt      | 111 000 111 010 111 000 111 000 111 111 111 up, the same     |
| each, up then down in one transient           |         | readouts on the way down                                     |
+-----------------------------------------------+---------+--------------------------------------------------------------+
| The same pass with a 10 ps step cap,          | tt      | 111 at codes 10 to 14, 010 at code 15 (101 on the way down), |
| reltol 1e-4 and gear                          |         | 000 at codes 16 to 20: one clean step                        |
+-----------------------------------------------+---------+--------------------------------------------------------------+
| fire_s to the qs crossing, the same up and    | tt      | 0.50 to 0.92 ns, so every decision was complete 1.06 to      |
| down pass                                     |         | 1.48 ns before the read; ptail 1.065 to 1.072 V and pbias    |
|                                               |         | 0.659 V at fire, with no trend over the codes                |
+-----------------------------------------------+---------+--------------------------------------------------------------+
| Threshold of each code 10 to 20, searched     | ss_cold | -11.5, -11.5, -9.5, -7.5, -2.5, -0.5, 1.5, 3.5, 5.5, 8.5,    |
| alone (0.5 mV resolution)                     |         | 7.5 mV: steps of 0 to 5 mV, and one backwards                |
+-----------------------------------------------+---------+--------------------------------------------------------------+
| Threshold of codes 16 to 19, searched alone   | tt      | -13.5, +2.5, -7.5, -4.5 mV                                   |
+-----------------------------------------------+---------+--------------------------------------------------------------+
| Internal nodes, reduced sweep                 | tt      | preamplifier outputs at 0.14 V; intp and intn both reach     |
|                                               |         | 1.54 V within 0.3 ns of fire; outp and outn then stay near   |
|                                               |         | 0.7 V for about 0.4 ns before they part                      |
+-----------------------------------------------+---------+--------------------------------------------------------------+

The full fixture read a clean step at tt on sample 1 in this run. Its other
comparators and inputs move the SAR threshold by 6 mV (-7.5 against -13.5 mV)
and with it the place where the failure shows.

3 Cause
=======

The runs rule out a late read (every decision had settled more than 1 ns
before it), the flash codes (the readout is the same with them held) and the
preamplifier bias (ptail and pbias stay put from code to code). What remains
is the comparator's decision itself.

The preamplifier had a gain of 1.3, because its 3.5 kOhm loads held its
outputs at 0.1 V. The latch therefore saw about 1.3 times the input, its
integrating nodes rose together to 1.54 V, and the regeneration started from
a near-balanced state that lasted about 0.4 ns. The trim units on intp and
intn are pfets whose channels empty as those nodes pass vdd less a threshold
voltage, which happens in exactly that phase. A small error then flips the
decision. The fixture's transient (reltol 1e-3 at a 0.1 ns step cap) is such
an error. With a 10 ps cap, reltol 1e-4 and gear the same pass reads one
clean step, while at the fixture's settings the threshold jumps by up to
16 mV at one code (tt, codes 16 and 17). The readout was mostly a simulation
artefact, but the comparator made it possible, and its threshold also moved
with the rest of the fixture.

One true memory remains in both runs. At the code where the threshold meets
the input the readout alternates from frame to frame (010 and 101), so the
last decision biases the next one against itself by a fraction of a mV. The
SR output latch was driven straight from outp and outn, and its state loaded
the two latch outputs unequally.

4 Fix
=====

The comparator was changed where the runs point:

* The trim is taken off the latch. Charge from vref-stepped MIM units now
  reaches the top plates through a bridge capacitor after the sampling
  instant, so its size is set by vref and capacitor ratios and no longer by
  the latch's trajectory.
* The preamplifier loads are twice as long (gain 2.3 instead of 1.3,
  bandwidth 0.87 GHz at tt), and the preamplifier is biased through the
  whole frame.
* outp and outn drive matched inverters ahead of a NAND latch, so the held
  decision no longer loads them.

The sar_decisions testbench measured the repaired comparator in the
trim-mode frame (nominal sample, reltol 1e-4, the cdac from its extracted
layout and every other block from its schematic). The step is the average
from code 0 to code 31.

+---------+-----------+--------------------+------------------+----------------------+
| Corner  | Step (mV) | Reach from code 16 | Offset at 16     | c3, c4 against c2    |
+=========+===========+====================+==================+======================+
| tt      | 3.07      | -49.3 / +45.9 mV   | +0.87 mV         | 0.19 mV at most      |
+---------+-----------+--------------------+------------------+----------------------+
| ss_cold | 3.10      | -49.6 / +46.6 mV   | +0.87 mV         | 0.06 mV at most      |
+---------+-----------+--------------------+------------------+----------------------+
| ff_hot  | 3.02      | -48.3 / +45.1 mV   | +0.62 mV         | 0.06 mV at most      |
+---------+-----------+--------------------+------------------+----------------------+

Each code was also searched from the one below it (one bisection of five
frames a code, schematic blocks of the committed tree, nominal sample). Every
step from code 0 to code 31 lay between 3.16 and 3.41 mV at tt and between
3.29 and 3.41 mV at ff_hot, so the trim is monotonic at every code there.
These runs take the cdac schematic with its wire estimate, where the
sar_decisions runs above took the cdac's extracted layout, and their step is
about 7 % larger.

5 Simulation accuracy
=====================

The repaired comparator was checked the same way, with the c2 threshold
searched at codes 15, 16 and 17 (sar_decisions frame, tt, nominal sample,
schematic). The table below compares the transient settings.

+------------------------------------+-----------------------------+-----------+
| Transient                          | Thresholds at 15, 16, 17    | CPU-s     |
+====================================+=============================+===========+
| 0.1 ns cap, reltol 1e-3            | +5.52, -5.52, -2.14 mV      | 128       |
+------------------------------------+-----------------------------+-----------+
| 0.1 ns cap, reltol 1e-4            | -1.59, +1.59, +4.97 mV      | 234       |
+------------------------------------+-----------------------------+-----------+
| 20 ps cap, reltol 1e-4             | -1.59, +1.59, +4.97 mV      | 326       |
+------------------------------------+-----------------------------+-----------+
| 10 ps cap, reltol 1e-4, gear       | -1.59, +1.59, +4.97 mV      | 503       |
+------------------------------------+-----------------------------+-----------+

At reltol 1e-3 even the repaired comparator reads a false, non-monotonic
threshold, so the error lies in the settings as much as in the circuit.
Every SAR comparator testbench now runs at reltol 1e-4, which agrees with
the 10 ps gear run to 0.02 mV. The comparator fixture needs the same option
(`.option reltol=1e-4` in its deck) for every comparator it trims.
