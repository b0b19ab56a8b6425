#!/usr/bin/env python3
# ==============================================================================
# held.py    Flash minus SAR held input from the held deck
# ==============================================================================
"""Each comparator's top-plate difference is a straight line of the input it
holds. Static frames at known levels give that line for every comparator,
and the ramp frame's difference, read through it, gives the input that the
comparator held. The held values differ only by when each comparator
sampled, because every static offset and attenuation cancels."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measures import BadRecord, read_table, worst_magnitude  # noqa: E402

FLASH = [f"f{k}" for k in range(1, 8)]
COLUMNS = ["frame", "kind", "level", "slope", "crossing", "clock", "sar", *FLASH]
WARM_UP, STATIC, RAMP = 0, 1, 2
# Any plate that passes less than this share of its input is taken as a
# broken record, not a gain.
MIN_GAIN = 0.05
# held.sp leaves 2 kV in a column whose read found no fire edge.
UNREAD_V = 10.0


def line(levels, differences):
    """Gain and offset of a least-squares line through (level, difference)."""
    if len(levels) < 2 or len(levels) != len(differences) or len(set(levels)) < 2:
        raise BadRecord("calibration needs at least two static frames at distinct levels")
    mean_level = sum(levels) / len(levels)
    mean_difference = sum(differences) / len(differences)
    spread = sum((level - mean_level) ** 2 for level in levels)
    gain = sum((level - mean_level) * (difference - mean_difference)
               for level, difference in zip(levels, differences)) / spread
    if not math.isfinite(gain) or abs(gain) < MIN_GAIN:
        raise BadRecord(f"a top-plate gain of {gain:.4g} does not follow the input")
    return gain, mean_difference - gain * mean_level


def held_inputs(rows):
    """The ramp frame's held input (V) of every comparator, with the ramp."""
    kinds = {int(row["kind"]) for row in rows}
    if not kinds <= {WARM_UP, STATIC, RAMP}:
        raise BadRecord(f"unknown frame kinds {sorted(kinds - {WARM_UP, STATIC, RAMP})}")
    static = [row for row in rows if row["kind"] == STATIC]
    ramps = [row for row in rows if row["kind"] == RAMP]
    if len(ramps) != 1:
        raise BadRecord(f"{len(ramps)} ramp frames, not one")
    (ramp,) = ramps
    for row in rows:
        for name in ["sar", *FLASH]:
            if not abs(row[name]) < UNREAD_V:
                raise BadRecord(f"frame {row['frame']:.0f}: the {name} plates were not read ({row[name]:.4g} V)")
    if ramp["slope"] == 0:
        raise BadRecord("the ramp frame has no slope")
    held = {}
    for name in ["sar", *FLASH]:
        gain, offset = line([row["level"] for row in static], [row[name] for row in static])
        held[name] = (ramp[name] - offset) / gain
    return held, ramp


def figures(rows):
    """Figures of the bench: the held difference of each flash comparator
    and its worst, in mV, and the SAR's aperture delay from the clock pin."""
    held, ramp = held_inputs(rows)
    differences = {name: (held[name] - held["sar"]) * 1e3 for name in FLASH}
    _, worst = worst_magnitude(differences)
    instant = ramp["crossing"] + (held["sar"] - ramp["level"]) / ramp["slope"]
    result = {f"difference_{name[1:]}_mv": value for name, value in differences.items()}
    result["difference_mv"] = worst
    result["aperture_ps"] = (instant - ramp["clock"]) * 1e12
    return result


def cpu_seconds(log):
    found = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not found:
        raise BadRecord("the run log holds no analysis time")
    return float(found.group(1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(read_table(folder / "held.txt", COLUMNS)).items():
        print(f"{name} = {value:.4f}")
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise BadRecord(f"cannot read the run log: {error}") from None
    print(f"cpu_seconds = {cpu_seconds(log):.0f}")


if __name__ == "__main__":
    try:
        main()
    except BadRecord as error:
        raise SystemExit(f"held: {error}")
