======================================
Comparator memory in the cascode nodes
======================================

1 Symptom
=========

With the previous decision high, a 1 mV falling decision of the flash
comparator failed at tt and ff_hot. Searched in the second frame, the flash
threshold at tt was -2.59 mV after a high decision and -1.46 mV after a low
one.

2 Cause
=======

The reset pulled the integration and output nodes to vss but not the nodes
between the input pair and the cascode. Those floated during reset, and the
side that had won the last decision started the next one from a different
voltage.

3 Fix
=====

Both comparators reset the cascode nodes with the same 0.5 um nfets as the
other internal nodes. Between a preceding high and a preceding low decision
the flash threshold now differs by 0.04 mV at ss_cold, 0.27 mV at tt and
0.96 mV at ff_hot. The source of the remainder at ff_hot was not found. The
flash testbench measures the delay 1 mV from a threshold searched in the
second frame, and both directions resolve at every corner.
