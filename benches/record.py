#!/usr/bin/env python3
# ==============================================================================
# record.py    Fixture trim, then a near-Nyquist record on the whole circuit
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from deck import expand, with_parameters  # noqa: E402
from fixture import Fixture, FixtureError, trim_everywhere  # noqa: E402
from measures import (BadRecord, conversions, crossing_near, held_input, ideal_code, max_code_error,  # noqa: E402
                      median, read_waveform, trip_levels, value_at)
from model_blocks import BlockError, run_deck  # noqa: E402
from post import NAMES  # noqa: E402
from trim import GarbledReadout, find_codes  # noqa: E402

CONVERSIONS = 24
CORNERS = ("tt",)

# The SAR's top-plate difference is read late in the high half of c2, c3 and
# c4, after the DAC has settled and before the comparator fires. Conversions
# whose input moves slower than MIN_SLOPE near the sampling edge give no
# usable instant and are left out of the aperture figure.
PLATE_READS_NS = (7.0, 12.0, 17.0)
MIN_SLOPE_V_PER_NS = 0.05
TOP_P = "v(xmacro.xcore.top_p)"
TOP_N = "v(xmacro.xcore.top_n)"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fixture = Fixture.from_environment(folder)
    fixture.search_centre = False
    fixture.parallel = 2

    # A fixture trim at reltol 1e-4 costs over an hour of CPU, so CI converts
    # the record at typical only. The make target long_trims sets
    # FOREFLASH_TRIM_ALL=1 and converts it at every corner.
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not trim_everywhere() and corner not in CORNERS:
        print(f"note: no record at {corner}: CI trims and converts at {', '.join(CORNERS)} only")
        return

    # trim on the fixture
    codes = find_codes(fixture)
    for index in sorted(codes):
        print(f"code_{index} = {codes[index]}")

    # whole circuit with those codes
    text = expand("benches/record.sp")
    text = with_parameters(text, **{f"trim_code_{index}": code for index, code in codes.items()})
    lines = text.splitlines()
    lines[1:1] = [f".include {fixture.header}", f".include {fixture.netlist}"]
    run_deck(folder, "record_run", "\n".join(lines) + "\n", 40)

    analyse(folder)
    times = os.times()
    print(f"cpu_seconds = {times.children_user + times.children_system + times.user + times.system:.0f}")


def analyse(folder):
    """Figures of a record run: aperture delay and code errors."""
    # effective sampling instant of each conversion, from its held input
    wave = read_waveform(folder / "record.txt", [*NAMES.values(), "v(vdd_main)", "v(clk)", TOP_P, TOP_N])
    time = wave["time"]
    vdd = wave["v(vdd_main)"][0]
    vin = [positive - negative for positive, negative in zip(wave["v(vinp)"], wave["v(vinn)"])]
    found = conversions(wave, vdd, CONVERSIONS, NAMES)
    edges, delays = [], []
    for instant, _, code in found:
        edge = crossing_near(time, wave["v(clk)"], vdd / 2, instant - 0.25e-9, 0.5e-9)
        edges.append(edge)
        if code is None:
            continue
        slope = (value_at(time, vin, instant + 0.1e-9) - value_at(time, vin, instant - 0.1e-9)) / 0.2
        if abs(slope) < MIN_SLOPE_V_PER_NS:
            continue
        differences = [value_at(time, wave[TOP_P], instant + at * 1e-9) - value_at(time, wave[TOP_N], instant + at * 1e-9)
                       for at in PLATE_READS_NS]
        held = held_input(trip_levels(code), differences)
        delays.append(crossing_near(time, vin, held, instant, 1e-9) - edge)
    aperture = median(delays)
    print(f"aperture_delay_ps = {aperture * 1e12:.1f}")
    print(f"aperture_conversions = {len(delays)}")

    # codes against the input at the effective instant
    ideal = []
    for number, ((instant, _, code), edge) in enumerate(zip(found, edges), start=1):
        sample = value_at(time, vin, edge + aperture)
        ideal.append(ideal_code(sample))
        print(f"conversion {number:2d} at {instant * 1e9:8.3f} ns: input {sample * 1e3:8.2f} mV, "
              f"code {'none' if code is None else code}, ideal {ideal[-1]}")
    codes_read = [code for _, _, code in found] + [None] * (CONVERSIONS - len(found))
    ideal += [0] * (CONVERSIONS - len(found))
    print(f"max_code_error = {max_code_error(codes_read, ideal)}")


if __name__ == "__main__":
    try:
        main()
    except (BadRecord, BlockError, FixtureError, GarbledReadout) as error:
        raise SystemExit(f"record: {error}")
