======================================
SAR delay testbench without a DC point
======================================

1 Symptom
=========

The first sar_delay testbench, 26 frames of the SAR comparator on the cdac
array, had used more than 20 CPU-minutes at tt without finishing, where a
four-frame cut of it was expected to take under a minute. The log showed
dynamic gmin, true gmin and source stepping all failing, then "Transient op
started".

2 Cause
=======

The bottom-plate sources are behavioural sources whose expression holds the
search node, which has only 1 nF and 1e12 ohm to ground. With KLU the
operating point was not found, and the transient operating point that
ngspice falls back to left the latches in a slow, nearly metastable start.
Small edits of the expression made the operating point come and go, and the
sparse solver found it every time, so the matrix was near singular rather
than the circuit wrong.

3 Fix
=====

The deck sets rshunt=1e12, which puts 1e12 ohm from every node to ground,
and the search node joins the plate expression only after the settling
frame. The operating point is then found directly, and the four-frame cut
ran in 16 CPU-s and the whole testbench in 85 CPU-s (tt, nominal,
schematic).
