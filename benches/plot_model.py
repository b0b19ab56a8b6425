#!/usr/bin/env python3
# ==============================================================================
# plot_model.py    DNL and spectrum plots from a chip bench run
# ==============================================================================
"""python3 benches/plot_model.py RUN_FOLDER DNL.png SPECTRUM.png [LABEL]

RUN_FOLDER is one chip bench run (the model's codes are in its model/
folder); LABEL names the run on the plots."""
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import RAMP_HITS, TONE_CYCLES, TONE_POINTS, dnl_from_histogram, histogram, read_codes  # noqa: E402
from model import sndr_db  # noqa: E402


def main():
    folder, dnl_picture, spectrum_picture = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    label = sys.argv[4] if len(sys.argv) > 4 else folder.name

    # DNL of the trimmed model's ramp
    ramp = [dout for dout, _ in read_codes(folder / "model" / "dnl_ramp.codes", RAMP_HITS * 64)]
    dnl, worst, missing = dnl_from_histogram(histogram(ramp))
    figure, axes = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    axes.bar(range(1, 63), dnl, width=0.8, color="tab:blue")
    axes.axhline(0.5, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axhline(-0.5, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 63)
    axes.set_ylim(-0.6, 0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"model after trim, {label}: largest |DNL| {worst:.3f} LSB, {missing} missing codes",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(dnl_picture)
    print(f"wrote {dnl_picture}")

    # spectrum of the coherent tone
    codes = numpy.array([dout for dout, _ in read_codes(folder / "model" / "tone.codes", TONE_POINTS)], dtype=float)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    relative = 10 * numpy.log10(numpy.maximum(power / power[TONE_CYCLES], 1e-12))
    frequency_mhz = numpy.arange(len(power)) * 40.0 / TONE_POINTS
    figure, axes = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    axes.plot(frequency_mhz, relative, color="tab:blue", linewidth=0.6)
    axes.set_xlim(0, 20)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"model after trim, {label}: {TONE_POINTS} points at 40 MS/s, "
                   f"SNDR {sndr_db(codes, TONE_CYCLES):.2f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(spectrum_picture)
    print(f"wrote {spectrum_picture}")


if __name__ == "__main__":
    main()
