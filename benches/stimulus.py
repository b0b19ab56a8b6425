#!/usr/bin/env python3
# ==============================================================================
# stimulus.py    Writes the staircase input of the staircase bench
# ==============================================================================
"""python3 benches/stimulus.py > benches/stimulus_staircase.sp

Conversion j (0 to 63) samples code centre j. The level changes 5 ns after
each sampling instant, inside c2, with a 1 ns ramp.
"""
LSB = 0.0375
FRAME_NS = 25.0
FIRST_SAMPLE_NS = 22.5
CODES = 64


def levels():
    return [(code - 32 + 0.5) * LSB for code in range(CODES)]


def pwl(sign):
    points = []
    for code, level in enumerate(levels()):
        start = 0.0 if code == 0 else FIRST_SAMPLE_NS + FRAME_NS * (code - 1) + 5.0
        volts = 0.6 + sign * level / 2
        if code:
            points.append(f"{start:.1f}n {0.6 + sign * levels()[code - 1] / 2:.6f}")
            points.append(f"{start + 1.0:.1f}n {volts:.6f}")
        else:
            points.append(f"0 {volts:.6f}")
    lines, line = [], []
    for point in points:
        line.append(point)
        if len(line) == 6:
            lines.append("+ " + " ".join(line))
            line = []
    if line:
        lines.append("+ " + " ".join(line))
    return "\n".join(lines)


def main():
    print("* " + "=" * 78)
    print("* stimulus_staircase.sp    Code centres, written by benches/stimulus.py")
    print("* " + "=" * 78)
    print("Vinput_p inp_source 0 pwl(")
    print(pwl(+1) + ")")
    print("Vinput_n inn_source 0 pwl(")
    print(pwl(-1) + ")")


if __name__ == "__main__":
    main()
