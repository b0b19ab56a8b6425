#!/usr/bin/env python3
# ==============================================================================
# trim_ripple_sar.py    SAR trimmed threshold against a shifted supply
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measures import worst_magnitude  # noqa: E402
from sar_frame import MEDIUM_MOVES_MV, NARROW_MOVES_MV, Search, bench_main  # noqa: E402

CODES = (0, 31)
SHIFT_MV = 25.0

# code 31 is searched from code 0's threshold, where a 3.2 mV step puts it
EXPECTED_STEP_MV = 3.2


def searches():
    return [Search("high_code0", 0, 2, supply_mv=SHIFT_MV),
            Search("low_code0", 0, 2, supply_mv=-SHIFT_MV, moves_mv=NARROW_MOVES_MV, start="high_code0"),
            Search("high_code31", 31, 2, supply_mv=SHIFT_MV, moves_mv=MEDIUM_MOVES_MV, start="high_code0",
                   base_mv=31 * EXPECTED_STEP_MV),
            Search("low_code31", 31, 2, supply_mv=-SHIFT_MV, moves_mv=NARROW_MOVES_MV, start="high_code31")]


def figures(thresholds):
    """Threshold with vdd 25 mV low less the one with vdd 25 mV high, at each
    code, and the worst magnitude."""
    values = {f"code{code}": thresholds[f"low_code{code}"] - thresholds[f"high_code{code}"] for code in CODES}
    _, shift = worst_magnitude(values)
    result = {f"shift_code{code}_mv": values[f"code{code}"] for code in CODES}
    result["shift_mv"] = shift
    return result


def main():
    return bench_main("trim_ripple_sar", searches(), figures)


if __name__ == "__main__":
    sys.exit(main())
