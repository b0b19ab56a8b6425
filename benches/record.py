#!/usr/bin/env python3
# ==============================================================================
# record.py    Fixture trim, then a near-Nyquist record on the whole circuit
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from deck import expand, with_parameters  # noqa: E402
from fixture import Fixture, FixtureError  # noqa: E402
from measures import BadRecord, conversions, ideal_code, max_code_error, read_waveform  # noqa: E402
from post import NAMES  # noqa: E402
from trim import find_codes  # noqa: E402

CONVERSIONS = 24


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fixture = Fixture.from_environment(folder)
    fixture.search_centre = False

    # trim on the fixture
    codes = find_codes(fixture)
    for index in sorted(codes):
        print(f"code_{index} = {codes[index]}")

    # whole circuit with those codes
    text = expand("benches/record.sp")
    text = with_parameters(text, **{f"trim_code_{index}": code for index, code in codes.items()})
    lines = text.splitlines()
    lines[1:1] = [f".include {fixture.header}", f".include {fixture.netlist}"]
    deck = folder / "record_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=40 * 60)
    (folder / "record_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FixtureError(f"ngspice failed on the record (exit {result.returncode})")

    # codes against the input at each sampling instant
    wave = read_waveform(folder / "record.txt", [*NAMES.values(), "v(vdd_main)"])
    found = conversions(wave, wave["v(vdd_main)"][0], CONVERSIONS, NAMES)
    for number, (instant, vin, code) in enumerate(found, start=1):
        print(f"conversion {number:2d} at {instant * 1e9:8.3f} ns: input {vin * 1e3:8.2f} mV, "
              f"code {'none' if code is None else code}, ideal {ideal_code(vin)}")
    codes_read = [code for _, _, code in found] + [None] * (CONVERSIONS - len(found))
    ideal = [ideal_code(vin) for _, vin, _ in found] + [0] * (CONVERSIONS - len(found))
    print(f"max_code_error = {max_code_error(codes_read, ideal)}")
    times = os.times()
    print(f"cpu_seconds = {times.children_user + times.children_system + times.user + times.system:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BadRecord, FixtureError) as error:
        raise SystemExit(f"record: {error}")
