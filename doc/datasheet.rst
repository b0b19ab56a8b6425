==================================
foreflash-sar 6-bit 40 MS/s ADC
==================================

1 Description
=============

foreflash-sar is a 6-bit, 40 MS/s flash-assisted SAR ADC hard macro on SKY130
for the I or Q path of a radio receiver's baseband. Each side of the
differential input has one bootstrapped gate generator that drives eighteen
bottom-plate switches, eleven for the DAC groups and seven for the flash
comparators, each sized so that every RC matches. All eight comparators
release their top plates on one net, phi_se, one kit gate after the received
clock edge, so the flash and the SAR hold the same sample.

A 3-bit flash of seven switched-capacitor comparators decides in the cycle
after the sample. Flash comparator k sets DAC group k - 1 directly: a one
puts the group's eight positive units at vref and its eight negative units at
vss. The SAR comparator then resolves the three LSBs with the 4, 2 and 1 unit
groups. The code is 8 T + 4 b2 + 2 b1 + b0, where T is the number of ones in
the thermometer.

2 Pins
======

The macro's pins are listed below. Buses are written bit by bit at the top
subcircuit (``trim3_2`` is bit 2 of trim3).

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, shared with the receiver's logic
   * - vref
     - input
     - 1.2 V reference, 169 uA into the ladder plus the DAC's charge
   * - vinp, vinn
     - input
     - Differential input, common mode 0.6 V, 2.4 V full scale differential,
       each driven from 10 ohm or less; from 50 ohm a near-Nyquist record at
       ss_cold can fail the one-code row
   * - clk
     - input
     - 200 MHz clock
   * - rst_n
     - input
     - Active-low reset of the logic
   * - trim_en
     - input
     - Trim mode
   * - trim0 to trim6 [4:0]
     - input
     - Trim codes of flash comparators 1 to 7, centre code 16
   * - trim7 [4:0]
     - input
     - Trim code of the SAR comparator, centre code 16
   * - dout [5:0]
     - output
     - Code, offset binary, updated once a frame
   * - dvalid
     - output
     - High for one clock cycle in every frame, while dout holds the new code
   * - raw [7:0]
     - output
     - Decisions of the last frame: raw[6:0] the flash thermometer, raw[7] the
       first SAR decision

3 Timing of a frame
===================

A frame is five clock cycles, c0 to c4. The table below gives what happens in
each.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Cycle
     - High half
     - Low half
   * - c0
     - Bottom plates track the input, top plates held at vcm_t, DAC drivers
       three-state
     - Tracking continues, late is set
   * - c1
     - Sampling instant at the rising edge, bootstrapped switches open, flash
       bottom plates move to their taps
     - Flash comparators fire
   * - c2
     - Thermometer registered, DAC groups set, first SAR test applied
     - SAR comparator fires
   * - c3
     - b2 registered, second test applied
     - SAR comparator fires
   * - c4
     - b1 registered, third test applied
     - SAR comparator fires

The code is registered at the rising edge that starts the next c0, and dvalid
is high for that cycle. The latency from the sampling edge to dout is four
clock cycles (20 ns). After reset is released, the logic passes the release
through two registers, and the first sampling edge comes on the third rising
clock edge. After power-up the first conversion is not valid, although dvalid
is high, because the boost capacitors charge only while the switches are off.

The aperture delay runs from the clock pin to the effective sampling instant
(section 6.2), which comes before phi_se's half-supply crossing. Ideal codes
are taken at that instant.

When tapc joins the flash bottom plates to the taps in c1, tap m takes
C (2 tap_m - 1.2 V) every frame, whatever the input, and the ladder cannot
restore it in the 1.25 ns before the comparators fire. Taps 1 to 3 therefore
rise and taps 5 to 7 fall by a few millivolts at the decision. The ladder's
segments are set so that its DC taps sit outward by that amount (taps 1, 2
and 3 at 5.4, 4.5 and 2.5 mV below m x 150 mV, taps 5, 6 and 7 above by the
same), so the thresholds land on T(8k) when the comparators fire. The DC tap
voltages are not the thresholds. The setting holds for the 40 MS/s frame.

