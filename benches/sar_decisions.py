#!/usr/bin/env python3
# ==============================================================================
# sar_decisions.py    SAR threshold at c3 and c4 against c2
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measures import worst_magnitude  # noqa: E402
from sar_frame import MEDIUM_MOVES_MV, NARROW_MOVES_MV, Search, bench_main  # noqa: E402

CODES = (0, 16, 31)

# The ends of the trim are searched from the code-16 threshold, starting
# where a 3.2 mV step would put them.
EXPECTED_STEP_MV = 3.2


def searches():
    found = []
    for code in (16, 0, 31):
        if code == 16:
            found.append(Search("c2_code16", code, 2))
        else:
            found.append(Search(f"c2_code{code}", code, 2, moves_mv=MEDIUM_MOVES_MV, start="c2_code16",
                                base_mv=(code - 16) * EXPECTED_STEP_MV))
        for decision in (3, 4):
            found.append(Search(f"c{decision}_code{code}", code, decision, moves_mv=NARROW_MOVES_MV,
                                start=f"c2_code{code}"))
    return found


def figures(thresholds):
    """Differences of c3 and c4 from c2 at each code, the worst, and the trim
    step and reach seen on the c2 decision."""
    values = {}
    for code in CODES:
        for decision in (3, 4):
            values[f"c{decision}_code{code}"] = thresholds[f"c{decision}_code{code}"] - thresholds[f"c2_code{code}"]
    _, spread = worst_magnitude(values)
    low, centre, high = (thresholds[f"c2_code{code}"] for code in CODES)
    result = {f"difference_{name}_mv": value for name, value in values.items()}
    result.update({"spread_mv": spread, "offset_mv": centre, "step_mv": (high - low) / (CODES[2] - CODES[0]),
                   "reach_down_mv": centre - low, "reach_up_mv": high - centre})
    return result


def main():
    return bench_main("sar_decisions", searches(), figures)


if __name__ == "__main__":
    sys.exit(main())
