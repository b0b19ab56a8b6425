======================================
foreflash-sar design review findings
======================================

1 Findings
==========

The architecture was reviewed before any circuit was designed, by reading and
short arithmetic. Each finding below was fixed in the architecture, and each
is covered by a unit test or a bench of this repository. Identifiers R1 to R11
are kept for reference. A second review of the plan, by reading, added the
cases S1 and S2 (section 2). The review of the first whole circuit gave F1 to
F12 (section 3), and a reading of the plan as changed for them gave G1 to G5
(section 4). The review of the corners, model and logic work gave H1 to H10,
and a reading of the plan as changed for them J1 to J4 (section 5). Most of
those are not covered yet, and their rows say so.

The table lists each finding with its severity, its fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A noiseless readout is a clean 0/1 step. Every code is then 0.5 away
       from 0.5, so a rule of "nearest 0.5, tie to the lower code" returns
       code 0, about 48 mV off.
     - The procedure finds the single crossing and picks between the two
       codes beside it (nearer 0.5, tie to the lower code). A clean step is a
       valid readout.
     - ``tests/test_trim.py`` (clean steps falling and rising, each listed in
       both orders, ties in both orders); chip bench
   * - R2
     - serious
     - A fixture with one input per comparator puts each comparator at its
       own threshold, so its bottom plates draw no tap charge. In the whole
       circuit tap m gives C_eff (2 tap_m - 1.2 V) each frame, which moves
       comparators 1 and 7 by 6 to 8 mV.
     - Four fixture inputs, one per pair of comparators that share taps
       (k and 8 - k, comparator 4 with the SAR comparator), each with its own
       samplers, in two passes.
     - ``benches/fixture.py``; chip bench at every corner and the record
       bench at tt in CI, the other samples and corners by ``make
       long_trims``; the agree bench at tt, which sets T(24), T(32) and
       T(40) of the whole circuit against the model built from the fixture's
       thresholds
   * - R3
     - moderate
     - At a 2 mV step a 5-bit trim reaches only -32/+30 mV from code 16, so
       about 0.2 % of comparators have no crossing.
     - Trim step of 2.7 to 4 mV at every corner.
     - chip bench prints the step of every comparator at every corner and
       sample (``step_N_mv``)
   * - R4
     - serious
     - phi_se = track and not clk releases the top plates in the high half
       of c0 while the bottom plates slew to the new input, leaving about
       73 mV of memory.
     - phi_se = track and not (clk and late), with late launched on the
       falling edge in c0.
     - ``benches/clkgen.sp``; record bench at tt in CI, at ss_cold and
       ff_hot by ``make long_trims``
   * - R5
     - serious
     - An adc_bridge with a band between in_low and in_high makes a 100 ps
       clock edge pass through an unknown state, which Icarus takes as a
       second clock edge.
     - Every adc_bridge has in_low = in_high = 0.9 V.
     - staircase bench (row function_tt); planted fault
       ``tests/faults/bridge_band.patch``
   * - R6
     - serious
     - With 6 samples at 3 corners and faults on sampled rows, CI needs
       about 72 minutes on eight cores.
     - 4 samples at each of the three corners, SNDR rows without mismatch,
       faults on rows without samples, searches of one frame a step.
     - CI time recorded in the README for every landing
   * - R7
     - moderate
     - The sampling instant trails the raw clock edge by 0.2 to 0.35 ns, so
       a record bench that takes the ideal code at the raw edge reads samples
       near zero crossings 2 codes off at ss_cold.
     - Benches take the ideal code at the measured phi_se crossing.
     - ``benches/measures.py`` (``conversions``) with its tests; record bench
   * - R8
     - moderate
     - dvalid defined as high when dout changes gives no strobe at a steady
       input.
     - dvalid is high for one cycle in every frame.
     - ripple bench (24 conversions at a steady input)
   * - R9
     - moderate
     - 10 ps of RC mismatch and 10 ps of instant skew at 0.15 V/ns already
       give 3 mV, against a 2 mV budget line.
     - Budget line of 3 mV, fixed terms 13 mV.
     - ``benches/sampler.sp``; record bench
   * - R10
     - moderate
     - With 30 to 53 registers at about 9 uW each, the logic needs 280 to
       490 uW against 170 uW in the power split.
     - Logic budget of 350 uW, registers that change once a frame held by
       an enable.
     - power bench, with the logic as kit-cell transistors
   * - R11
     - moderate
     - At ss and -40 C the clock buffer, register and output buffer take
       1.0 to 1.2 ns, and a d_cosim bridge with a short delay would hide it.
     - 1.3 ns from the edge to the DAC switched. The output bridges carry
       the kit's dfxtp_1 clock-to-Q of each corner.
     - staircase bench at ss_cold; the flow's slack rows, whose routed
       delays the bridges now carry by class at each corner; record bench at
       ss_cold by ``make long_trims``, which stopped on its aperture step
       (note "SAR top plates still settling at ss_cold")

