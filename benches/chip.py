#!/usr/bin/env python3
# ==============================================================================
# chip.py    Fixture trim, offsets and residuals of every comparator
# ==============================================================================
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from fixture import Fixture, trim_everywhere  # noqa: E402
from measures import worst_magnitude  # noqa: E402
from trim import GarbledReadout, pick_code  # noqa: E402
from trim.procedure import CENTRE_CODE, CODES  # noqa: E402

TRIMMED = {("tt", 1)}


def with_mismatch(header):
    found = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", Path(header).read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"chip: {header} does not say whether mismatch is on")
    return float(found.group(1)) != 0


def main():
    fixture = Fixture.from_environment()

    # The residual row judges the mismatch samples only. A run without
    # mismatch serves the model rows alone, and the model is not built yet.
    if not with_mismatch(fixture.header):
        print("note: run without mismatch: the fixture trim runs on the mismatch samples, "
              "and dnl_lsb, missing_codes and sndr_db need the model, which is not built yet")
        return

    # A trim at reltol 1e-4 costs about two CPU-hours, so CI trims one sample
    # at one corner, with the two passes of each step side by side. The make
    # target long_trims sets FOREFLASH_TRIM_ALL=1 and trims every sample.
    sample = int(os.environ.get("SIGNOFF_SEED") or 0) % 10_000
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not trim_everywhere() and (corner, sample) not in TRIMMED:
        print(f"note: mismatch sample {sample} at {corner} is not trimmed: CI trims only "
              + ", ".join(f"sample {number} at {name}" for name, number in TRIMMED))
        return
    fixture.parallel = 2

    # sweeps, with the thresholds at code 16 searched in the same transients
    indices = list(range(8))
    readouts = fixture.step_codes(indices, list(CODES))
    offsets = fixture.threshold_error_mv({index: CENTRE_CODE for index in indices})
    for index in indices:
        print(f"offset_{index}_mv = {offsets[index]:.3f}")
    _, offset = worst_magnitude(offsets)
    print(f"offset_mv = {offset:.3f}")

    # codes, then the residual at each code picked
    codes, refused = {}, []
    for index in indices:
        try:
            codes[index] = pick_code(readouts[index], fixture.frames)
        except GarbledReadout as error:
            refused.append(index)
            shape = "".join(str(ones) for _, ones in sorted(readouts[index]))
            print(f"note: comparator {index}: readout refused ({error}), codes 0 to 31 read {shape}")
    residuals = fixture.threshold_error_mv(codes) if codes else {}
    steps = []
    for index in sorted(codes):
        print(f"code_{index} = {codes[index]}")
        print(f"residual_{index}_mv = {residuals[index]:.3f}")
        if codes[index] != CENTRE_CODE:
            steps.append((residuals[index] - offsets[index]) / (codes[index] - CENTRE_CODE))
            print(f"step_{index}_mv = {steps[-1]:.3f}")

    # worst of the chip, only where every comparator was trimmed
    if refused:
        print(f"note: no residual_mv, because the readouts of comparators {refused} were refused")
    else:
        _, residual = worst_magnitude(residuals)
        print(f"residual_mv = {residual:.3f}")
    if steps:
        print(f"trim_step_min_mv = {min(steps):.3f}")
        print(f"trim_step_max_mv = {max(steps):.3f}")
    print("note: dnl_lsb, missing_codes and sndr_db come from the model, which is not built yet")
    times = os.times()
    print(f"cpu_seconds = {times.children_user + times.children_system + times.user + times.system:.0f}")
    print(f"fixture_runs = {fixture.runs}")


if __name__ == "__main__":
    main()
