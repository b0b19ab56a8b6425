# ==============================================================================
# parameters.py    Model parameters from the chip bench's block runs
# ==============================================================================
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from deck import expand  # noqa: E402
from held import COLUMNS as HELD_COLUMNS, figures as held_figures  # noqa: E402
from measures import read_table  # noqa: E402
import model_blocks  # noqa: E402
import sar_delay  # noqa: E402
from model_blocks import run_deck  # noqa: E402
from trim.procedure import CODES, threshold_target_mv  # noqa: E402

# A run without mismatch searches every threshold at these codes, and the
# model carries each line on beyond them.
NOMINAL_CODES = (16, 24)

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


def comparator_thresholds(errors, only_code=None):
    """threshold_INDEX_CODE of the parameter file (V) from the searched errors
    {index: {code: mV}}: piecewise linear through the searched codes, or, with
    only_code, that code's threshold at every code, where every comparator
    was searched at only_code alone."""
    values = {}
    for index in range(8):
        if only_code is None:
            table = threshold_table(index, errors[index])
        elif set(errors[index]) == {only_code} and math.isfinite(errors[index][only_code]):
            table = [(threshold_target_mv(index) + errors[index][only_code]) / 1000] * len(CODES)
        else:
            raise ParameterError(f"comparator {index}: searched at codes {sorted(errors[index])}, "
                                 f"not at code {only_code} alone")
        for code, threshold in enumerate(table):
            values[f"threshold_{index}_{code}"] = threshold
    return values


def model_parameters(fixture, errors, corner, sample, noise=True, skews=True, bench="chip", only_code=None):
    """Every parameter of the model from block runs at this corner and sample.
    A bench that compares the model with a noiseless transient of static
    inputs sets noise and skews False, and those names are written as zero
    with the reason. A bench whose model converts at one trim code only
    gives it as only_code, with each comparator searched at that code alone,
    and every code's threshold is then that one."""
    folder, header, netlist = fixture.workdir, fixture.header, fixture.netlist
    vdd, vref = fixture.vdd, fixture.vref
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    values = {"vdd": vdd, "vref": vref, "temperature_c": temperature, "seed": 1 + sample, "source": []}

    # comparator thresholds from the fixture's searches
    values.update(comparator_thresholds(errors, only_code))
    searched = sorted({code for points in errors.values() for code in points})
    if only_code is None:
        values["source"].append(f"threshold_*: fixture searches at codes {', '.join(map(str, searched))} "
                                f"({bench} bench, {corner}, sample {sample}), piecewise linear in the code")
    else:
        values["source"].append(f"threshold_*: fixture search at code {only_code} ({bench} bench, {corner}, "
                                f"sample {sample}), the same at every code, because this bench converts "
                                f"at code {only_code} only")

    # SAR comparator delay and the time it has
    found = sar_delay.run(folder, header, netlist, vdd, vref)
    values["sar_delay_points"] = len(found["table"])
    for point, (overdrive, delay) in enumerate(found["table"]):
        values[f"sar_overdrive_{point}"] = overdrive
        values[f"sar_delay_{point}"] = delay
    values["sar_budget_s"] = found["budget_s"]
    values["source"].append(f"sar_delay_*, sar_budget_s: sar_delay block run ({corner}, sample {sample}, "
                            f"{found['cpu_seconds']:.0f} CPU-s)")

    # DAC shares and parasitic
    dac, source = model_blocks.dac_shares(folder, header, netlist, vdd, vref)
    values.update(dac)
    values["source"].append(source)

    # Noise estimates. Both comparators are given the SAR comparator's
    # decision time at its largest overdrive, because the flash comparator
    # has no delay run of its own.
    if noise:
        decision_s = found["table"][-1][1]
        estimates, source = model_blocks.noise_estimates(folder, header, netlist, vdd, vref, dac,
                                                         decision_s, decision_s)
        values.update(estimates)
        values["source"].append(source)
    else:
        values.update({"sar_noise_v": 0.0, "flash_noise_v": 0.0, "sampling_noise_v": 0.0})
        values["source"].append("*_noise_v: zero, because the model is compared with a transient, which has no noise")

    # flash sampling instants from the held deck
    if skews:
        for k, skew in flash_skews(held_run(folder, header, netlist)).items():
            values[f"flash_skew_{k}_s"] = skew
        values["source"].append(f"flash_skew_*: held deck, difference at 0.15 V/ns ({corner}, sample {sample})")
    else:
        values.update({f"flash_skew_{k}_s": 0.0 for k in range(1, 8)})
        values["source"].append("flash_skew_*: zero, not run, because the inputs are static through every sampling edge")
    return values
