# foreflash-sar

foreflash-sar is a 6-bit, 40 MS/s flash-assisted SAR ADC hard macro for the
baseband of a SKY130 radio receiver. Matched bootstrapped bottom-plate
switches sample the flash and the SAR at one clock edge. In the next cycle a
3-bit flash takes the three MSBs, and its thermometer code drives seven equal
eight-unit groups of a differential 64-unit MIM capacitor DAC directly, so no
residue is formed. A preamplified StrongARM comparator then resolves the
three LSBs. One conversion takes five cycles of a 200 MHz clock. Full scale is
2.4 V differential (one LSB is 37.5 mV) with a 1.2 V reference, and the supply
is 1.71 to 1.89 V from -40 to 85 C.

Every comparator has a 5-bit capacitive offset trim whose code is a pin. A
trim mode shows each raw comparator decision at the outputs, and a Python
procedure (`trim/`) lets a production tester null every offset. The control
logic is synthesisable SystemVerilog on sky130_fd_sc_hd, simulated inside
ngspice through d_cosim.

## 1 Block diagram

```
 vref ─────────► ref_ladder ──► taps t1..t7, vcm_t
                                    │
 vinp, vinn ──► sampler x2 ─┬──► flash_comp x7 ──► thermometer ──┐
               (bootstrap)  │    (SC, StrongARM, trim)           │
                            └──► cdac (2 x 64 units) ◄── cdac_drive ◄── adc_ctrl ──► dout[5:0]
                                     │ top plates                        │  (SystemVerilog,  dvalid
                                     └──► sar_comp ──► decision ─────────┘   d_cosim)        raw[7:0]
                                          (preamp, StrongARM, trim)
 clk ──► clkgen ──► phi_se, samp, tapc, fire_f, fire_s
 trim0..trim7[4:0] ──► comparators
```

The sampling instant is the fall of phi_se = track and not (clk and late),
one kit gate after the received clock edge, on one net to the top-plate
switches of all eight comparators. The bottom-plate switches open about
0.3 ns later. Each input, vinp and vinn, must be driven from 10 ohm or
less. From 50 ohm a near-Nyquist record at ss_cold can fail the one-code
row.

## 2 Results

The table below gives every row of the specification and of the project
with the figure of the CI run of commit 088b5f8 (`.ci/run` in a clean clone
with an empty HOME, at tt, ss_cold and ff_hot as each row asks). Transistor
figures are from the schematic (junction areas, wire loads from the
floorplan sketch) with the DAC array extracted from its drawn layout and the
logic's delays from its routed netlist. Model figures come from the
real-number model with its parameters from block runs in the same bench run.
Rows not met or not run stand in `signoff/pending` with their reasons.

| Row | Limit | Figure (tt, ss_cold, ff_hot) | Bench | Source |
|---|---|---|---|---|
| function_tt, function | 0 wrong codes | 0, 0, 0 | staircase | transistors |
| record | at most 1 code | 1 at tt (aperture delay 128 ps); not run at ss_cold and ff_hot in CI; from 50 ohm a side, as the bench drives the input, a record at ss_cold can fail (section 1) | record | transistors |
| ripple | at most 1 code | 0, 0, 0 | ripple | transistors |
| power | at most 1.6 mW | 1.246 at tt (vdd 0.906, vref 0.340), with the kit cells as schematic netlists, which carry no junction areas or wiring, so the figure is low; routing is not included | power | transistors, logic as kit cells |
| residual | at most 9 mV | 2.50 at sample 1, tt (offsets before trim up to 15.5 mV, steps 3.00 to 3.50 mV); the other 11 samples are not trimmed in CI | chip | transistors |
| dnl | at most 0.5 LSB | 0.062 at sample 1, tt; 0.125, 0.094, 0.078 without mismatch | chip | model |
| missing_codes | 0 | 0 at sample 1, tt; 0, 0, 0 without mismatch | chip | model |
| sndr (stretch 36 dB) | at least 34 dB | 37.17, 37.18, 37.17 | chip | model, noise estimated from .noise |
| agreement | at most 0.25 LSB | 0.0001 at tt (found to 0.5 mV, 0.013 LSB) | agree | model against transistors |
| dac_parasitic | at most 20 % | 12.0, 10.8, 13.5 (without the 10 fF top-plate route to the comparator) | parasitic | extracted array, schematic SAR comparator |
| logic_bench, logic_reset | 0, 0 | 0 failures in 6639 checks, 0 unknown outputs | logic | model and RTL in Icarus |
| flow rows | 0 violations, slack at least 0, 5 ns, 5 % | 0 violations, setup 0.042 ns, hold 0.127 ns, 5.0 ns, 5 % | flow | routed and extracted adc_ctrl |
| frame (project) | 0 wrong codes | 0 at tt | frame | transistors |
| held (project) | at most 3 mV | 0.40, 2.25, 1.00 | held | transistors |
| dac_settle (project) | at most 900 ps | 461, 708, 378 | dac_settle | transistors, extracted array |
| sar_decisions (project) | at most 1 mV | 0.06, 0.06, 0.06 | sar_decisions | transistors |
| trim_ripple_sar (project) | at most 2 mV | 0.06, 0.06, 0.06 | trim_ripple_sar | transistors |
| trim_ripple_flash (project) | at most 2 mV | 0.13, 0.63, 0.62 | trim_ripple_flash | transistors |
| model_ramp (project) | 0 wrong codes | 0 at tt | model_ramp | model, SAR delay from transistors |

