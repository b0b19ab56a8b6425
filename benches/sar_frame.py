# ==============================================================================
# sar_frame.py    SAR comparator in the trim-mode frame, threshold searches
# ==============================================================================
"""Threshold searches of the SAR comparator in the five-cycle trim-mode frame.

The deck holds the ladder, one sampler pair, the cdac and its drivers, clkgen
and the SAR comparator, with every logic output launched at the corner's
clock-to-Q through a kit buf_2. The DAC is held at code 32 from c2 to c4, as
rtl/adc_ctrl.sv does in trim mode, so the comparator trips at 0 V in each of
its three decisions. A decision is read at the rising edge where the logic
registers it: c2's at the edge that starts c3, c3's at c4, c4's at the next
c0.

A search is a bisection at one frame a step. A bench integrator moves the
search node after each decision of the search, down where the comparator read
a one and up where it read a zero, and the node adds to the input of the
search's own frames. A search may start from the final value of another one,
so that a small difference is found with small steps.
"""
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from deck import frame_pwl as shared_frame_pwl, signoff_setting

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------ timing
PERIOD_NS = 5.0
CYCLES = 5
FRAME_NS = PERIOD_NS * CYCLES
FIRST_EDGE_NS = 2.5
EDGE_NS = 0.1
WINDOW_DELAY_NS = 0.3
WINDOW_NS = 1.0
CHANGE_NS = 2.0

# Moves of a search: reach 64 mV, 16 mV and 1.9 mV, ending at 0.125 mV or less
WIDE_MOVES_MV = tuple(32.0 / 2 ** step for step in range(9))
MEDIUM_MOVES_MV = tuple(8.0 / 2 ** step for step in range(7))
NARROW_MOVES_MV = tuple(1.0 / 2 ** step for step in range(5))

# A decision a few mV from its threshold flips on the default reltol of 1e-3
# at a 0.1 ns step cap. 1e-4 agrees with a 10 ps cap and gear to 0.02 mV.
RELTOL = "reltol=1e-4"

# DAC enables that code 32 drives high, the rest stay low
DAC_HIGH = [f"hi{group}" for group in range(4)] + [f"lo{group}" for group in range(4, 10)] + ["dum"]
DAC_LOW = [f"hi{group}" for group in range(4, 10)] + [f"lo{group}" for group in range(4)]


class BenchError(RuntimeError):
    """A run that failed, or a decision or figure that cannot be read."""


def logic_delay_ns(vdd, name="tcq", logic=ROOT / "design" / "adc_logic.sp"):
    """A delay of the d_cosim view at the corner: tcq, or one of the later
    classes that it adds to tcq (phase_delay, track_rise, track_fall,
    late_rise, late_fall, code_delay)."""
    found = re.search(rf"^\.param\s+{name}\s*=\s*\{{vdd\s*<\s*(\S+)\s*\?\s*(\S+)\s*:\s*\(vdd\s*<\s*(\S+)\s*\?\s*(\S+)\s*:\s*(\S+)\)\}}",
                      Path(logic).read_text(), re.MULTILINE)
    if not found:
        raise BenchError(f"no {name} parameter in {logic}")
    slow_below, slow, fast_from, typical, fast = (float(value) for value in found.groups())
    if vdd < slow_below:
        return slow * 1e9
    if vdd < fast_from:
        return typical * 1e9
    return fast * 1e9


def clock_to_q_ns(vdd, logic=ROOT / "design" / "adc_logic.sp"):
    """The logic's clock-to-Q at the corner, read from the d_cosim view's tcq."""
    return logic_delay_ns(vdd, "tcq", logic)


def frame_start_ns(frame):
    return FIRST_EDGE_NS + FRAME_NS * frame


def register_edge_ns(frame, decision):
    """Rising edge where the logic registers the decision of cycle decision."""
    if decision not in (2, 3, 4):
        raise ValueError(f"the SAR comparator decides in c2, c3 and c4, not c{decision}")
    return frame_start_ns(frame) + PERIOD_NS * (decision + 1)


@dataclass
class Search:
    """One bisection: trim code, decision cycle, supply offset and moves."""

    name: str
    code: int
    decision: int = 2
    supply_mv: float = 0.0
    moves_mv: tuple = WIDE_MOVES_MV
    start: str = ""
    base_mv: float = 0.0

    def __post_init__(self):
        if not 0 <= self.code <= 31:
            raise ValueError(f"{self.name}: trim code {self.code} is outside 0 to 31")
        register_edge_ns(0, self.decision)
        if not self.moves_mv or any(move <= 0 for move in self.moves_mv):
            raise ValueError(f"{self.name}: moves must be positive")


@dataclass
class Frame:
    code: int
    supply_mv: float
    search: int
    step: int