The logic's outputs reach its pins at the times below after the rising edge
at its clock pin, from the routed and extracted adc_ctrl (flow bench, no
derate, 12 fF a pin). The slow view (ss_n40C_1v60) lies below ss_cold's
1.71 V and the fast view (ff_n40C_1v95) is at -40 C. The registers of the
21 DAC enables, flash_en and sar_en are clocked from the clock pin's net,
ahead of the clock tree that serves the other registers, because each of
them is due 1.3 ns after the edge at the slow corner. flash_en also opens
tapc, and the taps need the rest of the half cycle to settle. The
co-simulation view of the logic (``design/adc_logic.sp``) takes these delays
class by class. The figures come from the flow bench in the CI run of commit
5f85c26.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Outputs, 50 % arrival (ns)
     - tt_025C_1v80
     - ss_n40C_1v60
     - ff_n40C_1v95
   * - DAC enables (hi, lo, dum)
     - 0.53 to 0.57
     - 1.13 to 1.20
     - 0.35 to 0.37
   * - flash_en, sar_en
     - 0.54 to 0.57
     - 1.16 to 1.19
     - 0.36 to 0.37
   * - track, late
     - 0.80 to 0.92
     - 1.62 to 1.89
     - 0.53 to 0.62
   * - dout, dvalid, raw
     - 0.84 to 0.92
     - 1.71 to 1.88
     - 0.56 to 0.62

4 Trim
======

Each comparator's threshold rises with its 5-bit trim code. With trim_en high
the frame runs unchanged, except that the DAC is held at code 32 from c2 to c4,
so the SAR comparator decides at 0 V, the threshold of flash comparator 4.
raw[7:0] is updated in every frame in both modes.

The procedure in ``trim/`` applies each flash comparator's threshold
T(8k) = (k - 4) x 0.3 V at the input, steps its code from 0 to 31 and reads
its raw bit over n frames a code. The SAR comparator is stepped with flash
comparator 4. At each code the procedure takes the fraction of ones and finds
the single place where it crosses 0.5. Of the two codes beside that crossing
it picks the one whose fraction is nearer 0.5, and the lower code on a tie,
whatever order the readout lists the codes in. A readout with a missing or
repeated code, a count outside 0 to n, more than one crossing or no crossing
is garbled, and the procedure raises an error and returns no code.

The procedure drives any target through one interface
(``trim.TrimTarget``): ``step_codes`` returns the readout of each comparator,
and ``threshold_error_mv`` returns each measured threshold less its target at
given codes. The transistor fixture (``benches/fixture.py``) and the
real-number model (``benches/model.py``) both serve it.

The offsets before and after trim of mismatch sample 1 at tt are listed
below, from the chip bench in the CI run of commit 088b5f8 (transistor
fixture, schematic with the extracted array). The last column gives the code
that the same procedure picked on the model built from that run's block
runs, which sees each threshold only through the fixture's two searches and
the model's comparator noise.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 18 18 18

   * - Comparator
     - Offset at code 16 (mV)
     - Code picked
     - Residual (mV)
     - Step (mV a code)
     - Code on the model
   * - 1
     - -3.50
     - 17
     - -0.50
     - 3.00
     - 17
   * - 2
     - -13.50
     - 20
     - -0.50
     - 3.25
     - 20
   * - 3
     - 5.50
     - 14
     - -1.50
     - 3.50
     - 14
   * - 4
     - 13.50
     - 11
     - -2.50
     - 3.20
     - 12
   * - 5
     - 9.50
     - 13
     - 0.50
     - 3.00
     - 13
   * - 6
     - 15.50
     - 11
     - 0.50
     - 3.00
     - 11
   * - 7
     - 12.50
     - 12
     - 0.50
     - 3.00
     - 12
   * - SAR
     - -2.50
     - 16
     - -2.50
     - 3.12
     - 17

.. image:: trim_sweep.png
   :alt: Fixture trim sweep of flash comparator 4

