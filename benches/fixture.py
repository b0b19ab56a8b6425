# ==============================================================================
# fixture.py    Comparator trim fixture on transistors
# ==============================================================================
"""The trim target on transistors: the comparator fixture in ngspice.

The fixture holds the real ladder, the seven flash comparators, the SAR
comparator with the DAC held at code 32, the clock generator and the kit
buffers. Four differential inputs, each with its own pair of samplers, feed
the comparator pairs that draw on the same taps (1 and 7, 2 and 6, 3 and 5,
4 and the SAR comparator), so every tap carries the charge it carries in the
whole circuit. Comparators 1 to 4 and the SAR comparator are trimmed in one
pass, 5 to 7 in a second.
"""
import os
import re
import subprocess
from pathlib import Path

from trim import GarbledReadout, threshold_target_mv
from trim.procedure import CENTRE_CODE

# ------------------------------------------------------------------ timing
PERIOD_NS = 5.0
FRAME_NS = 25.0
FIRST_EDGE_NS = 2.5
EDGE_NS = 0.1
SEARCH_SPAN_MV = 128.0
SEARCH_STEPS = 7

# Frame f starts at the rising edge FIRST_EDGE_NS + FRAME_NS f. The flash
# decision is read just before the next frame starts, the SAR comparator's
# first decision just before its second fire.
FLASH_READ_NS = FRAME_NS - 0.2
SAR_READ_NS = 3 * PERIOD_NS - 0.2

INPUTS = "abcd"
INPUT_OF = {0: "a", 6: "a", 1: "b", 5: "b", 2: "c", 4: "c", 3: "d", 7: "d"}

# Comparators 4 and the SAR comparator share input d and one threshold, so
# they are swept together but searched in different passes.
SWEEP_PASSES = ([0, 1, 2, 3, 7], [4, 5, 6])
SEARCH_PASSES = ([0, 1, 2, 7], [3, 4, 5, 6])

# Each search frame moves its input by the next bisection step, inside a
# window where the comparator's decision is held.
FLASH_WINDOW_NS = 20.0
SAR_WINDOW_NS = 17.0
WINDOW_NS = 1.0


def clock_to_q_ns(vdd, logic=Path(__file__).resolve().parents[1] / "design" / "adc_logic.sp"):
    """The logic's clock-to-Q at the corner, as the d_cosim view sets it.

    The corner is known by its supply, as in the decks, and the figures are
    read from the view's own tcq parameter so that both stay the same.
    """
    found = re.search(r"^\.param\s+tcq\s*=\s*\{vdd < (\S+) \? (\S+) : \(vdd < (\S+) \? (\S+) :\s*(\S+)\)\}",
                      logic.read_text(), re.MULTILINE)
    if not found:
        raise FixtureError(f"no tcq parameter in {logic}")
    slow_below, slow, fast_from, typical, fast = found.groups()
    if vdd < float(slow_below):
        return float(slow) * 1e9
    if vdd < float(fast_from):
        return float(typical) * 1e9
    return float(fast) * 1e9


def _probe(index):
    return "qs" if index == 7 else f"qf{index + 1}"


def _read_time_ns(index):
    return SAR_READ_NS if index == 7 else FLASH_READ_NS


class FixtureError(RuntimeError):
    """A fixture run that failed or left a figure unread."""