2 Cases of the second review
============================

A second reading of the plan raised the two cases below. Each is kept with
its status.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Nothing checks the logic's timing to and from the analog blocks. At
       the slow corner the SAR decision reaches the logic near 4.3 ns into
       the cycle, so 1 ns of routing from that pin loses the bit, while a
       flow given only a 5 ns clock and a derate still passes. d_cosim runs
       zero-delay logic, and the gate view runs at typical only.
     - The flow script constrains every analog-facing pin with input and
       output delays from the cycle budget, the half-cycle enables and late
       included (``flow/adc_ctrl.sdc``). The routed logic first missed the
       DAC enables' 1.3 ns by 0.36 ns at the slow view. The enable registers
       now hang on the clock pin's net ahead of the clock tree, and the
       decisions reach their registers through one gate (note "DAC enables
       late at the slow corner"). The d_cosim bridge delays are taken class
       by class from the routed netlist at each corner.
     - flow rows (flow_setup, flow_hold, flow_route, flow_period,
       flow_derate); the whole-circuit rows run on the routed delays
   * - S2
     - moderate
     - Ripple at 25 MHz has an edge every 20 ns, four clock cycles, so every
       edge falls at the same point of the cycle. With edges that end before
       a comparator fires, and a circuit without mismatch, the ripple bench
       cannot fail.
     - The ripple bench moves the ripple 1 ns later after each group of five
       conversions, so its edges visit every nanosecond of the cycle (F6).
       The bench runs on the nominal circuit at trim codes 16, because the
       ripple row has no samples.
     - ripple row at every corner

3 Findings on the first cut
===========================

The first whole circuit was reviewed after it converted, by reading its
netlists, benches, documents and sign-off set-up and by short runs that saved
the SAR comparator's internal nodes. The findings F1 to F12 are listed below
with the fix made and the test or run that now covers each. Every row and
bench named here is in the macro's configuration unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The SAR comparator's fixture sweep was not monotonic near code 16
       (tt, sample 1: ones to code 11, then 0110111 over codes 12 to 18), so
       the trim procedure refused it and no residual was measured.
     - Measured first (note "SAR trim not monotonic at code 16"): the
       readout came mostly from the simulator's default reltol of 1e-3,
       helped by a comparator that hung near balance (preamplifier gain 1.3,
       trim pfets on the latch nodes) and an SR latch that loaded the latch
       unequally. Every threshold bench and the fixture now run at reltol
       1e-4, the trim moved to vref-stepped MIM units on the top plates, the
       preamplifier has a gain of 2.3, and the SR latch sits behind matched
       inverters.
     - chip bench at every corner and sample (residual row); the failing
       readout shapes as garbled cases of ``tests/test_trim.py``
   * - F2
     - serious
     - The fixture ran another frame than the whole circuit: the clock
       stopped after c2, the SAR comparator fired once, decisions were read
       at other instants than the logic registers them, comparator outputs
       drove no load and the enables launched early at ss.
     - The fixture runs the logic itself through d_cosim in trim mode, so
       every frame has five cycles, the SAR comparator fires in c2, c3 and
       c4, decisions are read from the raw pins after the logic registers
       them, and the enables come from the logic with the Liberty
       clock-to-output of each register. Every comparator drives a kit
       buffer in the fixture and in adc_core, for both views of the logic.
     - chip and record benches; ``tests/test_fixture.py``
   * - F3
     - serious
     - The SAR trim units were made with m, so copies shared one mismatch
       draw.
     - Every matched device is its own instance, in every block.
     - ``tests/test_netlists.py`` (no m in the sampler, comparators, array
       and DAC drivers); chip bench on every sample
   * - F4
     - serious
     - The flash and the SAR might not hold the same sample: reset switches
       not sized to their plates, no phi_se wire, and a sampler bench with
       ideal top plates.
     - Sampler switches sized to their measured plate capacitance, the
       flash reset switches widened to the SAR's width times the ratio of
       the plates, phi_se and vcm_t as distributed wires.
     - held row at every corner
   * - F5
     - serious
     - The SAR preamplifier woke at c2, so the c2 decision that sets the
       trim had another threshold than the c3 and c4 decisions.
     - The preamplifier's bias is settled before c2.
     - sar_decisions row at every corner
   * - F6
     - serious
     - The ripple bench held 0 V, flash comparator 4's own threshold, and
       its ripple edges fell at one phase of the cycle.
     - Input at the code-32 centre, 25 conversions in five groups, the
       ripple delayed by 1 ns after each group so that its edges visit every
       nanosecond of the cycle.
     - ripple row at every corner
   * - F7
     - serious
     - dac_parasitic was met on a schematic with a guessed top-plate wire.
     - The array is drawn (layout/cdac.tcl) and extracted. Every bench of
       the macro simulates the extracted array, and the array has its own
       configuration of kind analog.
     - dac_parasitic row of the macro (extracted array with the SAR
       comparator's input stage); dac_parasitic row of the array's
       configuration (array alone), with DRC, LVS and a planted layout fault
   * - F8
     - moderate
     - The flash trim drew its charge from the trim pins, so a pin driven
       from the rippling supply moved the correction.
     - Trim pins are logic inputs only, buffered in each comparator.
     - trim_ripple_flash and trim_ripple_sar rows
   * - F9
     - moderate
     - Only the cdac carried wire loads.
     - Every net that leaves a block carries a wire from a floorplan sketch
       (design/wires.py writes design/wires.sp), used by adc_core and by the
       fixture. The flash switches sit beside their comparators, because
       long flash plate routes pulled the untrimmed outer thresholds past
       half an LSB. The taps' own pull at the decision, which the wires and
       the trim's tapc load made visible, is mended in the ladder and in
       tapc's driver (note "Flash thresholds pulled by the taps").
     - the datasheet's wire-load table; frame, held and staircase benches
       at every corner
   * - F10
     - moderate
     - The documents claimed coverage that was not run.
     - Every figure names the run that made it, or says not run.
     - reading the documents at each review
   * - F11
     - serious
     - A whole-circuit cycle cost about 6 CPU-s and a fixture trim about
       30 CPU-minutes, so CI could not trim every sample.
     - Every bench prints its CPU seconds, and the bridge-band fault moved to
       the four-conversion frame row. No cheaper simulator setting was kept
       for the fixture: each one tried moved a threshold by more than 0.2 mV
       against a reference run.
     - CPU seconds printed by every bench; CI time in the README
   * - F12
     - serious
     - The record bench took ideal codes at phi_se's half-supply crossing,
       later than the held sample.
     - The record bench finds each conversion's held input from the SAR's
       top-plate difference at its c2, c3 and c4 trip levels, finds the
       instant where the input had that value, prints the median delay from
       the clock pin as the aperture delay, and takes ideal codes there.
     - record bench at tt in CI and at ss_cold and ff_hot by ``make
       long_trims`` (stopped on its aperture step at ss_cold);
       ``tests/test_measures.py``

4 Findings on the changed plan
==============================

The plan as changed for F1 to F11 was read once more. Its findings G1 to G5
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - moderate
     - 15 steps of 2.7 mV do not cover four sigma of random offset plus a
       systematic tap shift.
     - The reach must cover the measured systematic offset plus four sigma.
     - chip bench (offset and step of every comparator on every sample);
       the comparator block benches' reach at every corner
   * - G2
     - serious
     - A trim of about 96 five-cycle frames costs about 36 CPU-minutes, so
       the first CI targets were out of reach.
     - CI target of 90 minutes with every sample trimmed; the 30-minute aim
       is out of reach while the residual row is trimmed on transistors.
     - CPU seconds printed by every bench; CI time in the README
   * - G3
     - serious
     - Trim inverters on vdd still take the correction from the rippling
       supply.
     - Each trim correction is a charge set by vref and capacitor ratios.
     - trim_ripple_flash and trim_ripple_sar rows
   * - G4
     - moderate
     - A trim_ripple search under 25 MHz ripple converges on no threshold,
       and the model fault had no row to aim at.
     - trim_ripple holds vdd 25 mV above and below its value. The
       model_ramp row comes with the model.
     - trim_ripple rows; model_ramp row at tt, the target of the planted SAR
       latch fault
   * - G5
     - serious
     - A lumped wire capacitance on phi_se shows no skew between the eight
       top-plate switches.
     - phi_se and vcm_t are distributed RC lines on met3, each comparator
       tapping its own place.
     - held row

5 Findings on the corners, model and logic work
===============================================

The work after the first cut was reviewed once it had landed, and the plan
as changed for its findings H1 to H10 was read again (J1 to J4). Only H4 is
covered so far. The other rows say what exists.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - serious
     - The residual, DNL and missing-code rows print a figure for 1 of their
       12 corner-and-sample runs in CI, and the record for 1 of 3 corners,
       because a fixture trim costs 100 to 120 CPU-minutes.
     - A windowed code search after the code-16 search, a residual search
       over plus and minus 4 mV, and a trim structure chosen by a measured
       pass.
     - Not covered yet. CI trims sample 1 at tt, and the residual, dnl,
       missing_codes and record rows stand in ``signoff/pending``.
   * - H2
     - serious
     - A trim deck cut down from the fixture draws other mismatch than the
       fixture, and decks of one structure would give every flash comparator
       of a sample the same draw.
     - Each deck sets its own seed from the sample's seed and the
       comparator's number.
     - Not covered yet. No cut-down trim deck exists, and the fixture draws a
       sample as one deck.
   * - H3
     - serious
     - A deck with guessed loads in place of the left-out blocks measured
       vcm_t 20 to 40 mV higher than the fixture and tapc 0.3 ns later.
     - Shared nets keep their real loads, and the agree bench bisects all
       seven flash boundaries at the trimmed codes, with a 1 mV row.
     - Not covered yet. No cut-down deck exists, and the agree bench bisects
       three transitions at code 16.
   * - H4
     - serious
     - At ss_cold the drawn array settled in 1547 ps against 900, from
       full-width bottom-plate buses of 30 to 40 fF a net behind small vref
       switches.
     - Buses only as long as their group's units, no neighbours that swing
       against each other in one step, the drive's LSB switches and the
       sampler's switches sized to the drawn plates.
     - dac_settle row at every corner on the extracted array (461, 708 and
       378 ps at tt, ss_cold and ff_hot in the CI run of commit 74fee42); the
       four crossings in the crossed-corner note, section 6. The record at
       ss_cold does not run in CI. Outside CI, on commit 74fee42, it read
       max_code_error 1 (datasheet section 6).
   * - H5
     - serious
     - A sweep pass split into two transients read other codes than the whole
       pass, and vcm_t was still rising about 0.25 mV a frame ten frames
       after the operating point.
     - The wake-up of vcm_t and the taps measured from the operating point
       and from a supply step at every corner, and every search in a fresh
       transient started settled.
     - Not covered yet.
   * - H6
     - moderate
     - The trim step of comparator 6 at ss_cold sample 3 read 1.0 mV, which
       resolution cannot account for.
     - A bench that reads every comparator's step over its whole range, and
       steps from searches at least four codes apart.
     - Not covered yet. ``trim_step_flash`` in ``signoff/pending``.
   * - H7
     - moderate
     - Documents claim coverage that CI does not give, and chip.fixture_trim,
       record.analyse and post.py have no unit tests.
     - Every cited run exists and is named by commit, and the measurement
       functions get tests with known answers.
     - Partly. Rows from H1 on name what exists and what does not. The rows
       of sections 1 to 4 were not read again against CI, and the three
       functions have no unit tests yet.
   * - H8
     - moderate
     - A newcomer's ``make run`` takes about an hour, and CI would need about
       six hours on a two-core machine.
     - Cheap trims, ``make run`` in 20 minutes or less on eight cores.
     - Not covered yet.
   * - H9
     - serious
     - A note measured 14.5 to 15.9 mV of decision memory in the flash
       comparator. This review measured 0.05 mV or less on the present design
       at reltol 1e-5.
     - The memory rows at every corner, at a tolerance that resolves them.
     - Not covered yet. No memory_flash or memory_sar bench exists.
   * - H10
     - serious
     - At the benches' reltol 1e-4 two code-16 searches that differ only in
       their start ended 1.2 mV apart.
     - Every row whose bar is 2 mV or less runs at a tolerance whose own band
       is a fifth of the bar or less.
     - Not covered yet. No bench has its band measured.
   * - J1
     - serious
     - Decks of one comparator each must keep the tap partner, so they cost
       more than the plan priced, and a sample's trim comes to 39 to 81
       CPU-minutes.
     - Costs priced again, with frames as the first lever and the structure
       chosen by a measured pass.
     - Not covered yet.
   * - J2
     - serious
     - At CI's load the runs with no trim alone take more than a two-core
       machine holds within CI's 120 minutes.
     - Stated as an open item of the project, and a CI over 105 minutes on
       eight cores is not submitted.
     - Not covered yet. The README gives the CI time on eight cores only.
   * - J3
     - serious
     - The windowed search's safeguard was false: the codes beside a crossing
       bracket the target, so a small residual does not show a wrong window.
     - A pick whose searched residual contradicts its window is refused, and
       the full sweep stays as a make target.
     - Not covered yet. No windowed search exists, and the trim uses the full
       sweep.
   * - J4
     - serious
     - A match row of code-16 thresholds to 0.5 mV cannot hold, and code 16
       injects no net trim charge.
     - The agree bench's seven boundaries at the trimmed codes to 1/8 mV,
       with a 1 mV row.
     - Not covered yet. No agree_mv row exists.
