#!/usr/bin/env python3
# ==============================================================================
# agree.py    Transition levels on the whole circuit and the model
# ==============================================================================
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from deck import expand  # noqa: E402
from fixture import (READ_NS, SEARCH_SPAN_MV, SEARCH_STEPS, SETTLE_READ_NS, Fixture, FixtureError,  # noqa: E402
                     frame_start_ns, search_integrator)
from measures import BadRecord, worst_magnitude  # noqa: E402
from model import Frame, Model, ModelError, write_parameters  # noqa: E402
from model_blocks import BlockError, run_deck  # noqa: E402
from parameters import ParameterError, model_parameters  # noqa: E402
from sar_delay import DelayError  # noqa: E402
from trim.procedure import CENTRE_CODE, LSB_MV  # noqa: E402

TRANSITIONS = (24, 32, 40)
OUTPUTS = [f"dout_{bit}" for bit in range(6)]


class AgreeError(RuntimeError):
    """A run that failed or a level left unread."""


def ideal_transition_v(code):
    """Input at which the ideal converter moves from code - 1 to code."""
    return (code - 32) * LSB_MV / 1000


def circuit_deck(header, netlist, vdd, transitions=TRANSITIONS):
    """Whole circuit at trim code 16, one bisection a transition in one
    transient. Frame 0 is a warm-up conversion, and transition j takes
    frames 1 + 8 j to 8 + 8 j, one conversion a step."""
    count = 1 + SEARCH_STEPS
    frames = 1 + count * len(transitions)
    text = expand("benches/harness.sp")
    lines = [f"foreflash-sar agree: transitions {', '.join(map(str, transitions))} on the whole circuit",
             f".include {header}", f".include {netlist}",
             ".param " + " ".join(f"trim_code_{index}={CENTRE_CODE}" for index in range(8)),
             ".param trim_mode=0 reset_release=8.75n",
             text, "Vripple vdd vdd_main 0", expand("benches/macro.sp"),
             ".option num_threads=1 klu", "",
             "* output code as a level, one volt a code",
             "Bcode code 0 V = " + " + ".join(f"(v({pin}) > {vdd / 2:.3f} ? {2 ** bit} : 0)"
                                               for bit, pin in enumerate(OUTPUTS))]
    offsets = []
    for number, code in enumerate(transitions):
        start_frame = 1 + number * count
        gate = [1.0 if start_frame <= frame < start_frame + count else 0.0 for frame in range(frames)]
        lines += search_integrator(number, start_frame, count, gate, f"v(code) > {code - 0.5}")
        offsets.append(f"v(gate_{number}) * (v(search_{number}) + {ideal_transition_v(code):.6f})")
    level = " + ".join(offsets)
    lines += ["", "* inputs, 50 ohm a side in the harness",
              f"Binput_p inp_source 0 V = 0.6 + ({level}) / 2",
              f"Binput_n inn_source 0 V = 0.6 - ({level}) / 2",
              ".save v(code) " + " ".join(f"v(search_{number})" for number in range(len(transitions))),
              ".control",
              f"tran 50p {frame_start_ns(frames - 1) + SETTLE_READ_NS + 0.5:.3f}n"]
    for number, code in enumerate(transitions):
        start_frame = 1 + number * count
        for step in range(start_frame + 1, start_frame + count):
            lines += ["let read = -1", f"meas tran read find v(code) at={frame_start_ns(step) + READ_NS:.3f}n",
                      f"echo \"step {code} {step - start_frame} $&read\""]
        at = frame_start_ns(start_frame + count - 1) + SETTLE_READ_NS
        lines += ["let found = -1", f"meas tran found find v(search_{number}) at={at:.3f}n",
                  f"echo \"transition {code} $&found\""]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def circuit_levels(output, transitions=TRANSITIONS):
    """Transition levels (V) from the deck's echo lines; every step must read
    a whole code and every search must end inside its range."""
    levels = {}
    for code in transitions:
        steps = re.findall(rf"^step {code} \d+ (\S+)$", output, re.MULTILINE)
        if len(steps) != SEARCH_STEPS:
            raise AgreeError(f"transition {code}: {len(steps)} of {SEARCH_STEPS} steps read")
        for read in steps:
            value = float(read)
            if not (0 <= value <= 63 and abs(value - round(value)) < 0.01):
                raise AgreeError(f"transition {code}: an output read {value}, not a code")
        found = re.search(rf"^transition {code} (\S+)$", output, re.MULTILINE)
        if not found:
            raise AgreeError(f"transition {code}: no level printed")
        moved = float(found.group(1))
        if abs(moved) * 1000 > SEARCH_SPAN_MV / 2 - 1.0:
            raise AgreeError(f"transition {code}: the search ended at the edge of its range ({moved * 1e3:+.1f} mV)")
        levels[code] = ideal_transition_v(code) + moved
    return levels


def transition_error_lsb(circuit, model):
    """Largest |model - circuit| over the transitions, in LSB."""
    if set(circuit) != set(model) or not circuit:
        raise AgreeError(f"transitions differ: circuit {sorted(circuit)}, model {sorted(model)}")
    _, worst = worst_magnitude({code: (model[code] - circuit[code]) * 1000 / LSB_MV for code in circuit})
    return abs(worst)


def model_transitions(model, transitions=TRANSITIONS, steps=30):
    """Transition levels (V) of the model at trim code 16, by bisection."""
    levels = {}
    for code in transitions:
        span = SEARCH_SPAN_MV / 2000
        low, high = ideal_transition_v(code) - span, ideal_transition_v(code) + span
        for _ in range(steps):
            middle = (low + high) / 2
            ((dout, _),) = model.convert([Frame(middle)], f"transition_{code}")
            if dout >= code:
                high = middle
            else:
                low = middle
        if abs((low + high) / 2 - ideal_transition_v(code)) > span - 1e-6:
            raise AgreeError(f"transition {code} of the model lies outside its search range")
        levels[code] = (low + high) / 2
    return levels


def run_circuit(folder, header, netlist, vdd, minutes=60):
    output, _ = run_deck(folder, "agree_circuit", circuit_deck(header, netlist, vdd), minutes)
    return circuit_levels(output)


def main():
    fixture = Fixture.from_environment()
    fixture.parallel = 2
    folder = Path(fixture.workdir)
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # whole circuit beside the fixture's two search passes at code 16, the
    # only code at which this bench converts
    with ThreadPoolExecutor(max_workers=1) as pool:
        circuit_job = pool.submit(run_circuit, folder, fixture.header, fixture.netlist, fixture.vdd)
        table = fixture.thresholds_at_codes(list(range(8)), [CENTRE_CODE])
        circuit = circuit_job.result()

    # model with the same trim codes, its noise and skews off
    values = model_parameters(fixture, table, corner, 0, noise=False, skews=False, bench="agree",
                              only_code=CENTRE_CODE)
    write_parameters(folder / "agree.params", values)
    model = model_transitions(Model(folder / "agree.params", folder / "model"))

    for code in TRANSITIONS:
        print(f"transition_{code}_circuit_mv = {circuit[code] * 1000:.3f}")
        print(f"transition_{code}_model_mv = {model[code] * 1000:.3f}")
    print(f"transition_error_lsb = {transition_error_lsb(circuit, model):.4f}")
    times = os.times()
    print(f"cpu_seconds = {times.children_user + times.children_system + times.user + times.system:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (AgreeError, BadRecord, FixtureError, ModelError, ParameterError, BlockError, DelayError) as error:
        raise SystemExit(f"agree: {error}")
