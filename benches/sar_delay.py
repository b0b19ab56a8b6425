#!/usr/bin/env python3
# ==============================================================================
# sar_delay.py    SAR comparator delay against overdrive
# ==============================================================================
"""Decision delay of the SAR comparator against its overdrive, and the time
the logic leaves it, from one transient on transistors.

The deck holds sar_comp on the cdac array and the top-plate wire, clkgen on
a 50 ohm clock, the ladder for vcm_t, and the logic's enables and trim pins
launched through kit buf_2 cells at the corner's clock-to-Q. The decision
leaves through the floorplan's wire estimate into the kit buf_2 that feeds
the logic (qs). Every bottom plate of a side hangs on one bench source
through 50 ohm: the input while tracking, then one level for c2 and the
code-32 level from c3, so the top plates carry the held input with the
array's own attenuation and every overdrive is at the ADC input.

In every frame the c2 level is 150 mV on the far side of the threshold,
so the c3 decision always turns qs over and its delay can be read. The
threshold itself is found first by a bisection on the c3 decision.
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from deck import signoff_setting  # noqa: E402
from measures import BadRecord, median, read_waveform  # noqa: E402
from sar_frame import (EDGE_NS, FIRST_EDGE_NS, FRAME_NS, PERIOD_NS, RELTOL, SarFrameBench,  # noqa: E402
                       clock_to_q_ns)

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------ run plan
SEARCH_MOVES_MV = tuple(32.0 / 2 ** step for step in range(11))
OVERDRIVES_MV = (0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
PRIME_MV = 150.0
TRIM_CODE = 16
WINDOW_DELAY_NS = 0.3
WINDOW_NS = 1.0
CROSSING_V = 0.9

# Setup of dfrtp_1 (the logic's registers) from the kit's Liberty at its
# smallest slews, the larger of the rise and fall constraints: ss_n40C_1v60,
# tt_025C_1v80 and ff_100C_1v95, chosen by vdd as design/adc_logic.sp does.
SETUP_NS = ((1.755, 0.352), (1.845, 0.107), (None, 0.059))


class DelayError(RuntimeError):
    """A run that failed, or a delay that cannot be read."""


def setup_ns(vdd):
    for below, value in SETUP_NS:
        if below is None or vdd < below:
            return value
    raise DelayError(f"no setup time for vdd {vdd}")


def frame_start_ns(frame):
    return FIRST_EDGE_NS + FRAME_NS * frame


def plan():
    """(kind, value in mV) of every frame: a settling frame, the search
    moves, then each overdrive above and below the threshold."""
    frames = [("settle", 0.0)]
    frames += [("search", move) for move in SEARCH_MOVES_MV]
    for overdrive in OVERDRIVES_MV:
        frames += [("delay", overdrive), ("delay", -overdrive)]
    return frames


def pwl(points):
    return "pwl(" + " ".join(f"{at:.4f}n {value:.9g}" for at, value in points) + ")"


def stepped(levels, edges_ns):
    """PWL holding levels[i] from edges_ns[i], with 100 ps ramps."""
    points = [(0.0, levels[0])]
    for level, at in zip(levels[1:], edges_ns[1:]):
        if level != points[-1][1]:
            points += [(at - EDGE_NS / 2, points[-1][1]), (at + EDGE_NS / 2, level)]
    return pwl(points)


# ------------------------------------------------------------------ deck

def deck(header, netlist, vdd, vref, frames=None):
    frames = frames or plan()
    count = len(frames)
    bench = SarFrameBench(".", header, netlist, vdd, vref)
    launch = clock_to_q_ns(vdd)
    stop = frame_start_ns(count) + 0.5

    # input gate, c2 level and overdrive offset, changing at the launch
    # of the logic's enables
    gate_levels, gate_edges, prime_levels, offset_levels, step_points = [1.0], [0.0], [0.0], [0.0], [(0.0, 0.0)]
    for number, (kind, value) in enumerate(frames):
        start = frame_start_ns(number)
        gate_levels += [1.0, 0.0, 0.0]
        gate_edges += [start + launch, start + 2 * PERIOD_NS + launch, start + 3 * PERIOD_NS + launch]
        prime_levels += [0.0, PRIME_MV / 1000 * (1 if kind != "delay" or value > 0 else -1), 0.0]
        offset_levels += [value / 1000 if kind == "delay" else 0.0] * 3
        if kind == "search":
            window = start + 4 * PERIOD_NS + WINDOW_DELAY_NS
            step_points += [(window, 0.0), (window + EDGE_NS, value / 1000),
                            (window + WINDOW_NS, value / 1000), (window + WINDOW_NS + EDGE_NS, 0.0)]

    lines = [f"* SAR comparator delay against overdrive",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'design' / 'wires.sp'}",
             "* 1e12 ohm from every node to ground gives KLU an operating point, which it",
             "* missed without, so the transient started metastable and crawled.",
             f".option num_threads=1 klu {RELTOL} rshunt=1e12",
             "",
             "* ---------------------------------------------------------------- supplies",
             f"Vsupply vdd 0 {vdd:g}",
             f"Vreference vref_source 0 {vref:g}",
             "Rreference vref_source vref_wire 10",
             "Lreference vref_wire vref 1n",
             "",
             "* ---------------------------------------------------------------- clock, 50 ohm",
             f"Vclock clk_source 0 {bench._clock(count)}",
             "Rclock clk_source clk 50",
             "",
             "* ---------------------------------------------------------------- logic outputs"]
    lines += bench._logic_output("track", [(0, PERIOD_NS)], count, 1, ["track"], "track_rise", "track_fall")
    lines += bench._logic_output("late", [(PERIOD_NS / 2, PERIOD_NS * 1.5)], count, 0, ["late"],
                                 "late_rise", "late_fall")
    lines += bench._logic_output("flash_en", [(PERIOD_NS, 2 * PERIOD_NS)], count, 0, ["flash_en"],
                                 "phase_delay", "phase_delay")
    lines += bench._logic_output("sar_en", [(2 * PERIOD_NS, FRAME_NS)], count, 0, ["sar_en"],
                                 "phase_delay", "phase_delay")
    lines += ["", "* ---------------------------------------------------------------- trim pins through buf_2"]
    for bit in range(5):
        lines += [f"Vtrim{bit} trim{bit}_source 0 {vdd * ((TRIM_CODE >> bit) & 1):g}",
                  f"xtrim{bit} trim{bit}_source 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__buf_2"]

    lines += ["",
              "* ---------------------------------------------------------------- bottom plates",
              "* Input while tracking, the c2 level, then code 32 (every plate at mid-reference).",
              f"Vgate gate 0 {stepped(gate_levels, gate_edges)}",
              f"Vprime prime 0 {stepped(prime_levels, gate_edges)}",
              f"Voffset offset 0 {stepped(offset_levels, gate_edges)}",
              "* The input joins the plates after the settling frame. Joined at the",
              "* operating point, the product with the search node left ngspice without one.",
              f"Vjoin join 0 {stepped([0.0, 1.0], [0.0, frame_start_ns(1)])}",
              "Bplate_p plate_p_source 0 V = 0.6 + ((v(join) > 0.5 ? v(gate) * (v(search) + v(offset)) : 0) + v(prime)) / 2",
              "Bplate_n plate_n_source 0 V = 0.6 - ((v(join) > 0.5 ? v(gate) * (v(search) + v(offset)) : 0) + v(prime)) / 2",
              "Rplate_p plate_p_source plate_p 50",
              "Rplate_n plate_n_source plate_n 50",
              "",
              "* ---------------------------------------------------------------- search node",
              f"* 1 nF integrates the move, in amperes, over the {WINDOW_NS:g} ns window after the c3 decision",
              f"Vstep step 0 {pwl(step_points)}",
              "Csearch search 0 1n",
              "Rsearch search 0 1e12",
              f"Bsearch 0 search I = v(step) * (v(qs) > {vdd / 2:.3f} ? -1 : 1)",
              "",
              "* ---------------------------------------------------------------- blocks",
              "xdac top_p top_n " + " ".join(["plate_p"] * 11) + " " + " ".join(["plate_n"] * 11) + " 0 cdac",
              "xwire_top top_p top_n sar_p sar_n 0 wire_top",
              "xladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t 0 ref_ladder",
              "xclocks clk track late flash_en sar_en clkd phi_se samp tapc fire_f fire_s vdd 0 clkgen",
              "xwire_fire fire_s fire_sar 0 wire_fire_s",
              "xsar sar_p sar_n vcm_t vref phi_se sar_en fire_sar trim0 trim1 trim2 trim3 trim4 cs vdd 0 sar_comp",
              "xwire_decide 0 0 0 0 0 0 0 cs 0 0 0 0 0 0 0 bs 0 wire_decisions",
              "xbuf_qs bs 0 0 vdd vdd qs sky130_fd_sc_hd__buf_2",
              "",
              "* estimated loads of what is left out: the logic's register input, the",
              "* seven flash comparators' fire and tap gates and reset switches, the samplers",
              "Cqs qs 0 5f",
              "Cfire_f fire_f 0 60f",
              "Ctapc tapc 0 60f",
              "Csamp samp 0 60f",
              "Cclkd clkd 0 20f",
              "",
              ".control",
              "save fire_sar qs clkd search",
              f"tran {0.1:g}n {stop:.3f}n",
              "set wr_vecnames",
              "set wr_singlescale",
              "wrdata sar_delay.txt v(fire_sar) v(qs) v(clkd) v(search)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ------------------------------------------------------------------ figures

def first_crossing(time, values, level, start, end, rising):
    """First time in (start, end] at which values crosses level the given way."""
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] > end:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            at = time[index - 1] + before / (before - after) * (time[index] - time[index - 1])
            if start < at <= end:
                return at
    return None


def delays(wave, frames, vdd):
    """(overdrive mV, delay s or None, budget s) of every delay frame.

    The delay runs from fire_sar rising through vdd/2 in c3 to qs crossing
    the logic's 0.9 V threshold towards the decision. None means qs did not
    turn within a clock period, by which the latch has been reset. The
    budget runs from the same fire edge to the register clock (clkd through
    0.9 V) at the start of c4, less the register's setup."""
    time = wave["time"]
    found = []
    for number, (kind, value) in enumerate(frames):
        if kind != "delay":
            continue
        c3 = frame_start_ns(number) * 1e-9 + 3 * PERIOD_NS * 1e-9
        fire = first_crossing(time, wave["v(fire_sar)"], vdd / 2, c3 + 1e-9, c3 + 4e-9, True)
        register = first_crossing(time, wave["v(clkd)"], CROSSING_V, c3 + 4e-9, c3 + 6e-9, True)
        if fire is None or register is None:
            raise DelayError(f"frame {number}: no fire or register edge in c3")
        reset = fire + PERIOD_NS * 1e-9
        decided = first_crossing(time, wave["v(qs)"], CROSSING_V, fire, reset, value > 0)
        found.append((value, None if decided is None else decided - fire, register - fire - setup_ns(vdd) * 1e-9))
    if not found:
        raise DelayError("no delay frames")
    return found


