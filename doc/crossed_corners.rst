==============================================
foreflash-sar block benches at crossed corners
==============================================

1 Corners
=========

The locked corners pair slow devices with high passives and a low supply
(ss_cold) and fast devices with low passives and a high supply (ff_hot). The
specification's ranges also allow the crossings below, which put the
passives against the transistors, a low supply against fast devices, and the
skewed process corners at both ends of the temperature range. vref is 1.2 V
at every crossing.

+-------------------+---------+----------+------------------+-------------+
| Crossing          | Process | vdd (V)  | Temperature (C)  | R and C     |
+===================+=========+==========+==================+=============+
| ss_cold_rc_low    | ss      | 1.71     | -40              | low         |
+-------------------+---------+----------+------------------+-------------+
| ff_hot_low_supply | ff      | 1.71     | 85               | high        |
+-------------------+---------+----------+------------------+-------------+
| fs_cold           | fs      | 1.71     | -40              | high        |
+-------------------+---------+----------+------------------+-------------+
| sf_hot            | sf      | 1.89     | 85               | low         |
+-------------------+---------+----------+------------------+-------------+

The crossings are not sign-off corners and CI does not run them. Each
block's shortest bench was run once at each crossing, without mismatch
(nominal devices), through ``signoff sim`` with the same cells, benches and
kit models as the macro's configuration. A run is named by its bench and
crossing (frame at fs_cold, for example). Every figure below is from the
schematic (transistors with junction areas and estimated wire loads),
except the DAC array, which is the netlist extracted from the drawn cdac in
every bench that holds the array (sampler, dac_settle, parasitic, frame,
held and the SAR comparator benches).

The sampler, ref_ladder, dac_settle and clkgen testbenches name the typical
models, their own temperature and a 1.8 V supply in their decks. They were
run from copies with only those lines taken out, so that each crossing's
models, temperature and supply applied. The other benches were run as they
are.

The comparator netlists were electrically the same in every run. The
comparator benches were taken as they stood when each run started, and are
listed below by the md5 sum of the bench file.

+-------------------+----------------------------------+---------------------------------------------+
| Bench             | md5 sum                          | Runs                                        |
+===================+==================================+=============================================+
| sar_decisions.py  | 952a36e7588fc9d202c279d87e0fa86d | all four crossings                          |
+-------------------+----------------------------------+---------------------------------------------+
| trim_ripple_sar.py| 0b16ab2ae2dde7c11b3969cbe1b4e65a | all four crossings                          |
+-------------------+----------------------------------+---------------------------------------------+
| trim_ripple_flash | 8f81c25ab6ce0673941507c566773725 | ss_cold_rc_low, ff_hot_low_supply           |
| .sp               +----------------------------------+---------------------------------------------+
|                   | 543a8ea46447483865ad62ee16f1e6ad | fs_cold, sf_hot (longer search)             |
+-------------------+----------------------------------+---------------------------------------------+

Both SAR command benches used sar_frame.py 494d07024931e62bc9ea952d57052e3f
and measures.py ff957bdd4386889f21168205b375873e.

2 Results
=========

The table below lists the figures that each bench is judged on at each
crossing. A bar is either a row of the macro's configuration or the block's
own budget from the architecture (sections 5.1 and 5.2), and "fail" marks a
figure outside it. Figures without a bar are datasheet figures.

