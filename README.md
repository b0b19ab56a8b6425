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

The table below gives each row of the specification with the figure of the
first CI run of this version (sign-off run of every bench at tt, ss_cold and
ff_hot). Every figure comes from the schematic (transistors with junction
areas and estimated wire loads); no layout is drawn yet and the model is not
built yet. Rows not met or not built stand in `signoff/pending` with their
reasons.

| Row | Limit | Figure | Bench and corners | Source |
|---|---|---|---|---|
| function_tt | 0 wrong codes | 0 | staircase, tt | schematic |
| function | 0 wrong codes | 0, 0, 0 | staircase, tt, ss_cold, ff_hot | schematic |
| record | at most 1 code | 1 at tt; no record at ss_cold and ff_hot (SAR trim readout refused) | record, tt, ss_cold, ff_hot | schematic |
| ripple | at most 1 code | 1, 1, 1 | ripple, tt, ss_cold, ff_hot | schematic |
| power | at most 1.6 mW | 0.90 (vdd 0.74, vref 0.16) | power, tt | schematic, logic as kit cells |
| residual | at most 9 mV | not measured (SAR trim readout refused) | chip, sample 1 at each corner | schematic |
| dac_parasitic | at most 20 % | 8.8, 7.3, 10.7 % | parasitic, tt, ss_cold, ff_hot | schematic (the row asks for the extracted layout) |
| dnl, missing_codes, sndr, agreement | | not built | chip, agree | model |
| logic_bench, logic_reset, flow rows | | not built | logic, flow | |

The staircase bench's codes at typical are plotted below (staircase bench,
tt, trim codes 16, schematic).

![Codes of the staircase bench at typical](doc/staircase_tt.png)

The power figure is computed from the average supply currents that the power
bench measured in that run (413 uA from vdd and 130 uA from vref at 1.8 V and
1.2 V). The run's own post step found no table, because the deck's echo line
could not print a vector element. With the deck mended, a rerun of the power
bench alone at typical (`signoff sim`, schematic) printed 0.8998 mW.

## 3 Set-up and use

Two commands do all the set-up. Both need the machine's ngspice, Icarus
Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`,
and the sign-off tool `signoff`, which this project needs and does not
contain.

| Command | What it does |
|---|---|
| `make run` | Builds the logic and the array layout, trims every comparator on the transistor fixture at typical, converts 24 samples of an 18.33 MHz tone on the whole circuit and writes `build/run/record.png` (about an hour on one core) |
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

The first CI run of this version (`.ci/run` in a clean clone with an empty
HOME) took 94 minutes on eight cores: 58 minutes for the spec rows and 36 for
the planted fault, which reruns the staircase bench at typical. That is inside
the limit of 120 minutes but far beyond the aim of 30, because a whole-circuit transient costs
about 7 CPU-seconds a clock cycle (about 1,000 MOSFETs) and the comparator
fixture about 3, against the 1.3 s of the original estimate. The staircase
bench takes about 40 CPU-minutes a corner, the power bench about 25,
and a fixture trim of one mismatch sample about 30 (its two sweep
transients took about 12 each). CI therefore trims only
the first mismatch sample at each corner.
