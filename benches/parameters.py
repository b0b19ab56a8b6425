# ==============================================================================
# parameters.py    Model parameters from the chip bench's block runs
# ==============================================================================
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from deck import expand  # noqa: E402
from held import COLUMNS as HELD_COLUMNS, figures as held_figures  # noqa: E402
from measures import read_table  # noqa: E402
from model_blocks import run_deck  # noqa: E402
from trim.procedure import CODES, threshold_target_mv  # noqa: E402

# slope of the held deck's ramp frame, differential
HELD_SLOPE_V_PER_S = 0.15e9


class ParameterError(RuntimeError):
    """A block run that failed or a parameter that cannot be formed."""


def threshold_table(index, errors_mv):
    """Trip point (V at the ADC input) of comparator index at every code,
    piecewise linear through the searched codes and carried on beyond the
    end ones by the nearest segment. errors_mv is {code: threshold less its
    target, mV}, with two codes at least."""
    points = sorted(errors_mv.items())
    if len(points) < 2:
        raise ParameterError(f"comparator {index}: {len(points)} searched code, two are needed for a step")
    for code, value in points:
        if code not in CODES or not math.isfinite(value):
            raise ParameterError(f"comparator {index}: bad search result {value} at code {code}")
    target = threshold_target_mv(index)
    table = []
    for code in CODES:
        segment = next((number for number in range(len(points) - 1) if code <= points[number + 1][0]),
                       len(points) - 2)
        (low, low_value), (high, high_value) = points[segment], points[segment + 1]
        value = low_value + (high_value - low_value) * (code - low) / (high - low)
        table.append((target + value) / 1000)
    return table


def flash_skews(figures):
    """Sampling instant of each flash comparator less the SAR's (s), from the
    held bench's difference at its ramp of 0.15 V/ns."""
    skews = {}
    for k in range(1, 8):
        name = f"difference_{k}_mv"
        if name not in figures or not math.isfinite(figures[name]):
            raise ParameterError(f"the held run gave no {name}")
        skews[k] = figures[name] / 1000 / HELD_SLOPE_V_PER_S
    return skews


def held_run(folder, header, netlist, minutes=20):
    """The held deck at the bench's corner and sample, and its figures."""
    lines = expand("benches/held.sp").splitlines()
    lines[1:1] = [f".include {header}", f".include {netlist}"]
    run_deck(folder, "held_run", "\n".join(lines) + "\n", minutes)
    return held_figures(read_table(Path(folder) / "held.txt", HELD_COLUMNS))
