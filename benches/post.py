#!/usr/bin/env python3
# ==============================================================================
# post.py    Figures of the whole-circuit decks from their records
# ==============================================================================
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measures import (BadRecord, code_span, conversions, ideal_code, power_mw,  # noqa: E402
                      read_table, read_waveform, wrong_codes)

PHI_SE = "v(xmacro.xcore.phi_se)"
NAMES = {"phi_se": PHI_SE, "vinp": "v(vinp)", "vinn": "v(vinn)", "dvalid": "v(dvalid)",
         **{f"dout{bit}": f"v(dout_{bit})" for bit in range(6)}}
COUNTS = {"staircase": 64, "frame": 4, "ripple": 25}


def record(folder, bench):
    wave = read_waveform(folder / f"{bench}.txt", [*NAMES.values(), "v(vdd_main)"])
    vdd = wave["v(vdd_main)"][0]
    found = conversions(wave, vdd, COUNTS[bench], NAMES)
    for number, (instant, vin, code) in enumerate(found, start=1):
        print(f"conversion {number:2d} at {instant * 1e9:8.3f} ns: input {vin * 1e3:8.2f} mV, "
              f"code {'none' if code is None else code}, ideal {ideal_code(vin)}")
    missing = COUNTS[bench] - len(found)
    if missing:
        print(f"note: {missing} conversions are missing from the record")
    return found, missing


def cpu_seconds(folder):
    log = folder / "run.log"
    if log.is_file():
        found = re.search(r"Total analysis time \(seconds\) = (\S+)", log.read_text())
        if found:
            print(f"cpu_seconds = {float(found.group(1)):.0f}")


def main():
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench in ("staircase", "frame"):
        found, missing = record(folder, bench)
        codes = [code for _, _, code in found]
        print(f"wrong_codes = {wrong_codes(codes, [ideal_code(vin) for _, vin, _ in found]) + missing}")
    elif bench == "ripple":
        found, missing = record(folder, bench)
        codes = [code for _, _, code in found] + [None] * missing
        print(f"code_span = {code_span(codes)}")
    elif bench == "power":
        (row,) = read_table(folder / "power.txt", ["vdd", "vref", "i_vdd", "i_vref"])
        supplies = {"vdd": (row["vdd"], row["i_vdd"]), "vref": (row["vref"], row["i_vref"])}
        for name, (volts, amperes) in supplies.items():
            print(f"{name}_mw = {volts * amperes * 1e3:.4f}")
        print(f"total_mw = {power_mw(supplies):.4f}")
    else:
        raise SystemExit(f"unknown bench {bench}")
    cpu_seconds(folder)


if __name__ == "__main__":
    try:
        main()
    except BadRecord as error:
        raise SystemExit(f"post: {error}")