def schedule(searches):
    """Frames in order: a settling frame first and wherever the supply
    changes, then one frame a move of each search."""
    names = [search.name for search in searches]
    if len(set(names)) != len(names):
        raise ValueError("search names repeat")
    frames = []
    for index, search in enumerate(searches):
        if search.start and search.start not in names[:index]:
            raise ValueError(f"{search.name} starts from {search.start}, which is not searched before it")
        if not frames or frames[-1].supply_mv != search.supply_mv:
            frames.append(Frame(search.code, search.supply_mv, -1, 0))
        frames += [Frame(search.code, search.supply_mv, index, step) for step in range(len(search.moves_mv))]
    return frames


def frame_pwl(levels, scale=1.0, at_ns=CHANGE_NS):
    """One level a frame, changing at_ns into c0 with a 100 ps edge."""
    return shared_frame_pwl(levels, frame_start_ns, at_ns, scale, EDGE_NS)


def level_of(searches, index):
    """Input offset of a search: its own node and base, plus the level of the
    search it starts from, as that search ended."""
    search = searches[index]
    level = f"v(search_s{index}) + {search.base_mv / 1000:.6f}"
    if search.start:
        level += " + " + level_of(searches, [other.name for other in searches].index(search.start))
    return level


class SarFrameBench:
    """Decks of the SAR comparator in the trim-mode frame, one run a deck."""

    def __init__(self, workdir, header, netlist, vdd, vref=1.2, minutes=45, max_step_ns=0.1, options=RELTOL):
        self.max_step_ns = max_step_ns
        self.options = options
        self.workdir = Path(workdir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.vref = float(vref)
        self.minutes = minutes
        self.cpu_seconds = 0.0

    @classmethod
    def from_environment(cls):
        workdir, header, netlist, vdd, vref = signoff_setting(BenchError)
        return cls(workdir, header, netlist, vdd, vref)

    # -------------------------------------------------------------- sources

    def _clock(self, frames):
        points = ["0 0"]
        for cycle in range(frames * CYCLES + 1):
            rise = FIRST_EDGE_NS + PERIOD_NS * cycle
            fall = rise + PERIOD_NS / 2
            for edge, low, high in ((rise, 0, self.vdd), (fall, self.vdd, 0)):
                points += [f"{edge - EDGE_NS / 2:.3f}n {low:g}", f"{edge + EDGE_NS / 2:.3f}n {high:g}"]
        return "pwl(" + " ".join(points) + ")"

    def _logic_output(self, name, windows, frames, initial, pins, rise="", fall=""):
        """A register output high in windows (start, end) of each frame, in ns
        from the frame's c0 edge, launched at clock-to-Q through a buf_2 a pin.
        rise and fall name the d_cosim view's later class of that edge."""
        delay = {1: clock_to_q_ns(self.vdd) + (logic_delay_ns(self.vdd, rise) if rise else 0.0),
                 0: clock_to_q_ns(self.vdd) + (logic_delay_ns(self.vdd, fall) if fall else 0.0)}
        level = initial
        points = [f"0 {self.vdd * level:g}"]
        for frame in range(frames):
            for start, end in windows:
                for at, new in ((start, 1), (end, 0)):
                    edge = frame_start_ns(frame) + at + delay[new]
                    if new != level:
                        points += [f"{edge - EDGE_NS / 2:.3f}n {self.vdd * level:g}",
                                   f"{edge + EDGE_NS / 2:.3f}n {self.vdd * new:g}"]
                        level = new
        lines = [f"V{name} {name}_source 0 pwl(" + " ".join(points) + ")"]
        lines += [f"xbuffer_{pin} {name}_source 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2" for pin in pins]
        return lines

    def deck(self, title, searches, extra_control=(), probes=()):
        frames = schedule(searches)
        count = len(frames)
        stop = frame_start_ns(count) + PERIOD_NS * 1.5
        period = PERIOD_NS
        lines = [f"* {title}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".option num_threads=1 klu {self.options}".rstrip(),
                 "",
                 "* ---------------------------------------------------------------- supplies",
                 f"Vsupply vdd 0 {frame_pwl([self.vdd + frame.supply_mv / 1000 for frame in frames])}",
                 f"Vreference vref_source 0 {self.vref:g}",
                 "Rreference vref_source vref_wire 10",
                 "Lreference vref_wire vref 1n",
                 "",
                 "* ---------------------------------------------------------------- clock, 50 ohm",
                 f"Vclock clk_source 0 {self._clock(count)}",
                 "Rclock clk_source clk 50",
                 "",
                 "* ---------------------------------------------------------------- logic outputs"]
        # track in c0, late from c0's falling edge to c1's, flash_en in c1,
        # sar_en and the code-32 DAC enables from c2 to c4
        lines += self._logic_output("track", [(0, period)], count, 1, ["track"], "track_rise", "track_fall")
        lines += self._logic_output("late", [(period / 2, period * 1.5)], count, 0, ["late"], "late_rise", "late_fall")
        lines += self._logic_output("flash_en", [(period, 2 * period)], count, 0, ["flash_en"],
                                    "phase_delay", "phase_delay")
        lines += self._logic_output("sar_en", [(2 * period, FRAME_NS)], count, 0, ["sar_en"],
                                    "phase_delay", "phase_delay")
        lines += self._logic_output("dac_on", [(2 * period, FRAME_NS)], count, 0, DAC_HIGH)
        lines.append("Vdac_off dac_off 0 0")
        lines += ["",
                  "* ---------------------------------------------------------------- trim pins through buf_2"]
        for bit in range(5):
            levels = [(frame.code >> bit) & 1 for frame in frames]
            lines.append(f"Vtrim{bit} trim{bit}_source 0 " + frame_pwl(levels, self.vdd))
            lines.append(f"xtrim{bit} trim{bit}_source 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__buf_2")
        lines += ["",
                  "* ---------------------------------------------------------------- input and searches"]
        lines += self._input(searches, frames)
        high = " ".join([f"hi{group}" if f"hi{group}" in DAC_HIGH else "dac_off" for group in range(10)])
        low = " ".join([f"lo{group}" if f"lo{group}" in DAC_HIGH else "dac_off" for group in range(10)])
        dac_p = " ".join(f"dp{group}" for group in range(11))
        dac_n = " ".join(f"dn{group}" for group in range(11))
        lines += ["",
                  "* ---------------------------------------------------------------- blocks",
                  f"xdrive {high} {low} dum {dac_p} {dac_n} vref vdd 0 cdac_drive",
                  f"xdac top_p top_n {dac_p} {dac_n} 0 cdac",
                  "xsample_p in_p samp " + dac_p + " " + " ".join(f"fp{k}" for k in range(1, 8)) + " vdd 0 sampler",
                  "xsample_n in_n samp " + dac_n + " " + " ".join(f"fn{k}" for k in range(1, 8)) + " vdd 0 sampler",
                  "xladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t 0 ref_ladder",
                  "xclocks clk track late flash_en sar_en clkd phi_se samp tapc fire_f fire_s vdd 0 clkgen",
                  "xsar top_p top_n vcm_t vref phi_se sar_en fire_s trim0 trim1 trim2 trim3 trim4 qs vdd 0 sar_comp",
                  "xload qs 0 0 vdd vdd qs_load sky130_fd_sc_hd__buf_2",
                  "",
                  "* estimated loads of the blocks left out: the flash plates (50 fF",
                  "* sampling capacitor each), the seven flash fire and tap gates, the logic clock"]
        for side in "pn":
            lines += [f"XCF{side}{k} f{side}{k} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5" for k in range(1, 8)]
        lines += ["Cfire_f fire_f 0 60f", "Ctapc tapc 0 60f", "Cclkd clkd 0 20f", "",
                  ".control",
                  "save qs " + " ".join([f"search_s{index}" for index in range(len(searches))] + list(probes)),
                  f"tran {self.max_step_ns:g}n {stop:.3f}n"]
        lines += self._measures(searches, frames)
        lines += list(extra_control)
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def _input(self, searches, frames):
        lines = []
        terms = []
        for index, search in enumerate(searches):
            gate = [1.0 if frame.search == index else 0.0 for frame in frames]
            steps = ["0 0"]
            for number, frame in enumerate(frames):
                if frame.search != index:
                    continue
                start = register_edge_ns(number, search.decision) + WINDOW_DELAY_NS
                size = search.moves_mv[frame.step] / 1000
                steps += [f"{start:.3f}n 0", f"{start + EDGE_NS:.3f}n {size:.9f}",
                          f"{start + WINDOW_NS:.3f}n {size:.9f}", f"{start + WINDOW_NS + EDGE_NS:.3f}n 0"]
            node = f"s{index}"
            lines += [f"Vgate_{node} gate_{node} 0 " + frame_pwl(gate),
                      f"Vstep_{node} step_{node} 0 pwl(" + " ".join(steps) + ")",
                      f"* 1 nF integrates the move, in amperes, over the {WINDOW_NS:g} ns window",
                      f"Csearch_{node} search_{node} 0 1n",
                      f"Rsearch_{node} search_{node} 0 1e12",
                      f"Bsearch_{node} 0 search_{node} I = v(step_{node}) * (v(qs) > {self.vdd / 2:.3f} ? -1 : 1)"]
            terms.append(f"v(gate_{node}) * ({level_of(searches, index)})")
        offset = " + ".join(terms) if terms else "0"
        lines += [f"Bin_p in_p_source 0 V = 0.6 + ({offset}) / 2",
                  f"Bin_n in_n_source 0 V = 0.6 - ({offset}) / 2",
                  "Rin_p in_p_source in_p 50",
                  "Rin_n in_n_source in_n 50"]
        return lines

    def _measures(self, searches, frames):
        control = []
        for number, frame in enumerate(frames):
            if frame.search < 0:
                continue
            search = searches[frame.search]
            edge = register_edge_ns(number, search.decision)
            window_end = edge + WINDOW_DELAY_NS + WINDOW_NS
            control += ["let edge = -1", "let held = -1", "let moved = -1",
                        f"meas tran edge find v(qs) at={edge:.3f}n",
                        f"meas tran held find v(qs) at={window_end:.3f}n",
                        f"meas tran moved find v(search_s{frame.search}) at={window_end + EDGE_NS:.3f}n",
                        f"echo \"decision {frame.search} {frame.step} $&edge $&held $&moved\""]
        return control

    # -------------------------------------------------------------- runs

    def run(self, name, searches, extra_control=(), probes=()):
        """Run the searches in one transient; thresholds in mV by name."""
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        deck.write_text(self.deck(f"SAR comparator frame: {name}", searches, extra_control, probes))
        before = os.times()
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir, capture_output=True,
                                    text=True, timeout=self.minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name} ran past {self.minutes} minutes") from None
        after = os.times()
        self.cpu_seconds += after.children_user - before.children_user + after.children_system - before.children_system
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
        if re.search(r"^\s*(Error|ERROR)\b|measure failed|simulation interrupted|Timestep too small",
                     result.stdout + result.stderr, re.MULTILINE):
            raise BenchError(f"ngspice reported an error on {name}, see {log}")
        return thresholds(result.stdout, searches, self.vdd)