class Fixture:
    """TrimTarget on the transistor fixture, one ngspice run a pass."""

    frames = 1

    def __init__(self, workdir, header, netlist, vdd, vref=1.2, minutes=80):
        self.workdir = Path(workdir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.vref = float(vref)
        self.minutes = minutes
        self.runs = 0
        self.trim_codes = {index: CENTRE_CODE for index in range(8)}
        self.search_centre = True
        self.centre_offsets = {}

    @classmethod
    def from_environment(cls, workdir=None):
        """The fixture at the corner and sample that signoff has set up."""
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise FixtureError(f"{missing} is not set: run this bench through signoff") from None
        vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
        return cls(workdir or os.environ.get("SIGNOFF_DIR", "."), header, netlist, vdd, vref)

    # -------------------------------------------------------------- target

    def step_codes(self, indices, codes):
        """Sweep the codes, one frame a code.

        Each pass's transient first searches the threshold of every comparator
        it can at code 16, and keeps the result, so a later request for the
        offsets at code 16 costs no further run.
        """
        codes = list(codes)
        readouts = {}
        for swept, searched in zip(SWEEP_PASSES, SEARCH_PASSES):
            swept = [index for index in swept if index in indices]
            searched = [index for index in searched if index in indices] if self.search_centre else []
            if swept:
                found, offsets = self._run_pass(swept, codes, {index: CENTRE_CODE for index in searched})
                readouts.update(found)
                self.centre_offsets.update(offsets)
        return readouts

    def threshold_error_mv(self, codes):
        if all(code == CENTRE_CODE and index in self.centre_offsets for index, code in codes.items()):
            return {index: self.centre_offsets[index] for index in codes}
        errors = {}
        for searched in SEARCH_PASSES:
            chosen = {index: code for index, code in codes.items() if index in searched}
            if chosen:
                errors.update(self._run_pass([], [], chosen)[1])
        return errors

    # -------------------------------------------------------------- sources

    def _bit_source(self, name, node, levels):
        """A trim bit: one level a frame."""
        return f"V{name} {node} 0 " + self._frame_pwl(levels, self.vdd)

    def _clock(self):
        """Clock edges of c0 to c2, repeated every frame, 100 ps edges."""
        points = ["0 0"]
        for cycle in range(3):
            rise = FIRST_EDGE_NS + PERIOD_NS * cycle
            fall = rise + PERIOD_NS / 2
            for edge, low, high in ((rise, 0, self.vdd), (fall, self.vdd, 0)):
                points += [f"{edge - EDGE_NS / 2:.3f}n {low:g}", f"{edge + EDGE_NS / 2:.3f}n {high:g}"]
        points.append(f"{FRAME_NS:.3f}n 0")
        return "pwl(" + " ".join(points) + ") r=0"

    def _enable(self, name, start_ns, width_ns, pins=None):
        """A logic enable as the logic launches it, through a kit buffer a pin."""
        delay = start_ns + clock_to_q_ns(self.vdd)
        lines = [f"V{name} {name}_src 0 pulse(0 {self.vdd:g} {delay:.3f}n {EDGE_NS}n {EDGE_NS}n "
                 f"{width_ns - EDGE_NS:.3f}n {FRAME_NS}n)"]
        for pin in pins or [name]:
            lines.append(f"xbuffer_{pin} {name}_src 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")
        return "\n".join(lines)

    def _input(self, name, levels_mv, search, search_frames):
        """One differential input, 50 ohm a side.

        levels_mv gives the level of each frame. A searched input adds the
        bisection node for its first search_frames frames. A bench integrator
        moves that node in each search frame by the next step, down where
        the comparator read a one and up where it read a zero.
        """
        lines = [f"Vbase_{name} base_{name} 0 " + self._frame_pwl([level / 1000 for level in levels_mv], 1.0)]
        offset = "0"
        if search is not None:
            window = SAR_WINDOW_NS if search == 7 else FLASH_WINDOW_NS
            steps = ["0 0"]
            for step in range(1, search_frames):
                size = SEARCH_SPAN_MV / 4 / 2 ** (step - 1) / 1000
                start = FIRST_EDGE_NS + FRAME_NS * step + window
                steps += [f"{start:.3f}n 0", f"{start + EDGE_NS:.3f}n {size:.9f}",
                          f"{start + WINDOW_NS:.3f}n {size:.9f}", f"{start + WINDOW_NS + EDGE_NS:.3f}n 0"]
            gate = [1.0] * search_frames + [0.0] * (len(levels_mv) - search_frames)
            lines += [f"Vstep_{name} step_{name} 0 pwl(" + " ".join(steps) + ")",
                      f"Vgate_{name} gate_{name} 0 " + self._frame_pwl(gate, 1.0),
                      "* 1 nF integrates the step size, in amperes, over the 1 ns window",
                      f"Csearch_{name} search_{name} 0 1n",
                      f"Rsearch_{name} search_{name} 0 1e12",
                      f"Bsearch_{name} 0 search_{name} I = v(step_{name}) * "
                      f"(v({_probe(search)}) > {self.vdd / 2:.3f} ? -1 : 1)"]
            offset = f"v(gate_{name}) * v(search_{name})"
        lines += [f"Bin_{name}p in_{name}p_source 0 V = 0.6 + (v(base_{name}) + {offset}) / 2",
                  f"Bin_{name}n in_{name}n_source 0 V = 0.6 - (v(base_{name}) + {offset}) / 2",
                  f"Rin_{name}p in_{name}p_source in_{name}p 50",
                  f"Rin_{name}n in_{name}n_source in_{name}n 50"]
        return "\n".join(lines)

    def _frame_pwl(self, levels, scale):
        """A PWL of one level a frame, changing 1 ns into c0."""
        points = [f"0 {levels[0] * scale:.9g}"]
        for frame in range(1, len(levels)):
            if levels[frame] != levels[frame - 1]:
                start = FIRST_EDGE_NS + FRAME_NS * frame + 1.0
                points += [f"{start:.3f}n {levels[frame - 1] * scale:.9g}",
                           f"{start + EDGE_NS:.3f}n {levels[frame] * scale:.9g}"]
        return "pwl(" + " ".join(points) + ")"

    def deck(self, title, trim_levels, inputs, control):
        """The fixture deck: trim_levels[index] lists one code a frame, inputs
        holds the text of each input's sources."""
        lines = [f"* {title}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 ".option num_threads=1 klu",
                 "",
                 "* supplies and clock",
                 f"Vsupply vdd 0 {self.vdd:g}",
                 f"Vreference vref_source 0 {self.vref:g}",
                 "Rreference vref_source vref_wire 10",
                 "Lreference vref_wire vref 1n",
                 "* The clock stops after c2, because nothing that the fixture reads",
                 "* happens later in the frame, and the frame keeps its length.",
                 f"Vclock clk_source 0 {self._clock()}",
                 "Rclock clk_source clk 50",
                 "",
                 "* enables of one frame"]
        edge = FIRST_EDGE_NS
        lines.append(self._enable("track", edge, PERIOD_NS))
        lines.append(self._enable("late", edge + PERIOD_NS / 2, PERIOD_NS))
        lines.append(self._enable("flash_en", edge + PERIOD_NS, PERIOD_NS))
        # Only the SAR comparator's first decision is read, so it fires once.
        lines.append(self._enable("sar_en", edge + 2 * PERIOD_NS, PERIOD_NS))
        lines += ["",
                  "* DAC held at code 32"]
        driven = [f"hi{group}" for group in range(4)] + [f"lo{group}" for group in range(4, 10)] + ["dum"]
        lines.append(self._enable("dac_on", edge + 2 * PERIOD_NS, 3 * PERIOD_NS, driven))
        lines.append("Vdac_off dac_off 0 0")
        high = " ".join([f"hi{group}" for group in range(4)] + ["dac_off"] * 6)
        low = " ".join(["dac_off"] * 4 + [f"lo{group}" for group in range(4, 10)])
        dac_p = " ".join(f"dp{group}" for group in range(11))
        dac_n = " ".join(f"dn{group}" for group in range(11))
        lines.append(f"xdrive {high} {low} dum {dac_p} {dac_n} vref vdd 0 cdac_drive")
        lines.append(f"xdac top_p top_n {dac_p} {dac_n} 0 cdac")
        lines += ["",
                  "* inputs, 50 ohm a side, each with its own samplers"]
        for name in INPUTS:
            lines.append(inputs[name])
            for side in "pn":
                dac = " ".join((f"d{side}{group}" if name == "d" else f"unused_{name}{side}{group}")
                               for group in range(11))
                flash = " ".join(f"f_{name}{side}{k}" for k in range(1, 8))
                lines.append(f"xsample_{name}{side} in_{name}{side} samp {dac} {flash} vdd 0 sampler")
        lines += ["",
                  "* ladder, clocks and comparators",
                  "xladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t 0 ref_ladder",
                  "xclocks clk track late flash_en sar_en clkd phi_se samp tapc fire_f fire_s vdd 0 clkgen",
                  "Cclkd clkd 0 20f"]
        for index in range(8):
            bits = " ".join(f"trim{index}_{bit}" for bit in range(5))
            if index < 7:
                k = index + 1
                name = INPUT_OF[index]
                lines.append(f"xflash{k} f_{name}p{k} f_{name}n{k} t{k} t{8 - k} vcm_t vref phi_se tapc fire_f "
                             f"{bits} qf{k} vdd 0 flash_comp")
            else:
                lines.append(f"xsar top_p top_n vcm_t vref phi_se sar_en fire_s {bits} qs vdd 0 sar_comp")
            lines.append(f"xload_{index} {_probe(index)} 0 0 vdd vdd load_{index} sky130_fd_sc_hd__buf_2")
            for bit in range(5):
                levels = [(code >> bit) & 1 for code in trim_levels[index]]
                lines.append(self._bit_source(f"trim{index}_{bit}", f"trim{index}_{bit}", levels))
        lines += ["", ".control", *control, ".endc", ".end", ""]
        return "\n".join(lines)

    def _run(self, name, text):
        self.runs += 1
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        deck.write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir, capture_output=True,
                                    text=True, timeout=self.minutes * 60)
        except subprocess.TimeoutExpired:
            raise FixtureError(f"{name} ran past {self.minutes} minutes") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FixtureError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
        if re.search(r"^\s*(Error|ERROR)\b|measure failed|simulation interrupted|Timestep too small",
                     result.stdout + result.stderr, re.MULTILINE):
            raise FixtureError(f"ngspice reported an error on {name}, see {log}")
        return result.stdout

    # -------------------------------------------------------------- passes

    def _logic(self, text):
        level = float(text)
        if level >= 0.7 * self.vdd:
            return 1
        if -0.1 * self.vdd <= level <= 0.3 * self.vdd:
            return 0
        raise GarbledReadout(f"comparator output at {level} V is not a logic level")

    def _run_pass(self, swept, codes, searched):
        """One transient: a warm-up frame, a bisection of each threshold in
        searched at its code, then, where swept is not empty, a warm-up frame
        and one frame a code of codes for the comparators in swept."""
        search_frames = 1 + SEARCH_STEPS if searched else 0
        warm_up = 0 if searched else 1
        sweep_frames = warm_up + len(codes) if swept else 0
        frames = search_frames + sweep_frames

        # trim codes a frame
        trim_levels = {}
        for index in range(8):
            levels = [searched.get(index, self.trim_codes[index])] * search_frames
            if swept:
                levels += [codes[0]] * warm_up + list(codes) if index in swept else [self.trim_codes[index]] * sweep_frames
            trim_levels[index] = levels

        # inputs at the thresholds of the comparators searched, then swept
        inputs = {}
        for name in INPUTS:
            search = next((index for index in searched if INPUT_OF[index] == name), None)
            sweep = next((index for index in swept if INPUT_OF[index] == name), None)
            levels = [0.0 if search is None else threshold_target_mv(search)] * search_frames
            levels += [0.0 if sweep is None else threshold_target_mv(sweep)] * sweep_frames
            inputs[name] = self._input(name, levels, search, search_frames)

        # readout
        stop = FIRST_EDGE_NS + FRAME_NS * frames + 0.5
        control = [f"tran 0.1n {stop:.3f}n"]
        for index in searched:
            name = INPUT_OF[index]
            window = SAR_WINDOW_NS if index == 7 else FLASH_WINDOW_NS
            for step in range(1, search_frames):
                at = FIRST_EDGE_NS + FRAME_NS * step + window + WINDOW_NS / 2
                control += ["let level = -1", "let moved = -1",
                            f"meas tran level find v({_probe(index)}) at={at:.3f}n",
                            f"meas tran moved find v(search_{name}) at={at - WINDOW_NS:.3f}n",
                            f"echo \"search {index} {step} $&moved $&level\""]
            at = FIRST_EDGE_NS + FRAME_NS * search_frames - 0.5
            control += ["let found = -1", f"meas tran found find v(search_{name}) at={at:.3f}n",
                        f"echo \"threshold {index} $&found\""]
        for frame in range(search_frames + warm_up, frames):
            for index in swept:
                at = FIRST_EDGE_NS + FRAME_NS * frame + _read_time_ns(index)
                control += ["let level = -1",
                            f"meas tran level find v({_probe(index)}) at={at:.3f}n",
                            f"echo \"sweep {index} {trim_levels[index][frame]} $&level\""]
        name = "pass_" + "_".join(map(str, sorted(set(swept) | set(searched))))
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
        offsets = {}
        for index in searched:
            steps = re.findall(rf"^search {index} \d+ (\S+) (\S+)$", output, re.MULTILINE)
            if len(steps) != SEARCH_STEPS:
                raise FixtureError(f"comparator {index}: {len(steps)} of {SEARCH_STEPS} search steps read")
            for _, level in steps:
                self._logic(level)
            found = re.search(rf"^threshold {index} (\S+)$", output, re.MULTILINE)
            if not found:
                raise FixtureError(f"comparator {index}: no threshold printed")
            offset = float(found.group(1)) * 1000.0
            if abs(offset) > SEARCH_SPAN_MV / 2 - 1.0:
                raise FixtureError(f"comparator {index}: threshold at the edge of the search range ({offset:+.1f} mV)")
            offsets[index] = offset
        return readouts, offsets
