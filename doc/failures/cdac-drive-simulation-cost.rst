==========================
DAC driver simulation cost
==========================

1 Symptom
=========

The whole-circuit transient of the ADC is bound by the evaluation of its
MOSFET models, and cdac_drive held 252 of them. The dac_settle testbench,
which holds two drivers, took 56 to 60 s of CPU at each corner, and the
drivers made up a fifth of the devices in every run of the whole ADC.

2 Cause
=======

Every switch gate had its own two-input gate, a NAND for each vref switch
and a NOR for each vss switch, and each group had two input inverters of
its own. A group therefore needed 20 transistors of logic for its four
switches.

3 Fix
=====

Each side of a group is now a split inverter of four transistors. The vref
switch gate (pgate) has a PMOS pull-up driven by hi (lo on the negative
side), and is pulled down only through a link to the vss switch gate
(ngate) and a foot driven by the other side's pgate. ngate is charged only from pgate through a PMOS
link. A vref switch therefore closes only once the vss switch of its side
is open, and the other way round, which holds for any skew between hi and
lo, including a short overlap with both high. With hi and lo both low the
links are off, the feet are on, and every switch is open. The dummy keeps
an inverter for its vref switch, and its vss switch is driven by dum
directly.

The device count per part is given below.

+----------------------------+--------+-----+
| Part                       | Before | Now |
+============================+========+=====+
| Switches, groups 0 to 9    | 40     | 40  |
+----------------------------+--------+-----+
| Gate logic, groups 0 to 9  | 200    | 80  |
+----------------------------+--------+-----+
| Dummy unit                 | 12     | 6   |
+----------------------------+--------+-----+
| Total                      | 252    | 126 |
+----------------------------+--------+-----+

Switch widths are unchanged. The dummy keeps its two held-off switches, so
its bottom-plate junctions still match those of group 9. The dac_settle
testbench now checks every swap on both sides (groups 7, 8 and 9 at c3 and
c4) and the charge held by a three-stated group. Its results are listed
below by corner, with the earlier driver in parentheses.

+---------+--------------+--------------+---------------+---------+
| Corner  | Worst settle | Break before | Closest       | CPU (s) |
|         | (ps)         | make (ps)    | approach (mV) |         |
+=========+==============+==============+===============+=========+
| tt      | 438 (366)    | 25 (24)      | -228 (-361)   | 37 (58) |
+---------+--------------+--------------+---------------+---------+
| ss_cold | 635 (613)    | 28 (34)      | -255 (-350)   | 39 (60) |
+---------+--------------+--------------+---------------+---------+
| ff_hot  | 370 (284)    | 22 (20)      | -217 (-315)   | 36 (56) |
+---------+--------------+--------------+---------------+---------+

The closest approach is the largest value over the run of the smaller of
the two gate drives, each taken from its 0.4 V on-criterion, so a negative
value means that the two switches were never on together. The swaps settle
slower than before because ngate charges through the PMOS link only as the
other side's pgate falls, and at tt it reaches vdd about 0.1 ns later than
the NOR output did. The worst case at ss_cold stays inside the 0.9 ns
budget. The droop of vref (14 to 20 mV) and the charge drawn per conversion
(0.84 to 0.89 pC) did not change. With hi and lo offset by 80 ps so that
both are high for a moment at every swap, the margins moved by less than
0.2 ps.

Reaching about 100 devices would need one transistor for each vss switch
gate, which leaves that gate floating in one of the two driven states, or
a vss switch gate taken straight from lo or hi, which closes it before the
vref switch has opened. Both were rejected.
