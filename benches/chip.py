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

from fixture import Fixture  # noqa: E402
from measures import worst_magnitude  # noqa: E402
from trim import trim  # noqa: E402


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

    # A sample takes about 30 CPU-minutes, so CI trims the first mismatch
    # sample at each corner only.
    sample = int(os.environ.get("SIGNOFF_SEED") or 0) % 10_000
    if sample != 1:
        print(f"note: mismatch sample {sample} is not trimmed: the fixture trim runs on sample 1 at each corner")
        return

    report = trim(fixture)

    # per comparator
    for index in sorted(report.codes):
        print(f"code_{index} = {report.codes[index]}")
        print(f"offset_{index}_mv = {report.offset_mv[index]:.3f}")
        print(f"residual_{index}_mv = {report.residual_mv[index]:.3f}")
        step = report.step_mv(index)
        if step is not None:
            print(f"step_{index}_mv = {step:.3f}")

    # worst of the chip
    _, residual = worst_magnitude(report.residual_mv)
    _, offset = worst_magnitude(report.offset_mv)
    steps = [report.step_mv(index) for index in report.codes if report.step_mv(index) is not None]
    print(f"residual_mv = {residual:.3f}")
    print(f"offset_mv = {offset:.3f}")
    if steps:
        print(f"trim_step_min_mv = {min(steps):.3f}")
        print(f"trim_step_max_mv = {max(steps):.3f}")
    print("note: dnl_lsb, missing_codes and sndr_db come from the model, which is not built yet")
    times = os.times()
    print(f"cpu_seconds = {times.children_user + times.children_system + times.user + times.system:.0f}")
    print(f"fixture_runs = {fixture.runs}")


if __name__ == "__main__":
    main()
