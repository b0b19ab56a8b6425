#!/usr/bin/env python3
# ==============================================================================
# plot_record.py    Codes of a whole-circuit record against the input
# ==============================================================================
"""python3 benches/plot_record.py RECORD.txt OUT.png [TITLE]"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measures import LSB_V, conversions, ideal_code, read_waveform  # noqa: E402
from post import NAMES  # noqa: E402


def main():
    record, picture = Path(sys.argv[1]), Path(sys.argv[2])
    title = sys.argv[3] if len(sys.argv) > 3 else record.stem
    wave = read_waveform(record, [*NAMES.values(), "v(vdd_main)"])
    found = conversions(wave, wave["v(vdd_main)"][0], 1000, NAMES)
    time_ns = [t * 1e9 for t in wave["time"]]
    vin_codes = [(p - n) / LSB_V + 32 for p, n in zip(wave[NAMES["vinp"]], wave[NAMES["vinn"]])]

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time_ns, vin_codes, color="0.6", linewidth=0.8, label="input (LSB + 32)")
    axes.step([t * 1e9 for t, _, _ in found], [ideal_code(vin) for _, vin, _ in found], where="post",
              color="tab:blue", linewidth=0.8, label="ideal code")
    axes.plot([t * 1e9 for t, _, code in found if code is not None],
              [code for _, _, code in found if code is not None], "o", color="tab:red", markersize=3,
              label="code")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("code")
    axes.set_ylim(-2, 65)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    main()