The plot above shows the raw bit that the fixture read at every code for
flash comparator 4 of that sample, at its threshold input, with the threshold
errors found at code 16 and at the code picked. It is made by
``benches/plot_trim.py`` from the run's sweep log.

5 Transistor fixture
====================

The trim figures of the chip and record benches come from a comparator
fixture rather than the whole circuit, because a trim of every comparator in
the whole circuit would need 224 frames. The fixture holds the real ladder,
the seven flash comparators, the SAR comparator with the drawn DAC and its
drivers, the clock generator, the kit buffers and the logic itself through
d_cosim, run in trim mode. Every frame is therefore the whole circuit's
trim-mode frame: the clock runs all five cycles, the DAC sits at code 32 from
c2 to c4, the SAR comparator fires in c2, c3 and c4, every comparator drives
its kit buffer, and the logic registers each decision at its own clock edge
and shows it on the raw pins. Four differential inputs, each with its own
pair of samplers, serve the comparator pairs that draw on the same taps
(1 and 7, 2 and 6, 3 and 5, 4 and the SAR comparator), so every tap carries
the charge that it carries in the whole circuit.

Frame f starts with c0 at 17.5 ns + 25 ns f, after the logic's reset. Trim
codes and input levels change 1 ns into c0. The raw pins show frame f's
decisions from the c0 edge of frame f + 1, up to about 2.5 ns after it at
ss_cold with the routed logic's delays, and are read 3.5 ns after it.

A threshold search is a bisection of seven steps, one frame a step, over
plus and minus 64 mV around the target. From 2.8 ns to 3.8 ns into c0 a
bench integrator moves the input by the next step size, down where the raw
pin shows a one for the frame before, so the search needs no new transient.
Searches of one comparator at several codes run one after another in one
transient, each with its own integrator. The
result is known to 0.5 mV. Comparators 1 to 4 and the SAR comparator are
swept in the first pass and 5 to 7 in the second, one frame a code. Each pass
is one transient that starts with a frame that brings every tap to its steady
charge, searches every threshold it can at code 16 and then sweeps.
Comparator 4 and the SAR comparator share an input and a threshold, so they
are swept together but searched in different passes. The search at the
chosen codes takes two more transients, in which a comparator picked at
code 16 is searched at code 24 instead, so that its step is measured too. The code-16 thresholds are printed before any code is picked, so
a refused readout still reports the offsets before trim.

The fixture runs at reltol 1e-4, which roughly doubles its CPU time. At the
default 1e-3 with either integration method, and at 3e-4 with the
trapezoidal rule, the SAR comparator's thresholds moved by 0.5 to 2.5 mV
against it.

6 Electrical characteristics
============================

