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
0.3 ns later.

## 2 Results

The table below gives each row with the figure of the CI run of commit
69436c1 (`.ci/run` in a clean clone with an empty HOME, at tt, ss_cold and
ff_hot) unless the row says otherwise. Figures are from the schematic
(transistors with junction areas and wire loads from the floorplan sketch)
with the DAC array extracted from its drawn layout. The model is not built
yet. Rows not met or not built stand in `signoff/pending` with their
reasons.

| Row | Limit | Figure | Bench and corners | Source |
|---|---|---|---|---|
| function_tt, function | 0 wrong codes | 0, 0, 0 | staircase, tt, ss_cold, ff_hot | schematic, extracted array |
| frame | 0 wrong codes | 0 | frame, tt | schematic, extracted array |
| record | at most 1 code | 1 at tt after trim (aperture delay 124 ps); ss_cold and ff_hot not run in CI, see below | record, tt | schematic, extracted array |
| ripple | at most 1 code | 0, 0, 0 | ripple, tt, ss_cold, ff_hot | schematic, extracted array |
| power | at most 1.6 mW | 1.19 (vdd 0.85, vref 0.35) | power, tt | schematic, logic as kit cells |
| residual | at most 9 mV | 2.50 at sample 1, tt (offsets before trim up to 16.5 mV, trim steps 3.00 to 3.25 mV); the other 11 samples are not trimmed in CI, see below | chip, sample 1 at tt | schematic, extracted array |
| dac_parasitic | at most 20 % | 12.0, 10.8, 13.5 % (array alone 4.6, 3.9, 5.6 % in the array's own configuration) | parasitic, tt, ss_cold, ff_hot | extracted array, schematic SAR comparator |
| held (project) | at most 3 mV | 1.21, 1.91, 0.51 | held, tt, ss_cold, ff_hot | schematic, extracted array |
| sar_decisions (project) | at most 1 mV | 0.06, 0.06, 0.06 | sar_decisions, tt, ss_cold, ff_hot | schematic, extracted array |
| trim_ripple_sar (project) | at most 2 mV | 0.06, 0.06, 0.06 | trim_ripple_sar, tt, ss_cold, ff_hot | schematic, extracted array |
| trim_ripple_flash (project) | at most 2 mV | 0.38, 0.63, 0.38 | trim_ripple_flash, tt, ss_cold, ff_hot | schematic |
| dnl, missing_codes, sndr, agreement | | not built | chip, agree | model |
| logic_bench, logic_reset, flow rows | | not built | logic, flow | |

A fixture trim costs about two CPU-hours, so CI trims one mismatch sample
and converts the record at tt only. `make long_trims` runs the rest through
`signoff sim`. The runs made so far are below (the same design, nominal
devices for the record, mismatch samples 1 and 2 for the residual); samples
3 and 4 at ss_cold and ff_hot and samples 2 to 4 at tt have not been
trimmed.

| Row | Figure | Run |
|---|---|---|
| record | 0 at ss_cold, 1 at ff_hot (aperture delay 100 and 118 ps) | record, `make long_trims` |
| residual | 2.50 and 1.50 at ss_cold samples 1 and 2, 2.50 and 2.50 at ff_hot samples 1 and 2 (offsets before trim up to 20.5 mV) | chip, `make long_trims` |

The planted faults were both caught in that run: the bridge-band fault by
the frame row (4 wrong codes at tt) and the layout fault (one unit of group
8 entered as group 7) by LVS of the array's configuration.

The staircase bench's codes at typical are plotted below (staircase bench,
tt, trim codes 16, CI run of commit 69436c1, schematic with the extracted
array), made by `benches/plot_record.py` from the run's `staircase.txt`.

![Codes of the staircase bench at typical](doc/staircase_tt.png)

## 3 Set-up and use

Two commands do all the set-up. Both need the machine's ngspice, Icarus
Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`,
and the sign-off tool `signoff`, which this project needs and does not
contain.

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
| `benches/` | ngspice decks and command benches, the comparator fixture and the measurement code |
| `trim/` | The trim procedure for the production tester |
| `signoff/` | The macro's sign-off configuration, the drawn array's configuration, the locked limits and the pending list |
| `tests/` | Unit tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | The datasheet, the design review table, the crossed-corner runs and the notes on design failures |

## 5 CI time

The CI run of commit 69436c1 took 100 minutes on eight cores, with two
record trims of `make long_trims` and crossed-corner runs sharing the
machine for most of it. The project's CI took 79 minutes for commit 686210b.
A fixture trim at reltol 1e-4 costs about two CPU-hours (the chip bench's
trim and residual of sample 1 at tt took 133 CPU-minutes in that run, the
record bench's trim and record at tt 103), against the target of 15, so CI
trims one sample at tt and converts the record at tt only. A whole-circuit
cycle cost 5.2 CPU-seconds on a lightly loaded machine (frame bench at tt,
126 CPU-seconds for 24 cycles) and 11 under CI load (staircase bench, about
3,600 CPU-seconds for 320 cycles), against the target of 5. The 30-minute
aim is out of reach while the residual row is trimmed on transistors.