A fixture trim costs about two CPU-hours, so CI trims one mismatch sample
and converts the record at tt only. `make long_trims` runs the rest through
`signoff sim`, outside CI. The table below lists the chip bench's runs of
that kind on the design of commit 5f85c26: the chip bench with
`FOREFLASH_TRIM_ALL=1` on that CI run's header and netlist of each sample,
with the bench code of commit db2174a (schematic, extracted array, routed
logic delays). That design had the DAC's full-width bottom-plate buses and
the earlier drive and sampler switches (note "DAC bottom-plate buses"), and
these runs have not been repeated on the present design. Residual, offsets and steps are transistor figures, and DNL
and missing codes come from the model built in the same run.

| Run | Residual (mV) | Largest offset before trim (mV) | Trim steps (mV) | DNL (model, LSB) | Missing codes (model) |
|---|---|---|---|---|---|
| chip, tt sample 2 | 3.50 | 12.5 | 3.00 to 3.33 | 0.125 | 0 |
| chip, tt sample 3 | 3.50 | 21.5 | 3.00 to 3.50 | 0.078 | 0 |
| chip, tt sample 4 | 3.50 | 23.5 | 3.00 to 4.00 | 0.078 | 0 |
| chip, ss_cold sample 3 | 2.50 | 25.5 | 1.00 to 3.50 | none, see below | none |
| chip, ss_cold sample 4 | 3.50 | 18.5 | 3.00 to 4.00 | 0.094 | 0 |
| chip, ff_hot sample 3 | 2.50 | 18.5 | 2.98 to 3.00 | 0.047 | 0 |

The record converted at ff_hot with max_code_error 1 (aperture delay
117 ps). At ss_cold it converted and then stopped in its aperture step,
because the SAR's top plates were still settling when they were read (note
"SAR top plates still settling at ss_cold"), so it gave no figure. The
array and drive of commit 74fee42 settle within the dac_settle row at every
corner, and on that design a record at ss_cold outside CI read
max_code_error 1 with an aperture delay of 89.9 ps (schematic, extracted
array, trim codes 16, 17, 17, 15, 14, 14, 15 and 15 from the fixture). Its
whole-circuit run passed the bench's 40-minute limit while it was held at
the lowest priority beside a CI run, so the same deck was run again alone
and read by the bench's own analysis. Samples
1 and 2 at ss_cold and ff_hot were trimmed on commit 69436c1, before the
routed logic delays (2.50, 1.50, 2.50 and 2.50 mV), and ff_hot sample 4 has
not been trimmed. The step of 1.00 mV at ss_cold sample 3 is comparator 6
between codes 16 and 15, from two searches that are each known to 0.5 mV
(`trim_step_flash` in `signoff/pending`). The model part of ss_cold sample 3
stopped when its held deck ran past its 20-minute limit, because the run was
held at the lowest priority beside a CI run, so that sample has no DNL.

CI plants four faults, each a patch applied to a copy: the input bridges
given a band (caught by the frame row), one unit of group 8 entered as group
7 in the layout script (caught by LVS of the array's configuration), the SAR
latch's cross-coupled PMOS pair entered ten times too long (caught by the
model_ramp row through the model) and the second SAR bit registered one
cycle late in adc_ctrl (caught by the logic bench).