+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| Bench             | Figure                     | Bar      | ss_cold_rc_low | ff_hot_low_supply | fs_cold     | sf_hot    |
+===================+============================+==========+================+===================+=============+===========+
| sampler           | RC lag, worst (ps)         | 100 max  | 74.6           | 95.7              | 92.8        | 72.4      |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | RC lag spread (ps)         | 10 max   | 5.62           | 10.43 fail        | 5.83        | 5.83      |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Held spread (mV)           |          | 0.16           | 0.40              | 0.13        | 0.11      |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Boosted gate, lowest (V)   |          | 1.400          | 1.454             | 1.458       | 1.551     |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Oxide voltage, largest (V) |          | 1.724          | 1.718             | 1.722       | 1.901     |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| ref_ladder        | Tap memory (mV)            | 1 max    | 0.128          | 0.035             | 0.047       | 0.037     |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | vcm_t at decision (mV)     | 1 max    | 0.270          | 0.282             | 0.256       | 0.335     |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Tap error bound (mV)       |          | 9.59           | 12.09             | 11.79       | 9.60      |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| dac_settle        | Settling, worst (ps)       | 900 max  | 1439 fail      | 711               | 948 fail    | 698       |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Break before make (ps)     | above 0  | 28.1           | 25.0              | 26.3        | 23.0      |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | vref droop (mV)            |          | 14.8           | 20.2              | 18.6        | 21.1      |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| clkgen            | Own range checks           | pass     | pass           | pass              | pass        | pass      |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Aperture delay (ns)        |          | 0.360          | 0.295             | 0.328       | 0.286     |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | phi_se to samp (ns)        | 0.15 min | 0.391          | 0.279             | 0.287       | 0.303     |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | tapc after clock edge (ns) |          | 1.643          | 1.161             | 1.232       | 1.220     |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| parasitic         | Top-plate parasitic (%)    | 20 max   | 13.67          | 10.67             | 10.80       | 13.38     |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| frame             | Wrong codes of four        | 0        | 0              | 0                 | 0           | 0         |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| held, resets      | Flash minus SAR (mV)       | 3 max    | no value,      | 4.92 fail         | 164.65 fail | 0.79      |
| of 1.6 um         |                            |          | fail           |                   |             |           |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| held, resets      | Flash minus SAR (mV)       | 3 max    | no value,      | 16.65 fail        | 181.43 fail | 6.95 fail |
| of 1 um           |                            |          | fail           |                   |             |           |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| sar_decisions     | c3, c4 against c2 (mV)     | 1 max    | 0.062          | no value          | no value    | no value  |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Offset, code 16 (mV)       |          | 0.62           | no value          | no value    | no value  |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Trim step (mV)             | 2.7 to 4 | 3.015          | no value          | no value    | no value  |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Reach down (mV)            | 40 min   | 48.3           | no value          | no value    | no value  |
+                   +----------------------------+----------+----------------+-------------------+-------------+-----------+
|                   | Reach up (mV)              | 40 min   | 45.1           | no value          | no value    | no value  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| trim_ripple_sar   | Threshold shift (mV)       | 2 max    | 0.062          | no value          | no value    | no value  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+
| trim_ripple_flash | Threshold shift (mV)       | 2 max    | 0.375          | no value          | no value    | no value  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-----------+

The frame bench converts four code centres (5, 26, 43 and 60) with trim
codes 16. The held bench ran twice. The flash comparator's top-plate resets
(XRP and XRN) are 1 um wide in the design files that were run, and the held
bench needs them 1.6 um wide (Flash comparators sampling before the SAR,
section 3), so the first held run used a copy of the flash comparator
netlist with 1.6 um resets and nothing else changed. The second used the
design files as they are.

The CPU time of each run, for the whole ``signoff sim`` command, is listed
below in seconds.

+-------------------+----------------+-------------------+---------+---------+
| Bench             | ss_cold_rc_low | ff_hot_low_supply | fs_cold | sf_hot  |
+===================+================+===================+=========+=========+
| sampler           | 9              | 10                | 8       | 9       |
+-------------------+----------------+-------------------+---------+---------+
| ref_ladder        | 22             | 20                | 22      | 23      |
+-------------------+----------------+-------------------+---------+---------+
| dac_settle        | 15             | 14                | 14      | 16      |
+-------------------+----------------+-------------------+---------+---------+
| clkgen            | 14             | 13                | 15      | 13      |
+-------------------+----------------+-------------------+---------+---------+
| parasitic         | 3              | 4                 | 4       | 4       |
+-------------------+----------------+-------------------+---------+---------+
| frame             | 156            | 132               | 146     | 146     |
+-------------------+----------------+-------------------+---------+---------+
| held, 1.6 um      | 143            | 132               | 129     | 123     |
+-------------------+----------------+-------------------+---------+---------+
| held, 1 um        | 134            | 116               | 143     | 132     |
+-------------------+----------------+-------------------+---------+---------+
| sar_decisions     | 634            | not run           | not run | not run |
+-------------------+----------------+-------------------+---------+---------+
| trim_ripple_sar   | 332            | not run           | not run | not run |
+-------------------+----------------+-------------------+---------+---------+
| trim_ripple_flash | 318            | not run           | not run | not run |
+-------------------+----------------+-------------------+---------+---------+

