#!/usr/bin/env python3
# ==============================================================================
# plot_trim.py    Fixture trim sweep of one comparator
# ==============================================================================
"""python3 benches/plot_trim.py RUN_FOLDER INDEX OUT.png [LABEL]

RUN_FOLDER is one chip bench run on a trimmed mismatch sample. The plot
shows the raw bit that the fixture read at every code, with the threshold
errors that the searches found at code 16 and at the code picked."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def figure_of(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not found:
        raise SystemExit(f"plot_trim: the run printed no {name}")
    return float(found.group(1))


def main():
    folder, index, picture = Path(sys.argv[1]), int(sys.argv[2]), Path(sys.argv[3])
    label = sys.argv[4] if len(sys.argv) > 4 else folder.name
    vdd = None
    readout = {}
    for log in sorted(folder.glob("sweep_*.log")):
        for code, level in re.findall(rf"^sweep {index} (\d+) (\S+)$", log.read_text(), re.MULTILINE):
            readout[int(code)] = float(level)
        found = re.search(r"^Vsupply vdd 0 (\S+)$", log.with_suffix(".sp").read_text(), re.MULTILINE)
        vdd = float(found.group(1)) if found else vdd
    if len(readout) != 32 or vdd is None:
        raise SystemExit(f"plot_trim: comparator {index} has {len(readout)} of 32 codes in {folder}")
    printed = (folder / "command.log").read_text()
    code = int(figure_of(printed, f"code_{index}"))
    offset = figure_of(printed, f"offset_{index}_mv")
    residual = figure_of(printed, f"residual_{index}_mv")

    figure, bits = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    codes = sorted(readout)
    bits.step(codes, [1 if readout[c] > vdd / 2 else 0 for c in codes], where="mid", color="tab:blue",
              label="raw bit at its threshold input")
    bits.set_xlabel("trim code")
    bits.set_ylabel("raw bit")
    bits.set_ylim(-0.2, 1.2)
    bits.set_xlim(-0.5, 31.5)
    errors = bits.twinx()
    errors.plot([16, code], [offset, residual], "o", color="tab:red", label="threshold error (mV)")
    errors.set_ylabel("threshold error (mV)")
    errors.axhline(0, color="tab:red", linewidth=0.5, linestyle=":")
    bits.set_title(f"comparator {index + 1 if index < 7 else 'SAR'}, {label}: code {code} picked, "
                   f"{offset:+.2f} mV at code 16, {residual:+.2f} mV after trim", fontsize=9)
    bits.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    main()