The figures below come from the CI run of commit 088b5f8 (``.ci/run`` in a
clean clone, every bench at tt, ss_cold and ff_hot as its row asks, without
mismatch unless a row names a sample). Transistor figures are from the
schematic with the DAC array extracted from its drawn layout and the logic's
delays from its routed netlist. Model figures come from the real-number model
with parameters from block runs in the same bench run (section 9). A dash
means that CI does not run the bench at that corner.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 10 23

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Bench, source
   * - Wrong codes at the 64 code centres, trim codes 16
     - 0
     - 0
     - 0
     - 0
     - staircase, transistors
   * - Wrong codes, four conversions
     - 0
     - \-
     - \-
     - 0
     - frame, transistors
   * - Worst code error, 24 conversions of 18.33 MHz at -0.5 dBFS after trim
     - 1
     - \-
     - \-
     - 1 code
     - record, transistors
   * - Aperture delay, clock pin to the effective sampling instant (ps)
     - 128
     - \-
     - \-
     -
     - record, transistors
   * - Code span at the code-32 centre under 50 mV of 25 MHz supply ripple
     - 0
     - 0
     - 0
     - 1 code
     - ripple, transistors
   * - Power at 40 MS/s, ladder and logic included (mW)
     - 1.246
     - \-
     - \-
     - 1.6
     - power, transistors (logic as kit cells), with the kit cells as
       schematic netlists, which carry no junction areas or wiring, so the
       figure is low; routing is not included
   * - Residual threshold error after trim, worst comparator, sample 1 (mV)
     - 2.50
     - \-
     - \-
     - 9
     - chip, transistors
   * - Offset before trim, worst comparator, sample 1 (mV)
     - 15.50
     - \-
     - \-
     -
     - chip, transistors
   * - Trim step, every comparator, sample 1 (mV)
     - 3.00 to 3.50
     - \-
     - \-
     - 2.7 to 4
     - chip, transistors
   * - Largest \|DNL\| after trim, sample 1 (LSB)
     - 0.062
     - \-
     - \-
     - 0.5
     - chip, model
   * - Largest \|DNL\| after trim, nominal devices (LSB)
     - 0.125
     - 0.094
     - 0.078
     - 0.5
     - chip, model
   * - Missing codes after trim, sample 1 and nominal devices
     - 0, 0
     - 0
     - 0
     - 0
     - chip, model
   * - SNDR, 18.33 MHz at -0.5 dBFS after trim (dB)
     - 37.17
     - 37.18
     - 37.17
     - 34
     - chip, model
   * - T(24), T(32), T(40), model against whole circuit (LSB)
     - 0.0001
     - \-
     - \-
     - 0.25
     - agree, model and transistors
   * - DAC top-plate parasitic with the SAR comparator input (%)
     - 12.0
     - 10.8
     - 13.5
     - 20
     - parasitic, extracted array (without the 10 fF top-plate route to
       the comparator)
   * - DAC settled to 0.1 LSB after each driver step (ps)
     - 461
     - 708
     - 378
     - 900
     - dac_settle, transistors with the extracted array
   * - Flash minus SAR held input at 0.15 V/ns (mV)
     - 0.40
     - 2.25
     - 1.00
     - 3
     - held, transistors
   * - SAR threshold at c3 and c4 against c2 (mV)
     - 0.06
     - 0.06
     - 0.06
     - 1
     - sar_decisions, transistors
   * - Trim change for vdd 25 mV up and down, SAR (mV)
     - 0.06
     - 0.06
     - 0.06
     - 2
     - trim_ripple_sar, transistors
   * - Trim change for vdd 25 mV up and down, flash comparators 1 and 7 (mV)
     - 0.13
     - 0.63
     - 0.62
     - 2
     - trim_ripple_flash, transistors
   * - Wrong codes of a slow ramp, SAR delay from one block run
     - 0
     - \-
     - \-
     - 0
     - model_ramp, model