def delay_table(measured):
    """Points (overdrive V, delay s) ascending, each the slower of its two
    directions, and the count of directions that never decided. Those count
    as one clock period, which lies beyond any budget."""
    by_size = {}
    undecided = 0
    for value, delay, _ in measured:
        if delay is not None and (not math.isfinite(delay) or delay <= 0):
            raise DelayError(f"delay {delay} at {value} mV is not a positive time")
        if delay is None:
            undecided += 1
            delay = PERIOD_NS * 1e-9
        by_size.setdefault(abs(value), []).append(delay)
    if any(len(pair) != 2 for pair in by_size.values()):
        raise DelayError("every overdrive needs one frame above and one below the threshold")
    return [(size / 1000, max(pair)) for size, pair in sorted(by_size.items())], undecided


# ------------------------------------------------------------------ run

def run(workdir, header, netlist, vdd, vref, minutes=20):
    """Delay table, budget, threshold and CPU-seconds of one transient."""
    workdir = Path(workdir)
    frames = plan()
    (workdir / "sar_delay.sp").write_text(deck(header, netlist, vdd, vref, frames))
    before = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", "sar_delay.sp"], cwd=workdir, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise DelayError(f"sar_delay ran past {minutes} minutes") from None
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    (workdir / "sar_delay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation interrupted|Timestep too small",
                                           result.stdout + result.stderr, re.MULTILINE):
        raise DelayError(f"ngspice failed on sar_delay, see {workdir / 'sar_delay.log'}")
    try:
        wave = read_waveform(workdir / "sar_delay.txt", ["v(fire_sar)", "v(qs)", "v(clkd)", "v(search)"])
        search_end = frame_start_ns(1 + len(SEARCH_MOVES_MV)) * 1e-9
        threshold_v = median([value for at, value in zip(wave["time"], wave["v(search)"])
                              if search_end - 2e-9 <= at <= search_end])
    except BadRecord as error:
        raise DelayError(str(error)) from None
    measured = delays(wave, frames, vdd)
    table, undecided = delay_table(measured)
    budget = median([budget for _, _, budget in measured])
    return {"table": table, "budget_s": budget, "undecided": undecided, "threshold_v": threshold_v,
            "measured": measured, "cpu_seconds": cpu}


def report(found):
    """Lines of figures, name = number."""
    lines = []
    for overdrive, delay in found["table"]:
        size = f"{overdrive * 1000:g}".replace(".", "p")
        lines.append(f"delay_{size}mv_ps = {delay * 1e12:.1f}")
    lines += [f"budget_ps = {found['budget_s'] * 1e12:.1f}",
              f"undecided = {found['undecided']}",
              f"threshold_code16_mv = {found['threshold_v'] * 1000:.3f}"]
    return lines


def main():
    started = time.process_time()
    try:
        workdir, header, netlist, vdd, vref = signoff_setting(DelayError)
        found = run(workdir, header, netlist, vdd, vref)
    except DelayError as error:
        print(f"sar_delay: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(found)))
    print(f"cpu_seconds = {found['cpu_seconds'] + time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