3 Failures
==========

3.1 DAC settling
----------------

The worst settling time is the c3 swap, in which group 7 moves from vref to
vss and group 8 the other way. It misses the 0.9 ns budget at
ss_cold_rc_low (1439 ps) and fs_cold (948 ps). The miss does not come from
the crossings. The same bench at the locked corners, in the same set-up,
reads 1547 ps at ss_cold, 790 ps at tt and 576 ps at ff_hot. With the
schematic array in place of the extracted one (``--schematic``) it reads
608 ps at ss_cold and 521 ps at ss_cold_rc_low. The extracted array
therefore slows the swaps by a factor of about 2.5, and the budget is missed
at the locked slow corner as well. The frame bench still converts its four
code centres correctly at every crossing, but it cannot show an error of
0.1 LSB.

3.2 Sampler RC spread
---------------------

At ff_hot_low_supply the flash switches lag the 50 ohm source by 95.7 ps
and the one-unit DAC group by 85.3 ps, a spread of 10.43 ps against the
10 ps line of the boundary budget. At the locked ff_hot the spread is
7.30 ps. The low supply lowers the boosted gate to 1.454 V (1.548 V at
ff_hot), and the flash switches slow down more than the DAC group switches.
The held spread over the 18 outputs is 0.40 mV.

3.3 Held difference
-------------------

With 1.6 um resets the held row is met at sf_hot (0.79 mV), and with the
1 um resets of the design files it is missed there (6.95 mV). At the three
crossings with a 1.71 V supply the bench cannot measure what it is meant
to. It reads the flash top plates 2.45 ns after the sampling edge, 50 ps
before the falling clock edge, and assumes that the plates have settled onto
their taps by then. A copy of the bench that also saves comparator 4's
nodes showed tapc rising 2.34 ns after the sampling edge at ss_cold_rc_low,
1.95 ns at fs_cold and 1.96 ns at ff_hot_low_supply, so the plates are
still moving at the read. At fs_cold that gives 164.6 mV, and at
ss_cold_rc_low the plates have hardly moved, so the static frames show no
gain and the post-processing refuses the record (top-plate gain -0.031).
The same copy at the locked ss_cold is refused in the same way (gain
-0.046), so this is not limited to the crossings.

Read 50 ps before comparator 4's own fire edge instead (taken from the same
copy, one comparator only), comparator 4 holds 0.46 mV from the SAR at
ff_hot_low_supply and -3.08 mV at fs_cold. At ss_cold_rc_low and at the
locked ss_cold it is -95 and -88 mV. At ss, 1.71 V and -40 C tapc rises
only 0.85 ns before the flash fires, and comparator 4's plates are then 60
to 70 % settled onto the taps (top-plate gain 0.46, against 0.76 at
fs_cold). With a DC input the decision keeps its sign, which is why the
frame bench converts correctly. With a slewing input the unsettled part
carries the input that reached the bottom plates after phi_se fell, until
the sampler opened 0.49 ns later, so the flash decides on a later sample
than the SAR.

3.4 Comparator benches
----------------------

The SAR comparator's c3 and c4 thresholds stay within 0.07 mV of its c2
threshold, and both trimmed thresholds move by no more than 0.07 mV with
the supply held 25 mV above and below its value. Its offset, step and reach
follow the passives corner rather than the devices. The two crossings with
high resistors and capacitors (ff_hot_low_supply and fs_cold) give the same
thresholds to within the 0.06 mV search step. The flash comparators' trimmed
thresholds move by at most SHIFT_FLASH. The trim_ripple_flash bench sets the
logic bridges' clock-to-output delay from the supply alone, so at
ff_hot_low_supply it uses the slow value (774 ps) with fast devices.