The staircase bench's codes at typical are plotted below (staircase bench,
tt, trim codes 16, CI run of commit 69436c1, schematic with the extracted
array), made by `benches/plot_record.py` from the run's `staircase.txt`. The
datasheet holds the model's DNL and spectrum, a trim
sweep and the drawn array.

![Codes of the staircase bench at typical](doc/staircase_tt.png)

## 3 Set-up and use

Two commands do all the set-up. Both need the machine's ngspice, Icarus
Verilog, Yosys, Magic, Netgen, KLayout, the OpenROAD flow scripts under
`$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT`, and the sign-off tool
`signoff`, which this project needs and does not contain.

| Command | What it does |
|---|---|
| `make run` | Builds the logic and the array layout, trims every comparator on the transistor fixture at typical, converts 24 samples of an 18.33 MHz tone on the whole circuit and writes `build/run/record.png` (about an hour on one core) |
| `make long_trims` | Runs that CI cannot afford, through `signoff sim`: the fixture trim and residual of every mismatch sample at every corner, and the trimmed record at every corner (`CORNERS` and `SAMPLES` narrow it; about two CPU-hours a trim) |
| `make test` | What CI runs: the unit tests, then `signoff run` on every configuration in `signoff/` (the drawn array's, then the macro's), then prints `signoff/pending` |

`.ci/run` installs the packages that the tests use and then calls
`make test`. numpy is not pinned in `requirements.txt`, because the machine's
EDA environment provides it and a pin made pip replace the copy that the
sign-off tool imports.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason. The limits in
`signoff/foreflash_sar.limits.toml` are the specification's and are never
edited here.

## 4 Repository

The repository keeps one block a file.

| Folder | Contents |
|---|---|
| `design/` | Hand-written SPICE of every block, the wire loads of the floorplan sketch (`wires.sp`, written by `wires.py`), `adc_core`, the two top views `foreflash_sar` (logic through d_cosim) and `foreflash_sar_gates` (logic as kit cells) |
| `layout/` | The Magic script that draws the DAC array, and the script that plots it |
| `rtl/` | `adc_ctrl.sv`, its d_cosim wrapper, the Yosys script and the kit-cell netlist writer |
| `model/` | The real-number SystemVerilog model of the macro and its Icarus testbench |
| `flow/` | The settings, SDC and hooks of the stock OpenROAD flow for adc_ctrl |
| `benches/` | ngspice decks and command benches, the comparator fixture, the model's driver and block runs, the logic's testbenches and the measurement code |
| `trim/` | The trim procedure for the production tester |
| `signoff/` | The macro's sign-off configuration, the drawn array's configuration, the locked limits and the pending list |
| `tests/` | Unit tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | The datasheet, the design review table, the crossed-corner runs and the notes on design failures |

## 5 CI time

The CI run of commit 088b5f8 took 75 minutes 55 seconds on eight cores,
with one whole-circuit record run outside CI beside it at the lowest
priority, and the run of commit 74fee42 77 minutes 28 seconds, with a
fixture trim beside it in the same way. The run of commit 9f0464b, on the
design before the DAC's buses and switches changed, took 65 minutes 52
seconds with nothing else running. No run of the present design was made
with nothing beside it, so the share of the ten minutes that the design
itself adds is not known.
A fixture trim at reltol 1e-4 costs about two CPU-hours against the target
of 15 CPU-minutes. Six attempts are recorded in the note "Comparator
thresholds set by the tolerance", and a trim cannot cost less than about
50 CPU-minutes with this fixture, because its two sweeps take 64 frames of
about 46 CPU-seconds each. CI therefore trims one mismatch sample at tt and
converts the record at tt only, and the other samples and corners are
trimmed by `make long_trims` (section 2). The chip bench's nominal runs
search every threshold at two codes for the model (about 45 CPU-minutes
each), and the agree bench searches them at code 16 beside its
whole-circuit bisection. A whole-circuit cycle cost 5.2 CPU-seconds on a
lightly loaded machine (frame bench at tt, 126 CPU-seconds for 24 cycles,
commit 69436c1) and about 10 under CI load (staircase bench at tt, about
3,100 CPU-seconds for 325 cycles, CI run of commit 5f85c26), against the
target of 5. The 30-minute aim is out of reach while the residual row is
trimmed on transistors.
