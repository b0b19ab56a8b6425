# ==============================================================================
# fixture.py    Comparator trim fixture on transistors
# ==============================================================================
"""The trim target on transistors: the comparator fixture in ngspice.

The fixture holds the real ladder, the seven flash comparators, the SAR
comparator with the DAC, the clock generator, the kit buffers and the logic
itself through d_cosim, run in trim mode, so every frame is the whole
circuit's trim-mode frame: five clock cycles, the DAC held at code 32 from
c2 to c4, the SAR comparator firing in c2, c3 and c4, and every decision
registered by the logic and read from the raw pins. Four differential
inputs, each with its own pair of samplers, feed the comparator pairs that
draw on the same taps (1 and 7, 2 and 6, 3 and 5, 4 and the SAR
comparator), so every tap carries the charge it carries in the whole
circuit. Comparators 1 to 4 and the SAR comparator are swept in one pass,
5 to 7 in a second.
"""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from deck import expand, frame_pwl, signoff_setting
from model_blocks import BlockError, run_deck
from trim import GarbledReadout, threshold_target_mv
from trim.procedure import CENTRE_CODE

# ------------------------------------------------------------------ timing
# Rising clock edges cross half supply at 2.5 ns + k x 5 ns. The logic leaves
# reset at RESET_NS, and frame f starts with c0 at FIRST_FRAME_NS + 25 ns f.
PERIOD_NS = 5.0
FRAME_NS = 25.0
FIRST_FRAME_NS = 17.5
RESET_NS = 8.75
EDGE_NS = 0.1
SEARCH_SPAN_MV = 128.0
SEARCH_STEPS = 7

# The raw pins show frame f's decisions from the c0 edge of frame f + 1, after
# the clock tree, the register and the output buffer, up to about 2.5 ns at
# ss_cold with the routed logic's delays. Trim codes and input levels change
# 1 ns into c0, a bisection step is integrated from 2.8 ns to 3.8 ns, and
# every input has 1.2 ns, over ten time constants of its source and
# sampler, left to settle before the sampling edge that starts c1.
LEVEL_NS = 1.0

# A flash comparator's trim units charge to vref between tapc's fall in c2
# and the next sampling edge, so its code changes 1 ns after the c2 edge of
# the frame before, once that frame's flash decision is registered. The SAR
# comparator's trim steps in c2 of its own frame, so its code changes in c0.
FLASH_CODE_NS = -FRAME_NS + 2 * PERIOD_NS + 1.0
READ_NS = 3.5
WINDOW_NS = 2.8
WINDOW_WIDTH_NS = 1.0
SETTLE_READ_NS = WINDOW_NS + WINDOW_WIDTH_NS + 0.5

INPUTS = "abcd"
INPUT_OF = {0: "a", 6: "a", 1: "b", 5: "b", 2: "c", 4: "c", 3: "d", 7: "d"}

# Comparators 4 and the SAR comparator share input d and one threshold, so
# they are swept together but searched in different passes.
SWEEP_PASSES = ([0, 1, 2, 3, 7], [4, 5, 6])
SEARCH_PASSES = ([0, 1, 2, 7], [3, 4, 5, 6])


def trim_everywhere():
    """True where the make target long_trims asks for a trim at every corner
    and sample, beyond the ones that CI runs."""
    return os.environ.get("FOREFLASH_TRIM_ALL") == "1"


def frame_start_ns(frame):
    return FIRST_FRAME_NS + FRAME_NS * frame


def _raw(index):
    """The raw pin of comparator index: raw0..raw6 the flash, raw7 the SAR."""
    return f"raw{index}"


def search_integrator(node, start_frame, count, gate, one):
    """Lines of one bisection node that decides in frames start_frame to
    start_frame + count - 2. In each frame after those a bench integrator
    moves the node by the next step, down where the expression one held for
    the frame before and up where it did not. gate lists 1 or 0 a frame."""
    steps = ["0 0"]
    for step in range(1, count):
        size = SEARCH_SPAN_MV / 4 / 2 ** (step - 1) / 1000
        start = frame_start_ns(start_frame + step) + WINDOW_NS
        steps += [f"{start:.3f}n 0", f"{start + EDGE_NS:.3f}n {size:.9f}",
                  f"{start + WINDOW_WIDTH_NS:.3f}n {size:.9f}",
                  f"{start + WINDOW_WIDTH_NS + EDGE_NS:.3f}n 0"]
    return [f"Vstep_{node} step_{node} 0 pwl(" + " ".join(steps) + ")",
            f"Vgate_{node} gate_{node} 0 " + frame_pwl(gate, frame_start_ns, LEVEL_NS, 1.0, EDGE_NS),
            "* 1 nF integrates the step size, in amperes, over the 1 ns window",
            f"Csearch_{node} search_{node} 0 1n",
            f"Rsearch_{node} search_{node} 0 1e12",
            f"Bsearch_{node} 0 search_{node} I = v(step_{node}) * ({one} ? -1 : 1)"]


