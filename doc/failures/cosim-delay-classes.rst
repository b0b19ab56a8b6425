===========================================
Routed logic delays taken as one clock-to-Q
===========================================

1 Symptom
=========

With the co-simulation view of the logic given the routed adc_ctrl's delays
as one clock-to-Q for every output (the latest analog-facing arrival less
half a ramp, 1266 ps at the slow view), the frame bench read code 4 for the
code-5 centre at ss_cold (signoff sim of the frame bench at ss_cold,
schematic with the extracted array). The other three conversions were right,
and the same bench had read 0 wrong codes with the Liberty clock-to-Q of a
lone flip-flop (765 ps).

2 Cause
=======

The latest analog-facing outputs of the routed logic are flash_en, sar_en,
track and late, whose registers sit behind a two-level clock tree. d_cosim
has one delay for all outputs, so the DAC enables, which settle the DAC
before every SAR decision, were sent as late as those. The SAR comparator's
c4 decision then saw a DAC that had not settled.

flash_en came late in the routed logic itself. Its register sat behind the
tree, and its pin met the SDC's 0.5 ns before the falling edge (1.74 ns after
the rising edge at the slow view). But flash_en also opens tapc, which joins
the flash bottom plates to their taps, and the taps need most of the half
cycle to settle before the flash fires (note "Flash thresholds pulled by the
taps"). In a CI run of commit 84258f8, stopped before its end, the held
bench read 5.12 mV at ss_cold (comparator 2, -0.86 to -5.12 mV over the
seven), against 1.91 mV before, while the staircase still read no wrong
code. In the CI run of commit 5f85c26, with the fix below, it read 1.93 mV.

The same late arrival reached the raw and code pins. At the slow view they
settle up to about 2.5 ns after the clock edge, while the fixture's search
integrator read them from 2.0 ns and the whole-circuit benches read dout
2.6 ns after the edge.

3 Fix
=====

The registers of the DAC enables, flash_en and sar_en now hang on the clock
pin's net (note "DAC enables late at the slow corner"), and the SDC holds
flash_en and sar_en to the DAC enables' 1.3 ns. The co-simulation view sends every output after
the DAC enables' own delay and adds each later class's difference with a
buffer a pin: flash_en and sar_en, track and late on each edge, and the code
outputs (``design/adc_logic.sp``). The fixture's integrator window moved to
2.8 to 3.8 ns into c0, its raw reads to 3.5 ns, and the whole-circuit benches
read dout 3.6 ns after the edge. The SAR frame benches launch each logic
output with its own class's delay. With these delays the frame bench read
0 wrong codes at tt, ss_cold and ff_hot (signoff sim, schematic with the
extracted array).
