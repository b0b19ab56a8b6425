#!/usr/bin/env python3
# ==============================================================================
# chip.py    Fixture trim, block runs and the model's figures
# ==============================================================================
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_blocks  # noqa: E402
import sar_delay  # noqa: E402
from fixture import Fixture, FixtureError, trim_everywhere  # noqa: E402
from measures import BadRecord, worst_magnitude  # noqa: E402
from model import Model, ModelError, ModelTarget, model_dnl, model_sndr, write_parameters  # noqa: E402
from parameters import NOMINAL_CODES, ParameterError, model_parameters  # noqa: E402
from trim import GarbledReadout, pick_code, trim  # noqa: E402
from trim.procedure import CENTRE_CODE, CODES  # noqa: E402

TRIMMED = {("tt", 1)}

# A comparator trimmed at code 16 on a mismatch sample is searched at
# SECOND_CODE in the residual pass instead, so that its step is measured too.
SECOND_CODE = 24

# Frames a code of the model's trim, so that its noise gives a fraction of
# ones at each code as the tester reads it.
MODEL_FRAMES = 16


def with_mismatch(header):
    found = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", Path(header).read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"chip: {header} does not say whether mismatch is on")
    return float(found.group(1)) != 0


def fixture_trim(fixture):
    """Trim of the fixture: offsets, codes, residuals and steps printed.
    Returns the searched threshold errors {index: {code: mV}}, or None where
    a readout was refused."""
    indices = list(range(8))

    # sweeps, with the thresholds at code 16 searched in the same transients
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
    searched = {index: (code if code != CENTRE_CODE else SECOND_CODE) for index, code in codes.items()}
    found = fixture.threshold_error_mv(searched) if codes else {}
    residuals, steps = {}, []
    for index in sorted(codes):
        residuals[index] = found[index] if codes[index] != CENTRE_CODE else offsets[index]
        print(f"code_{index} = {codes[index]}")
        print(f"residual_{index}_mv = {residuals[index]:.3f}")
        step = (found[index] - offsets[index]) / (searched[index] - CENTRE_CODE)
        steps.append(step)
        print(f"step_{index}_mv = {step:.3f}")

    # worst of the chip, only where every comparator was trimmed
    if refused:
        print(f"note: no residual_mv, because the readouts of comparators {refused} were refused")
        return None
    _, residual = worst_magnitude(residuals)
    print(f"residual_mv = {residual:.3f}")
    print(f"trim_step_min_mv = {min(steps):.3f}")
    print(f"trim_step_max_mv = {max(steps):.3f}")
    return {index: {CENTRE_CODE: offsets[index], searched[index]: found[index]} for index in indices}


def nominal_searches(fixture):
    """Thresholds of every comparator at the nominal codes, offsets printed."""
    table = fixture.thresholds_at_codes(list(range(8)), NOMINAL_CODES)
    for index in range(8):
        print(f"offset_{index}_mv = {table[index][CENTRE_CODE]:.3f}")
        step = ((table[index][NOMINAL_CODES[1]] - table[index][NOMINAL_CODES[0]])
                / (NOMINAL_CODES[1] - NOMINAL_CODES[0]))
        print(f"step_{index}_mv = {step:.3f}")
    _, offset = worst_magnitude({index: table[index][CENTRE_CODE] for index in range(8)})
    print(f"offset_mv = {offset:.3f}")
    return table


def model_figures(folder, values, nominal):
    """Trim on the model, then its DNL ramp and, without mismatch, its FFT."""
    write_parameters(folder / "model.params", values)
    model = Model(folder / "model.params", folder / "model")
    report = trim(ModelTarget(model, frames=MODEL_FRAMES))
    for index in sorted(report.codes):
        print(f"model_code_{index} = {report.codes[index]}")
    _, residual = worst_magnitude(report.residual_mv)
    print(f"model_residual_mv = {residual:.3f}")
    dnl, missing = model_dnl(model, report.codes)
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"missing_codes = {missing}")
    if nominal:
        print(f"sndr_db = {model_sndr(model, report.codes):.3f}")


def main():
    fixture = Fixture.from_environment()
    mismatch = with_mismatch(fixture.header)
    sample = int(os.environ.get("SIGNOFF_SEED") or 0) % 10_000 if mismatch else 0
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # A trim at reltol 1e-4 costs about two CPU-hours, so CI trims one sample
    # at one corner, with the two passes of each step side by side. The make
    # target long_trims sets FOREFLASH_TRIM_ALL=1 and trims every sample.
    if mismatch and not trim_everywhere() and (corner, sample) not in TRIMMED:
        print(f"note: mismatch sample {sample} at {corner} is not trimmed: CI trims only "
              + ", ".join(f"sample {number} at {name}" for name, number in TRIMMED)
              + ", so this sample prints no residual_mv, dnl_lsb or missing_codes")
        return
    fixture.parallel = 2

    errors = fixture_trim(fixture) if mismatch else nominal_searches(fixture)
    if errors is None:
        print("note: no model figures, because the fixture trim was refused")
    else:
        values = model_parameters(fixture, errors, corner, sample)
        model_figures(Path(fixture.workdir), values, not mismatch)
    times = os.times()
    print(f"cpu_seconds = {times.children_user + times.children_system + times.user + times.system:.0f}")
    print(f"fixture_runs = {fixture.runs}")


if __name__ == "__main__":
    try:
        main()
    except (BadRecord, FixtureError, GarbledReadout, ModelError, ParameterError,
            model_blocks.BlockError, sar_delay.DelayError) as error:
        raise SystemExit(f"chip: {error}")