def logic_level(value, vdd):
    if value >= 0.7 * vdd:
        return 1
    if -0.1 * vdd <= value <= 0.3 * vdd:
        return 0
    raise BenchError(f"comparator output at {value} V is not a logic level")


def thresholds(output, searches, vdd):
    """Threshold of each search in mV, from the decision lines of a run.

    Every decision must be a logic level at the register edge and the same
    at the end of its window, and the search node must have moved the way
    that decision asks.
    """
    rows = re.findall(r"^decision (\d+) (\d+) (\S+) (\S+) (\S+)$", output, re.MULTILINE)
    found = {}
    final = {}
    for index, search in enumerate(searches):
        steps = [row for row in rows if int(row[0]) == index]
        if [int(row[1]) for row in steps] != list(range(len(search.moves_mv))):
            raise BenchError(f"{search.name}: {len(steps)} of {len(search.moves_mv)} decisions read")
        level = 0.0
        bits = set()
        for _, step, edge, held, moved in steps:
            try:
                edge, held, moved = float(edge), float(held), float(moved)
            except ValueError:
                raise BenchError(f"{search.name}: step {step} is not a number") from None
            bit = logic_level(edge, vdd)
            bits.add(bit)
            if logic_level(held, vdd) != bit:
                raise BenchError(f"{search.name}: step {step} changed after the register edge")
            move = search.moves_mv[int(step)] * (-1 if bit else 1)
            if not math.isclose(moved * 1000, level + move, abs_tol=0.02 * abs(move) + 1e-3):
                raise BenchError(f"{search.name}: step {step} moved to {moved * 1000:.4f} mV, "
                                 f"not {level + move:.4f} mV")
            level = moved * 1000
        if len(search.moves_mv) > 1 and len(bits) == 1:
            raise BenchError(f"{search.name}: every decision was {bits.pop()}, so the threshold lies "
                             f"outside the search's reach of {sum(search.moves_mv):.2f} mV")
        final[search.name] = level + search.base_mv + (final[search.start] if search.start else 0.0)
        found[search.name] = final[search.name]
    return found


def print_cpu(bench, started):
    print(f"cpu_seconds = {bench.cpu_seconds + time.process_time() - started:.1f}")


def bench_main(name, searches, figures):
    """The body of a command bench on the SAR frame: run the searches at the
    corner and sample that signoff has set up, print every threshold, the
    bench's figures and its CPU-seconds. Returns the exit status."""
    started = time.process_time()
    bench = SarFrameBench.from_environment()
    try:
        thresholds = bench.run(name, searches)
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for label, value in thresholds.items():
        print(f"threshold_{label}_mv = {value:.3f}")
    for label, value in figures(thresholds).items():
        print(f"{label} = {value:.3f}")
    print_cpu(bench, started)
    return 0