class FixtureError(RuntimeError):
    """A fixture run that failed or left a figure unread."""


class Fixture:
    """TrimTarget on the transistor fixture, one ngspice run a pass."""

    frames = 1

    def __init__(self, workdir, header, netlist, vdd, vref=1.2, minutes=120, options=""):
        self.workdir = Path(workdir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.vref = float(vref)
        self.minutes = minutes
        self.options = options
        self.parallel = 1
        self.runs = 0
        self.trim_codes = {index: CENTRE_CODE for index in range(8)}
        self.search_centre = True
        self.centre_offsets = {}

    @classmethod
    def from_environment(cls, workdir=None):
        """The fixture at the corner and sample that signoff has set up."""
        folder, header, netlist, vdd, vref = signoff_setting(FixtureError)
        return cls(workdir or folder, header, netlist, vdd, vref)

    # -------------------------------------------------------------- target

    def step_codes(self, indices, codes):
        """Sweep the codes, one frame a code.

        Each pass's transient first searches the threshold of every comparator
        it can at code 16, and keeps the result, so a later request for the
        offsets at code 16 costs no further run.
        """
        codes = list(codes)
        jobs = []
        for swept, searched in zip(SWEEP_PASSES, SEARCH_PASSES):
            swept = [index for index in swept if index in indices]
            searched = [index for index in searched if index in indices] if self.search_centre else []
            if swept:
                jobs.append((swept, codes, {index: [CENTRE_CODE] for index in searched}))
        readouts = {}
        for found, thresholds in self._run_passes(jobs):
            readouts.update(found)
            self.centre_offsets.update({index: value for (index, _), value in thresholds.items()})
        return readouts

    def threshold_error_mv(self, codes):
        """Thresholds less their targets; those at code 16 already searched
        in a sweep's transient cost no further run."""
        errors = {index: self.centre_offsets[index] for index, code in codes.items()
                  if code == CENTRE_CODE and index in self.centre_offsets}
        jobs = []
        for searched in SEARCH_PASSES:
            chosen = {index: [code] for index, code in codes.items() if index in searched and index not in errors}
            if chosen:
                jobs.append(([], [], chosen))
        for _, found in self._run_passes(jobs):
            errors.update({index: value for (index, _), value in found.items()})
        return errors

    def thresholds_at_codes(self, indices, codes):
        """Threshold error in mV of every comparator in indices at each of
        codes, {index: {code: error}}, from one transient a search pass with
        the searches of each comparator run one after another."""
        codes = list(codes)
        if len(set(codes)) != len(codes):
            raise ValueError(f"codes {codes} repeat")
        jobs = []
        for searched in SEARCH_PASSES:
            chosen = {index: codes for index in indices if index in searched}
            if chosen:
                jobs.append(([], [], chosen))
        table = {index: {} for index in indices}
        for _, found in self._run_passes(jobs):
            for (index, code), value in found.items():
                table[index][code] = value
        return table

    def _run_passes(self, jobs):
        """Results of each pass in jobs, run parallel at a time."""
        if self.parallel < 2 or len(jobs) < 2:
            return [self._run_pass(*job) for job in jobs]
        with ThreadPoolExecutor(max_workers=self.parallel) as pool:
            return list(pool.map(lambda job: self._run_pass(*job), jobs))

    # -------------------------------------------------------------- sources

    def _frame_pwl(self, levels, scale, at_ns=LEVEL_NS):
        """A PWL of one level a frame, changing at_ns after the frame's c0 edge."""
        return frame_pwl(levels, frame_start_ns, at_ns, scale, EDGE_NS)

    def _input(self, name, levels_mv, search, first, count, repeats=1):
        """One differential input, 50 ohm a side.

        levels_mv gives the level of each frame. A searched input adds one
        bisection node a search; search j decides in frames first + j count
        to first + (j + 1) count - 2. A bench integrator moves its node in
        each of the frames after those by the next step, down where the raw
        pin shows a one for the frame before and up where it shows a zero.
        """
        lines = [f"Vbase_{name} base_{name} 0 " + self._frame_pwl([level / 1000 for level in levels_mv], 1.0)]
        offsets = []
        for number in range(repeats if search is not None else 0):
            node = f"{name}{number}" if repeats > 1 else name
            start_frame = first + number * count
            gate = [1.0 if (number == 0 or frame >= start_frame) and frame < start_frame + count else 0.0
                    for frame in range(len(levels_mv))]
            lines += search_integrator(node, start_frame, count, gate, f"v({_raw(search)}) > {self.vdd / 2:.3f}")
            offsets.append(f"v(gate_{node}) * v(search_{node})")
        offset = " + ".join(offsets) if offsets else "0"
        lines += [f"Bin_{name}p in_{name}p_source 0 V = 0.6 + (v(base_{name}) + {offset}) / 2",
                  f"Bin_{name}n in_{name}n_source 0 V = 0.6 - (v(base_{name}) + {offset}) / 2",
                  f"Rin_{name}p in_{name}p_source in_{name}p 50",
                  f"Rin_{name}n in_{name}n_source in_{name}n 50"]
        return "\n".join(lines)

    def deck(self, title, trim_levels, inputs, control):
        """The fixture deck: trim_levels[index] lists one code a frame, inputs
        holds the text of each input's sources."""
        logic = expand("design/adc_logic.sp")
        wires = expand("design/wires.sp")
        enables = ("track late flash_en sar_en " + " ".join(f"hi{group}" for group in range(10)) + " "
                   + " ".join(f"lo{group}" for group in range(10)) + " dum")
        dac_p = " ".join(f"dp{group}" for group in range(11))
        dac_n = " ".join(f"dn{group}" for group in range(11))
        lines = [f"* {title}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 logic,
                 wires,
                 "* reltol=1e-4: at 1e-3 with either integration method, and at 3e-4 with",
                 "* the trapezoidal rule, the SAR comparator's thresholds moved by 0.5 to",
                 "* 2.5 mV against this setting.",
                 f".option num_threads=1 klu reltol=1e-4 {self.options}".rstrip(),
                 "",
                 "* supplies, clock, reset and trim mode",
                 f"Vsupply vdd 0 {self.vdd:g}",
                 f"Vreference vref_source 0 {self.vref:g}",
                 "Rreference vref_source vref_wire 10",
                 "Lreference vref_wire vref 1n",
                 f"Vclock clk_source 0 pulse(0 {self.vdd:g} 2.45n 100p 100p 2.4n 5n)",
                 "Rclock clk_source clk 50",
                 f"Vreset reset_source 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + EDGE_NS}n {self.vdd:g})",
                 "Rreset reset_source rst_n 50",
                 f"Vtrim_mode mode_source 0 {self.vdd:g}",
                 "Rtrim_mode mode_source trim_en 50",
                 "",
                 "* logic in trim mode",
                 f"xlogic clkd rst_n trim_en qf1 qf2 qf3 qf4 qf5 qf6 qf7 qs {enables}",
                 "+ dout0 dout1 dout2 dout3 dout4 dout5 dvalid raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7",
                 "+ vdd 0 adc_logic",
                 *[f"Cload_{pin} {pin} 0 20f" for pin in
                   ["dout0", "dout1", "dout2", "dout3", "dout4", "dout5", "dvalid"] + [_raw(i) for i in range(8)]],
                 "",
                 "* DAC",
                 f"xdrive {' '.join(f'hi{group}' for group in range(10))} "
                 f"{' '.join(f'lo{group}' for group in range(10))} dum {dac_p} {dac_n} vref_dac vdd 0 cdac_drive",
                 f"xdac top_p top_n {dac_p} {dac_n} 0 cdac",
                 "xwire_vref vref vref_dac 0 wire_vref",
                 "xwire_top top_p top_n sar_p sar_n 0 wire_top",
                 "",
                 "* inputs, 50 ohm a side, each with its own samplers"]
        for name in INPUTS:
            lines.append(inputs[name])
            for side in "pn":
                dac = " ".join((f"d{side}{group}" if name == "d" else f"unused_{name}{side}{group}")
                               for group in range(11))
                flash = " ".join(f"f_{name}{side}{k}" for k in range(1, 8))
                plates = " ".join(f"b_{name}{side}{k}" for k in range(1, 8))
                lines.append(f"xsample_{name}{side} in_{name}{side} samp_{side} {dac} {flash} vdd 0 sampler")
                lines.append(f"xwire_plates_{name}{side} {flash} {plates} 0 wire_plates")
        lines += ["",
                  "* ladder, clocks and comparators",
                  "xladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t 0 ref_ladder",
                  "xclocks clk track late flash_en sar_en clkd phi_se samp tapc fire_f fire_s vdd 0 clkgen",
                  "xwire_phi_se phi_se phi_f1 phi_f2 phi_f3 phi_f4 phi_f5 phi_f6 phi_f7 phi_s 0 wire_phi_se",
                  "xwire_vcm vcm_t vcm_f1 vcm_f2 vcm_f3 vcm_f4 vcm_f5 vcm_f6 vcm_f7 vcm_s 0 wire_vcm",
                  "xwire_samp samp samp_p samp_n 0 wire_samp",
                  "xwire_tapc tapc tapc_f1 tapc_f2 tapc_f3 tapc_f4 tapc_f5 tapc_f6 tapc_f7 0 wire_tapc",
                  "xwire_fire_f fire_f fire_f1 fire_f2 fire_f3 fire_f4 fire_f5 fire_f6 fire_f7 0 wire_fire_f",
                  "xwire_fire_s fire_s fire_sar 0 wire_fire_s",
                  *[f"xwire_t{m} t{m} tp{m} tn{8 - m} 0 wire_tap{m}" for m in range(1, 8)],
                  "xwire_decide cf1 cf2 cf3 cf4 cf5 cf6 cf7 cs bf1 bf2 bf3 bf4 bf5 bf6 bf7 bs 0 wire_decisions"]
        for index in range(8):
            bits = " ".join(f"trim{index}_{bit}" for bit in range(5))
            if index < 7:
                k = index + 1
                name = INPUT_OF[index]
                lines.append(f"xflash{k} b_{name}p{k} b_{name}n{k} tp{k} tn{k} vcm_f{k} vref phi_f{k} tapc_f{k} "
                             f"fire_f{k} {bits} cf{k} vdd 0 flash_comp")
                lines.append(f"xbuf_qf{k} bf{k} 0 0 vdd vdd qf{k} sky130_fd_sc_hd__buf_2")
            else:
                lines.append(f"xsar sar_p sar_n vcm_s vref phi_s sar_en fire_sar {bits} cs vdd 0 sar_comp")
                lines.append("xbuf_qs bs 0 0 vdd vdd qs sky130_fd_sc_hd__buf_2")
            for bit in range(5):
                levels = [(code >> bit) & 1 for code in trim_levels[index]]
                at = LEVEL_NS if index == 7 else FLASH_CODE_NS
                lines.append(f"Vtrim{index}_{bit} trim{index}_{bit} 0 " + self._frame_pwl(levels, self.vdd, at))
        # Only the raw pins and the search nodes are kept, because every node
        # over a pass would take gigabytes.
        nodes = re.findall(r"^Csearch_(\S+) ", "\n".join(lines), re.MULTILINE)
        saved = [f"v({_raw(index)})" for index in range(8)] + [f"v(search_{node})" for node in nodes]
        lines += ["", ".save " + " ".join(saved), ".control", *control, ".endc", ".end", ""]
        return "\n".join(lines)

    def _run(self, name, text):
        self.runs += 1
        try:
            output, _ = run_deck(self.workdir, name, text, self.minutes)
        except BlockError as error:
            raise FixtureError(str(error)) from None
        return output

    # -------------------------------------------------------------- passes

    def _logic(self, text):
        level = float(text)
        if level >= 0.7 * self.vdd:
            return 1
        if -0.1 * self.vdd <= level <= 0.3 * self.vdd:
            return 0
        raise GarbledReadout(f"raw pin at {level} V is not a logic level")

    def _run_pass(self, swept, codes, searched):
        """One transient: a frame that brings every tap to its steady charge,
        the bisections of each threshold in searched ({index: codes}, every
        index with as many codes, searched one code after another), then,
        where swept is not empty, a warm-up frame and one frame a code of
        codes for the comparators in swept, and a last frame that shows the
        last code's decision on the raw pins. Returns the sweep readouts and
        {(index, code): threshold error in mV}."""
        repeats = {len(list_of_codes) for list_of_codes in searched.values()}
        if len(repeats) > 1:
            raise ValueError(f"searched comparators take unequal numbers of codes: {searched}")
        repeats = repeats.pop() if repeats else 0
        count = 1 + SEARCH_STEPS
        search_frames = count * repeats
        sweep_frames = 1 + len(codes) if swept else 0
        first = 1
        frames = first + search_frames + sweep_frames + (1 if swept else 0)

        # trim codes a frame
        trim_levels = {}
        for index in range(8):
            if index in searched:
                levels = [searched[index][0]] * first
                for code in searched[index]:
                    levels += [code] * count
            else:
                levels = [self.trim_codes[index]] * (first + search_frames)
            if swept:
                tail = [codes[0]] + list(codes) + [codes[-1]] if index in swept else [self.trim_codes[index]] * (sweep_frames + 1)
                levels += tail
            trim_levels[index] = levels

        # inputs at the thresholds of the comparators searched, then swept
        inputs = {}
        for name in INPUTS:
            search = next((index for index in searched if INPUT_OF[index] == name), None)
            sweep = next((index for index in swept if INPUT_OF[index] == name), None)
            levels = [0.0 if search is None else threshold_target_mv(search)] * (first + search_frames)
            levels += [0.0 if sweep is None else threshold_target_mv(sweep)] * (frames - first - search_frames)
            inputs[name] = self._input(name, levels, search, first, count, max(repeats, 1))

        # readout
        stop = frame_start_ns(frames - 1) + SETTLE_READ_NS + 0.5 if not swept else frame_start_ns(frames - 1) + READ_NS + 0.5
        control = [f"tran 0.1n {stop:.3f}n"]
        for index in searched:
            name = INPUT_OF[index]
            for number, code in enumerate(searched[index]):
                node = f"{name}{number}" if repeats > 1 else name
                start_frame = first + number * count
                for step in range(start_frame + 1, start_frame + count):
                    at = frame_start_ns(step) + READ_NS
                    control += ["let level = -1", "let moved = -1",
                                f"meas tran level find v({_raw(index)}) at={at:.3f}n",
                                f"meas tran moved find v(search_{node}) at={at - WINDOW_WIDTH_NS:.3f}n",
                                f"echo \"search {index} {code} {step - start_frame} $&moved $&level\""]
                at = frame_start_ns(start_frame + count - 1) + SETTLE_READ_NS
                control += ["let found = -1", f"meas tran found find v(search_{node}) at={at:.3f}n",
                            f"echo \"threshold {index} {code} $&found\""]
        for frame in range(first + search_frames + 1, first + search_frames + sweep_frames):
            for index in swept:
                at = frame_start_ns(frame + 1) + READ_NS
                control += ["let level = -1",
                            f"meas tran level find v({_raw(index)}) at={at:.3f}n",
                            f"echo \"sweep {index} {trim_levels[index][frame]} $&level\""]
        control.append("rusage time")
        # every pass of a bench keeps its own deck and log
        name = ("sweep_" if swept else "search_") + "_".join(map(str, sorted(set(swept) | set(searched))))
        if repeats > 1:
            name += "_codes_" + "_".join(map(str, next(iter(searched.values()))))
        output = self._run(name, self.deck("fixture pass", trim_levels, inputs, control))

        # sweep readouts
        readouts = {index: [] for index in swept}
        for index, code, level in re.findall(r"^sweep (\d+) (\d+) (\S+)$", output, re.MULTILINE):
            if int(index) not in readouts:
                raise GarbledReadout(f"comparator {index} was read but not swept")
            readouts[int(index)].append((int(code), self._logic(level)))
        for index in swept:
            if len(readouts[index]) != len(codes):
                raise GarbledReadout(f"comparator {index}: {len(readouts[index])} of {len(codes)} codes read")

        # search results
        thresholds = {}
        for index in searched:
            for code in searched[index]:
                steps = re.findall(rf"^search {index} {code} \d+ (\S+) (\S+)$", output, re.MULTILINE)
                if len(steps) != SEARCH_STEPS:
                    raise FixtureError(f"comparator {index} at code {code}: "
                                       f"{len(steps)} of {SEARCH_STEPS} search steps read")
                for _, level in steps:
                    self._logic(level)
                found = re.search(rf"^threshold {index} {code} (\S+)$", output, re.MULTILINE)
                if not found:
                    raise FixtureError(f"comparator {index} at code {code}: no threshold printed")
                offset = float(found.group(1)) * 1000.0
                if abs(offset) > SEARCH_SPAN_MV / 2 - 1.0:
                    raise FixtureError(f"comparator {index} at code {code}: threshold at the edge of the "
                                       f"search range ({offset:+.1f} mV)")
                thresholds[(index, code)] = offset
        return readouts, thresholds
