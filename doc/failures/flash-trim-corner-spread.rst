=========================================
Flash trim step spread across the corners
=========================================

1 Symptom
=========

The first flash trim loaded the latch's integration nodes with switched pfet
gate capacitance. Its step at the ADC input was 1.78 mV at ss_cold, 3.64 mV
at tt and 5.75 mV at ff_hot, so no scaling could give at least 2.6 mV at
ss_cold and stay under 8 mV at ff_hot.

The second trim injected the channel charge of nfet units onto the top plates
when their gates fell at tapc. Its step was 3.07, 4.12 and 5.10 mV over
ss_cold, tt and ff_hot. Each bit inverter took its supply from the trim pin,
so the pin supplied the trim charge, and the correction scaled with the level
of the pin and of vdd, about 10 % from 1.71 to 1.89 V.

2 Cause
=======

A load imbalance on the integration nodes is worth a fraction of the input
pair's overdrive, which at a 0.6 V gate grows threefold from ss_cold to
ff_hot. Channel charge is set by gate area, threshold voltage and the gate
swing, so it follows the process corner and the supply.

3 Fix
=====

The trim is now a charge set by vref and by ratios of MIM units. Each side of
the comparator has an array node with 32 cap_mim_m3_1 units of 2 um x 2 um,
which reaches its top plate through two units in series with two more units
from their midpoint to ground. Bit b owns 2^b units on each side, every unit
its own instance. Selected units are charged to vref while tapc is low and
pulled to vss by nfets when tapc rises, after the sampling instant. The
positive units of a bit are selected while its pin is low and the negative
ones while it is high, and one positive unit is always selected, so 32 units
fall at every code. The step is then

    step = 2 x vref x (C_unit / C_array) x (C_unit / 4 C_unit) x (C_unit / C_sample)

about 3.2 mV, where the last ratio is the only one that moves with the MIM
corner (plus or minus 5 %). The trim pins drive only the comparator's own
inverters and gates, and every gate that charges a unit takes its high level
from vref.

The devices are listed below.

+-----------------------------+-------+---------------------------------------------+
| Group                       | Count | Devices                                     |
+=============================+=======+=============================================+
| Pin inverters               | 10    | nfet 0.42 um, pfet 0.84 um, one pair a bit  |
+-----------------------------+-------+---------------------------------------------+
| Bit gates (both sides)      | 30    | pfet to the step supply, hold and step nfets|
+-----------------------------+-------+---------------------------------------------+
| Step supply                 | 2     | inverter on vref driven by tapc             |
+-----------------------------+-------+---------------------------------------------+
| Array and bridge resets     | 4     | nfet 0.42 um on phi_se to vcm_t             |
+-----------------------------+-------+---------------------------------------------+
| MIM units                   | 72    | 64 array, 4 bridge, 4 bridge shunt          |
+-----------------------------+-------+---------------------------------------------+

The trim replaced 22 MOSFETs with 46. On each top plate it adds one unit in
series with three, about 6.9 fF at tt, where the nfet units added about 15 fF
to top_n and 9 fF to top_p.

4 Results
=========

The figures below are schematic simulations of the flash_comp testbench
(comparator 1 with the real ladder, a sampler pair, clkgen, kit buffers on the
enables and the pins, a buf_2 and a dfxtp_1 on q), sample 0 unless named.
The threshold is relative to -0.9 V at the ADC input, searched at every code
with one frame a step.

RESULTS_TABLE

The trim_ripple_flash testbench holds vdd 25 mV above and then below its
corner value, with the pin buffers on that supply, and searches comparators 1
and 7 at codes 0 and 31.

RIPPLE_TABLE
