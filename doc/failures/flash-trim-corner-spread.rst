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

The recharge after tapc falls draws about 0.18 pC a comparator from vref at
the start of c2, while the DAC settles (estimate from the unit counts, not
yet simulated in the whole circuit). The trim replaced 22 MOSFETs with 46. On each top plate it adds one unit in
series with three, about 6.9 fF at tt, where the nfet units added about 15 fF
to top_n and 9 fF to top_p.

4 Results
=========

The figures below are schematic simulations of the flash_comp testbench
(comparator 1 with the real ladder, a sampler pair, clkgen, kit buffers on the
enables and the pins, a buf_2 and a dfxtp_1 on q), sample 0 unless named.
The threshold is relative to -0.9 V at the ADC input, searched at every code
with one frame a step, each searched frame after a preset frame 60 mV below
it.

+---------------+-------+-------+------------+------------+-----------+-----------+--------+-------+
| Corner,       | Mean  | 15 to | Smallest / | Reach from | Backward  | Code 16   | Search | CPU   |
| sample        | step  | 16    | largest    | code 16    | steps     | threshold | in     | (s)   |
|               | (mV)  | (mV)  | step (mV)  | (mV)       |           | (mV)      | span   |       |
+===============+=======+=======+============+============+===========+===========+========+=======+
| ss_cold, 0    | 3.35  | 3.33  | 3.08/3.58  | -53.5/+50.4| 0         | 1.2       | yes    | 495   |
+---------------+-------+-------+------------+------------+-----------+-----------+--------+-------+
| tt, 0         | 3.36  | 3.08  | 0.08/6.58  | -53.0/+51.1| 0         | 3.0       | yes    | 487   |
+---------------+-------+-------+------------+------------+-----------+-----------+--------+-------+
| ff_hot, 0     | 2.78  | 3.08  | -0.68/6.33 | -42.5/+43.6| 3         | -3.6      | no     | 524   |
+---------------+-------+-------+------------+------------+-----------+-----------+--------+-------+
| tt, 1         | 3.18  | 2.33  | -0.68/7.08 | -49.5/+49.1| 1         | -2.9      | no     | 508   |
+---------------+-------+-------+------------+------------+-----------+-----------+--------+-------+
| tt, 2         | 3.16  | 0.83  | 0.33/6.83  | -50.5/+47.4| 0         | -5.0      | yes    | 560   |
+---------------+-------+-------+------------+------------+-----------+-----------+--------+-------+
| tt, 3         | 3.24  | 3.33  | -0.68/7.08 | -50.0/+50.6| 3         | -2.9      | no     | 531   |
+---------------+-------+-------+------------+------------+-----------+-----------+--------+-------+
| tt, 4         | 2.93  | 3.08  | 0.33/5.83  | -43.7/+47.1| 0         | 5.8       | yes    | 524   |
+---------------+-------+-------+------------+------------+-----------+-----------+--------+-------+

The code-16 thresholds of samples 1 to 4 at tt give a random offset of
4.8 mV (standard deviation of the four) or 6.0 mV (rms about sample 0).
Four samples bound sigma only loosely. With the 3.0 mV of sample 0, four
times 6.0 mV plus the systematic offset is 27 mV, inside the reach.

At ss_cold every search agrees with its neighbours and the steps lie within
0.25 mV of the mean. At tt and ff_hot single steps scatter by up to 3 mV about
the mean, and at ff_hot some searches ran out of their span. That scatter
comes from the comparator's dependence on earlier frames (flash threshold set
by earlier frames), not from the trim, and the mean steps and reaches at tt
are the trustworthy figures there. The ff_hot row is not a valid result.

The trim_ripple_flash testbench holds vdd 25 mV above and then below its
corner value, with the pin buffers on that supply, and searches comparators 1
and 7 at codes 0 and 31.

The worst shift is listed below for the testbench as it stands (two preset
frames before each searched frame, seven halvings of 32 mV at the low
supply) and for a version with five halvings of 8 mV.

+---------+-------------------+-------------------+-------+
| Corner  | shift_mv, 32 mV   | shift_mv, 8 mV    | CPU   |
|         | search (mV)       | search (mV)       | (s)   |
+=========+===================+===================+=======+
| ss_cold | 0.63              | 0.63              | 254   |
+---------+-------------------+-------------------+-------+
| tt      | 10.1              | 1.38              | 279   |
+---------+-------------------+-------------------+-------+
| ff_hot  | 14.4              | out of span       | 343   |
+---------+-------------------+-------------------+-------+

At ss_cold, where searches do not depend on their path, the trimmed
threshold moves by 0.63 mV at most, which is the resolution of the search.
At tt and ff_hot the two searches of one threshold disagree by up to 10 mV,
so these figures measure the comparator's dependence on earlier frames and
not the trim. The trim itself takes no charge from a pin or from vdd. The row
cannot be judged at tt and ff_hot until that dependence is removed.
