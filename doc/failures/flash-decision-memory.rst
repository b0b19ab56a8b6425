=====================================
Flash threshold set by earlier frames
=====================================

1 Symptom
=========

In a testbench with the real ladder, sampler pair, clkgen and a dfxtp_1 that
registers q at the start of c2, the flash threshold depends on the frames
before it. Comparator 1 was searched at tt (schematic, sample 0) with every
search frame preceded by a frame 60 mV above it (which reads one) and then
with every search frame preceded by a frame 60 mV below it (which reads zero).
The two thresholds differ by the amounts below.

+--------------------------------------+---------------------+
| Design and preset                    | Difference (mV)     |
+======================================+=====================+
| nfet-channel trim, presets 60 mV     | 15.9                |
+--------------------------------------+---------------------+
| MIM trim, one-sided, presets 60 mV   | 7.9                 |
+--------------------------------------+---------------------+
| MIM trim, final, presets 12 mV       | 14.5                |
+--------------------------------------+---------------------+
| MIM trim, final, presets 60 mV,      | 15.5                |
| vcm_t held by a 1 ohm source         |                     |
+--------------------------------------+---------------------+

A search in which every frame followed one frame 60 mV below still gave
results that depend on the search path: at tt a repeated search at one code
alternated between two values 1.6 mV apart, and single steps of the trim
read from 0.1 to 6.6 mV around a mean of 3.36 mV. At ss_cold the same
searches agree within 0.13 mV. At ff_hot the steps spread further and some
searches ran out of their span.

2 Cause
=======

Not located. A held vcm_t does not remove it, and a 12 mV preset gives as
much as a 60 mV one, so it follows the previous decision rather than the
previous input. The SR latch loads outp and outn through gates whose drains
hold the last decision, which is one candidate. The earlier flash testbench,
with a single nfet standing in for the sampler and a reduced ladder, found
0.27 mV at tt after the cascode nodes were reset (comparator cascode memory),
so the difference between the two testbenches needs the same attention.

3 Fix
=====

The SAR comparator showed the same memory, and runs of its fixture traced it
to its SR output latch. The latch outputs drove the SR latch gates, whose
drains hold the last decision, so the two sides of the next decision were
loaded unequally. The flash comparator now has the SAR comparator's output
stage, matched inverters that the latch outputs alone drive, ahead of a NAND
latch. The inverters' state is the same at every reset.

Whether that removes the flash memory is not measured yet. The one check run
since, trim_ripple_flash at tt and ff_hot at reltol 1e-3, dropped from 10.1
and 14.4 mV to 4.6 and 3.9 mV, which is consistent with a smaller history
effect but does not separate it. The flash testbenches still precede every
search frame with frames 60 mV below it, so each threshold is the one after a
zero, and they print every code's threshold so that a path-dependent result
can be seen.