The record and the residual are converted and trimmed at tt only in CI,
because a fixture trim costs about two CPU-hours (section 5). Runs of the
chip bench as ``make long_trims`` makes them, on the design of commit
5f85c26 (bench code of commit db2174a), before the DAC's bottom-plate buses
and its drive and sampler switches were changed (note "DAC bottom-plate
buses"), left residuals of 3.50 mV (tt sample 2), 3.50 mV (tt sample 3),
3.50 mV (tt sample 4), 3.50 mV (ss_cold sample 4), 2.50 mV (ff_hot sample 3)
and 2.50 mV (ss_cold sample 3), with a largest DNL of 0.125, 0.078, 0.078,
0.094 and 0.047 LSB in the first five (model) and no missing code. The model
part of ss_cold sample 3 stopped on the 20-minute limit of its held deck
while the run was held at the lowest priority beside a CI run. The record
converted at ff_hot with max_code_error 1 (aperture delay 117 ps). At
ss_cold it stopped in its aperture step, because the SAR's top plates were
still settling when they were read (note "SAR top plates still settling at
ss_cold"). None of these runs has been repeated on the present design. On
the design of commit 74fee42, whose array and drive settle within the
dac_settle row, a record at ss_cold outside CI read max_code_error 1 with an
aperture delay of 89.9 ps (schematic with the extracted array, trimmed on
the fixture, the whole-circuit deck run alone after it passed the bench's
40-minute limit beside a CI run). The record bench drives the input from 50
ohm a side, and from 50 ohm a record at ss_cold with the tone at another
phase failed the one-code row (section 2). Samples 1 and 2 at ss_cold and
ff_hot were trimmed on commit 69436c1, before the logic's routed delays
(2.50, 1.50, 2.50 and 2.50 mV).

The agreement is found to the searches' 0.5 mV: the whole circuit's
transitions come from a bisection of seven steps, and the model's from the
fixture's thresholds at codes 16 and 24, which are known to the same step.
The three transitions of the whole circuit lie within 0.5 mV of the
fixture's code-16 thresholds of comparators 3, 4 and 5, so the fixture's
four inputs reproduce the taps of the whole circuit.

Without mismatch the trim codes stay within a few steps of 16, because the
ladder is set for the pull that the flash bottom plates put on the taps
before each decision (note "Flash thresholds pulled by the taps"). Over the
49 flash comparators of the 7 samples trimmed on the design of commit
5f85c26 (sample 1 at tt in CI, the others as above) the offsets before trim
averaged 0.9 mV with a standard deviation of 11.2 mV. The reach of about 48
mV down and 45 mV up from code 16 (3 mV steps) covers offsets 4.2 standard
deviations above the mean and 4.1 below it, an estimate from few samples.
Finding G1 of the design review asks for four.

The chip bench takes each comparator's trim step from its code-16 search and
a second search, at the code picked or, for a comparator picked at 16, at
code 24. A comparator trimmed one code from 16 gives its step only to within
1 mV, because each search is known to 0.5 mV. The SAR comparator's step over
its whole range is about 3.1 mV (sar_decisions, codes 0, 16 and 31).

6.1 Power by supply
-------------------

The power bench converts 24 samples at 40 MS/s at tt with the logic as its
Yosys netlist on the kit's cells, and takes the mean current of each supply
over whole frames. In the CI run of commit 088b5f8 vdd drew
0.906 mW (comparators, samplers, clocks, DAC drivers and
logic) and vref 0.340 mW (the ladder's 169 uA and the DAC's
charge), 1.246 mW in all (transistors), with the kit cells as schematic
netlists, which carry no junction areas or wiring, so the figure is low;
routing is not included.

6.2 Aperture delay
------------------

The record bench finds each conversion's effective sampling instant from the
SAR comparator's held top-plate difference and the input's slope in the
same run, and reports the median delay from the clock pin's half-supply
crossing. It read 128 ps at tt in the CI run
of commit 088b5f8 (transistors). Every flash comparator's sampling instant
differs from the SAR's by the held bench's difference divided by its
0.15 V/ns slope, a few picoseconds (section 9).

6.3 Noise
---------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate from .noise (section 9). At tt the
estimates are 0.433 mV rms for the SAR comparator,
0.531 mV rms for a flash comparator with its own
plates' sampled noise, and 0.103 mV rms for the
charge that the DAC's top plates keep, all referred to the ADC input. One
LSB of uniform quantisation noise is 10.8 mV rms, so the noise costs the
model's SNDR little, and the SNDR of 37.17 dB at tt lies
close to the 37.4 dB of an ideal 6-bit converter at -0.5 dBFS.

.. image:: dnl_tt.png
   :alt: DNL of the model after trim at tt

.. image:: spectrum_tt.png
   :alt: Output spectrum of the model after trim at tt

The two plots above come from the chip bench's nominal run at tt in the CI
run of commit 088b5f8 (model after trim), made by ``benches/plot_model.py``
from the run's model records.

7 Floorplan and wire loads
==========================

Until a block is drawn, every net that leaves it carries a wire estimated
from the floorplan sketch below (dimensions in um). Only the array's size is
drawn. The others are estimated from their devices.

.. code-block:: text

    340 +----------------------------------------------------------------+
        | ref_ladder: res_high_po string, 123 pF of MIM decoupling       |
        | (vref 23.6, taps 7 x 9.5, vcm_t 32.7 pF), 350 x 180,           |
        | tap m above comparator m                                       |
    160 +---------------------------------------+------------------------+
        | F1 | F2 | F3 | F4 | F5 | F6 | F7      | adc_ctrl 135 x 90,     |
        | flash_comp 30 x 80 each (x 0..210)    | kit buffers at x = 225 |
     60 +------+---------+---------+------+-----+-----+------------------+
        | pins | sampler | sampler |clkgen| sar | cdac 104.6 x 59.0      |
        | vin  | p and n, mirrored,       | comp| (x 250..355)           |
        |      | x 57..153                |     |                        |
      0 +------+---------+---------+------+-----+------------------------+
    -45 |           cdac_drive under the array, each group under its pin |

Each sampler's seven flash switches sit beside their comparators, so the
flash plates are short stubs and the boosted gate runs along the row. A
first sketch with the switches in the samplers put up to 21 fF of route on a
flash plate, which pulled the untrimmed outer thresholds past half an LSB
(note "Flash thresholds pulled by the taps").

The table below lists each net's route. Capacitance is 0.2 fF a um of route
and at least 10 fF a net, and resistance is the typical sheet resistance of
the named layer (met1 and met2 0.125, met3 and met4 0.047, met5 0.029 ohm a
square), not scaled by corner. ``design/wires.py`` writes both this table
(``--table``) and the wires of ``design/wires.sp``, which split each run into
pi sections of at most 40 um. phi_se and vcm_t are distributed lines that each
comparator taps at its own place, so the skew between the eight top-plate
switches is part of every simulation. The comparator fixture instances the
same wires.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer, width (um)
     - Length (um)
     - R to far end (ohm)
     - C (fF)
   * - phi_se, to eight comparators
     - met3, 2
     - 242
     - 4.6
     - 48.4
   * - vcm_t, to eight comparators
     - met3, 3
     - 310
     - 3.4
     - 62.0
   * - samp
     - met2, 0.28
     - 85
     - 37.9
     - 17.0
   * - tapc and fire_f, each
     - met2, 0.28
     - 217
     - 87.9
     - 43.4
   * - fire_s
     - met2, 0.28
     - 30
     - 13.4
     - 10.0
   * - vref to cdac_drive
     - met4, 4
     - 230
     - 2.7
     - 46.0
   * - top_p and top_n, array to SAR comparator, each
     - met5, 1.6
     - 15
     - 0.3
     - 10.0
   * - taps t1 and t7, t2 and t6, t3 and t5, t4
     - met2, 1
     - 200, 140, 80, 20
     - 23.8, 16.2, 8.8, 1.2
     - 40, 28, 16, 10
   * - flash plates, switch beside its comparator, each side
     - met3, 0.5
     - 15
     - 1.4
     - 10
   * - cf1 to cf7, comparator to kit buffer
     - met1, 0.14
     - 210 down to 30 in steps of 30
     - 188 down to 27
     - 42 down to 10
   * - cs
     - met1, 0.14
     - 65
     - 58
     - 13
   * - boosted gate, inside each sampler, along the flash row
     - met2, 0.5
     - 225
     - 56.2
     - 45

8 DAC array layout
==================

The cdac is drawn by ``layout/cdac.tcl`` in Magic from the PDK's
cap_mim_m3_1 generator, with 2 um by 2 um units. The active array has 16
columns and 8 rows at a pitch of 5.88 um by 3.60 um. The columns alternate
P N N P P N N P, so both sides share one centroid, and every group is
point-symmetric about the array centre. Groups 0 to 6 take column pairs c and
7 - c of their side. Groups 7, 8, 9 and the dummy unit take the two centre
columns. A ring of 52 dummy units with both plates on vss surrounds the
array. The top plates are met4 straps over each column, joined by met5 buses.
Each group's units join on a met2 track in each of its columns, which runs
only up to the group's highest unit there, and the tracks of a group join on
a met3 bus below the array that runs only as far as they do. A met4 drop
takes each bus to its pin on the bottom edge, so the drive's switches sit
under their group. No two neighbouring buses, and no two tracks 0.14 um
apart, move against each other in the same step (note "DAC bottom-plate
buses"). The cell is 104.6 um by 59.0 um.

.. image:: cdac_layout.png
   :alt: Drawn DAC array

The extracted capacitances below come from one Magic extraction of the array
drawn by the script of commit 74fee42 (``signoff extract signoff/cdac.toml
cdac``, capacitance only). The wiring
from a top plate to every net but its own bottom plates is 30.1 fF on top_p
and 29.0 fF on top_n, and the wiring from a top plate to its own bottom
plates adds 50.8 fF (P) and 51.6 fF (N) to the array. Each bottom-plate
figure counts every coupling of the net, to neighbouring bottom plates too.

.. list-table::
   :header-rows: 1

   * - Pins
     - Units
     - Extracted bottom-plate wiring (fF, P / N side)
   * - bp0 to bp6, bn0 to bn6
     - 8 each
     - 34.4 to 41.7 / 33.6 to 40.6
   * - bp7, bn7
     - 4
     - 27.0 / 30.5
   * - bp8, bn8
     - 2
     - 21.9 / 23.9
   * - bp9, bn9
     - 1
     - 10.7 / 10.5
   * - bp10, bn10 (dummy unit)
     - 1
     - 11.4 / 10.7

The array's own configuration (``signoff/cdac.toml``, kind analog) requires
zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS
match, and the top-plate parasitic of the array alone at every corner. In
the CI run of commit 088b5f8 the array alone measured 4.6 %,
3.9 % and 5.6 % at tt, ss_cold and ff_hot (extracted). The row of the
specification, with the SAR comparator's input stage on the extracted array,
is judged in the macro's configuration (section 6).

9 Real-number model
===================

The model (``model/foreflash_sar_model.sv``) is one SystemVerilog module with
the macro's pins, its inputs as reals. It runs the project's own adc_ctrl for
the frame, the trim mode and the raw bits, and models the analog core around
it. At the rising edge that starts c1 the SAR's DAC plates hold the input
plus the sampled noise, and flash comparator k holds the input as it was
at its own sampling instant, which is skewed from the SAR's. Comparator k
decides in c1 against its threshold at its trim code, with its noise. The
top-plate difference follows the charge share of every group on both sides
as hi, lo and dum set the bottom plates, referred to the ADC input through
the attenuation of array and parasitic. The SAR comparator decides in c2, c3
and c4 with its offset at its trim code and its noise. A decision whose delay
at its overdrive, interpolated in log overdrive, is longer than the time to
the register edge reaches the logic as the comparator's previous output,
because its SR latch holds while both latch outputs are low.

Every parameter comes from block runs that the chip bench makes at the same
corner and sample, and is written to a parameter file in that run's folder,
never shared between benches. The sources are listed below.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Parameters
     - Block run
   * - threshold of every comparator at every trim code
     - fixture searches in the trim-mode frame: at codes 16 and 24 without
       mismatch; at code 16 and at the code picked (code 24 for a
       comparator picked at 16) on a trimmed sample; piecewise linear in the
       code
   * - charge share of every group on both sides, array and top-plate
     - a 0.3 V step of each group's bottom plates through 50 ohm on the
       parasitic array as the netlist has it (extracted in CI), with the SAR
       comparator's input stage on the top plates (without the 10 fF
       top-plate route to the comparator)
   * - SAR comparator delay against overdrive, time to the register edge
     - the SAR comparator with its preamplifier, clkgen, the DAC and the
       kit buffers in the frame, overdrives of 0.1 to 100 mV at the ADC
       input (``benches/sar_delay.py``)
   * - comparator and sampled noise
     - estimates from .noise: each comparator's input pair at its deciding
       operating point over the band of its decision time, and the charge
       that the top plates keep when the resets open
   * - sampling instant of each flash comparator against the SAR's
     - the held deck (flash minus SAR held input at 0.15 V/ns)

The model's parameters at each corner without mismatch are summarised below,
from the parameter files of the chip bench's nominal runs in the CI run of
commit 088b5f8. Noise figures are estimates from .noise, not transient
noise.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Array capacitance a side (fF)
     - 622
     - 742
     - 517
   * - Top-plate parasitic with the SAR comparator input, worse side, without
       the 10 fF top-plate route to the comparator (%)
     - 12.0
     - 10.8
     - 13.6
   * - Comparator offsets at code 16 (mV)
     - -2.5 to 2.5
     - -6.5 to 5.5
     - -2.5 to 1.5
   * - Trim steps, codes 16 to 24 (mV a code)
     - 3.12 to 3.25
     - 3.25 to 3.50
     - 3.00 to 3.00
   * - SAR comparator delay at 0.1, 1 and 100 mV (ps)
     - 719, 696, 606
     - 1024, 995, 811
     - 583, 564, 496
   * - Time from the SAR fire edge to the register edge, less setup (ps)
     - 2276
     - 1972
     - 2342
   * - SAR comparator noise at the ADC input, rms (mV)
     - 0.433
     - 0.304
     - 0.573
   * - Flash comparator noise at the ADC input, rms (mV)
     - 0.531
     - 0.429
     - 0.653
   * - Sampled noise at the ADC input, rms (mV)
     - 0.103
     - 0.083
     - 0.125
   * - Flash sampling instants against the SAR's (ps)
     - -2.7 to 1.8
     - 6.5 to 15.0
     - 3.0 to 6.7

The chip bench runs the trim procedure on the model through the same
interface as on the fixture, with 16 frames a code, then a ramp of 64
conversions a code over the whole range (DNL from the code density, so one
hit is 1/64 LSB) and a coherent record of 4,096 conversions of
1,877 cycles (18.33 MHz) at -0.5 dBFS for the SNDR. The model_ramp row runs
the model with the SAR comparator's delay from one block run and ideal
parameters otherwise, seven inputs a code at least 1/8 LSB from every ideal
transition. The agree bench compares the model's T(24), T(32) and T(40) at
trim code 16 with the whole circuit's, both found by bisection, with the
model's noise and skews set to zero, because a transient has no noise and
its inputs are static through every sampling edge.

10 Logic
========

adc_ctrl (``rtl/adc_ctrl.sv``) holds the frame counter, the thermometer and
SAR registers, the DAC enables, the output register and the trim-mode mux.
The mode is taken once a frame, at the edge that starts c2, so a change of
trim_en inside a frame leaves that frame whole in one mode. Each DAC enable
is rebuilt every cycle from the frame state and the decisions, so that its
register drives only its pin, and each decision reaches the registers that
take it through one gate.

A self-checking testbench (``benches/logic_tb.sv``) runs adc_ctrl inside the
model with ideal parameters in Icarus. It applies the 64 code centres, both
ends of the range, inputs a quarter LSB either side of each flash threshold
and 300 seeded random inputs, checks dvalid and the DAC enables in every
cycle, checks trim mode with the raw bits and the DAC held at code 32, and
changes trim_en and rst_n in every cycle of a frame in both directions. A
second testbench fails on any output that is unknown after reset.

The stock OpenROAD flow (``flow/``) takes adc_ctrl through synthesis,
placement, clock tree and routing on sky130_fd_sc_hd with a 5.0 ns clock and
a 5 % derate, timed at ss_n40C_1v60 with maximum RC and ff_n40C_1v95 with
minimum RC. The SDC (``flow/adc_ctrl.sdc``) gives every analog-facing pin
its delay from the cycle budget with the reason beside it. After the clock
tree is built, a hook (``flow/cts_post.tcl``) moves the 23 registers of the
DAC enables, flash_en and sar_en onto the clock pin's net and repairs timing
again (section 3).

In the CI run of commit 5f85c26 the logic bench made 6639
checks with 0 failures, and the reset test found
0 unknown outputs. The flow routed with
0 violations, and its worst setup and hold
slacks over both views with the 5 % derate were 0.042
and 0.127 ns.
