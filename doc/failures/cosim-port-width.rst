======================================
Co-simulation ports wider than 32 bits
======================================

1 Symptom
=========

The d_cosim view of adc_ctrl was first written with one 11-bit input vector
and one 40-bit output vector. With Icarus (simulation="ivlng") ngspice never
finished the transient. A shift register with one output vector ran normally
at 8 and 32 bits and hung at 33 bits.

2 Cause
=======

The Icarus shim of ngspice passes each port as a single VPI vector word of
32 bits. A wider port is not read correctly, and the simulation stops
advancing. ngspice gives no error message.

3 Fix
=====

The wrapper adc_ctrl_cosim keeps one 11-bit input vector and splits the 40
outputs into two vectors, pins_dac (25 bits) and pins_code (15 bits). Icarus
presents its ports in declaration order, so the d_cosim output list is the
first vector followed by the second, each from its MSB down. The reordering
that one vector avoids is Verilator's (vlnggen), which this view does not
use. The port mapping is exercised by the testbench logic_cosim, which reads
dout and dvalid through the whole chain.
