=========================================
Flash trim step spread across the corners
=========================================

1 Symptom
=========

The flash trim loaded the latch's integration nodes with switched pfet gate
capacitance. Its step at the ADC input was 1.78 mV at ss_cold, 3.64 mV at tt
and 5.75 mV at ff_hot. No scaling could give at least 2.6 mV at ss_cold
(40 mV of range from code 16) and stay under 8 mV at ff_hot.

2 Cause
=======

A load imbalance on the integration nodes is worth a fraction of the input
pair's overdrive, which at a 0.6 V gate grows threefold from ss_cold to
ff_hot.

3 Fix
=====

The trim now injects charge onto the top plates. Each unit is an nfet with
source and drain on a plate, on while the plates are sampled and turned off
by a step of its gate at tapc, so the charge is set by gate area and the
supply. A bit is a pair of 0.42 um devices, one on each plate, that differ
only in length. A first version with width-scaled units left unequal diffusion
on the two plates and moved the threshold of later frames 6.7 mV away from
the first frame's at tt. Equal widths brought that below 1.1 mV at every
corner.

The measured steps are listed below (testbench flash_comp, sign-off rescap
corners).

+---------+------------+-----------------+---------------------+
| Corner  | Step (mV)  | Code 15 to 16   | Range from code 16  |
+=========+============+=================+=====================+
| ss_cold | 3.07       | 2.76            | -49.0 / +46.2 mV    |
+---------+------------+-----------------+---------------------+
| tt      | 4.12       | 4.29            | -66.0 / +61.8 mV    |
+---------+------------+-----------------+---------------------+
| ff_hot  | 5.10       | 5.94            | -82.0 / +76.1 mV    |
+---------+------------+-----------------+---------------------+

The spread that remains comes from the MIM capacitance of the sampling
capacitors (cap high at ss_cold, low at ff_hot) and from the threshold voltage
of the units.
