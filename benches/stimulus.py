#!/usr/bin/env python3
# ==============================================================================
# stimulus.py    Writes the PWL inputs of the whole-circuit benches
# ==============================================================================
"""python3 benches/stimulus.py staircase > benches/stimulus_staircase.sp
python3 benches/stimulus.py frame > benches/stimulus_frame.sp
python3 benches/stimulus.py ripple > benches/stimulus_ripple.sp

Conversion j samples at FIRST_SAMPLE_NS + j x 25 ns. An input level changes
5 ns after each sampling instant, inside c2, with a 1 ns ramp.
"""
import sys

LSB = 0.0375
FRAME_NS = 25.0
FIRST_SAMPLE_NS = 22.5
CODES = 64

# Four conversions that visit thermometer counts 0, 3, 5 and 7 and every
# SAR bit in both states.
FRAME_CODES = (5, 26, 43, 60)

# The ripple is 50 mV peak to peak, square, 25 MHz, 1 ns edges. Its first
# edge starts 0.2 ns after a falling clock edge, and every group of five
# conversions moves it 1 ns later, so its edges visit every nanosecond of
# the 5 ns cycle over 25 conversions.
RIPPLE_PP = 0.05
RIPPLE_HALF_NS = 20.0
RIPPLE_EDGE_NS = 1.0
RIPPLE_START_NS = 0.2
RIPPLE_GROUP = 5
RIPPLE_CONVERSIONS = 25


def centre(code):
    return (code - 32 + 0.5) * LSB


def levels():
    return [centre(code) for code in range(CODES)]


def conversion_pwl(values, sign):
    """Points of one input side holding values[j] at sampling instant j."""
    points = [(0.0, 0.6 + sign * values[0] / 2)]
    for index in range(1, len(values)):
        start = FIRST_SAMPLE_NS + FRAME_NS * (index - 1) + 5.0
        points.append((start, 0.6 + sign * values[index - 1] / 2))
        points.append((start + 1.0, 0.6 + sign * values[index] / 2))
    return points


def ripple_edges():
    """Start times of the ripple's edges over the whole record."""
    stop = FIRST_SAMPLE_NS + FRAME_NS * (RIPPLE_CONVERSIONS + 1)
    group_starts = [FIRST_SAMPLE_NS - 5.0 + FRAME_NS * RIPPLE_GROUP * group
                    for group in range(1, RIPPLE_CONVERSIONS // RIPPLE_GROUP)]
    edges, at = [], RIPPLE_START_NS
    while at < stop:
        edges.append(at)
        following = at + RIPPLE_HALF_NS
        if any(at < start <= following for start in group_starts):
            following += 1.0
        at = following
    return edges


def ripple_pwl():
    """Ripple voltage points, rising first, centred on zero."""
    low, high = -RIPPLE_PP / 2, RIPPLE_PP / 2
    points, level = [(0.0, low)], low
    for edge in ripple_edges():
        after = high if level == low else low
        points += [(edge, level), (edge + RIPPLE_EDGE_NS, after)]
        level = after
    return points


def format_pwl(name, nodes, points):
    words = [f"{time:g}n {value:.6f}" if time else f"0 {value:.6f}" for time, value in points]
    lines = [f"{name} {nodes} pwl("]
    for first in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[first:first + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def banner(name, text):
    rule = "* " + "=" * 78
    return "\n".join([rule, f"* {name}    {text}, written by benches/stimulus.py", rule])


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind == "staircase":
        values = levels()
        print(banner("stimulus_staircase.sp", "Code centres"))
    elif kind == "frame":
        values = [centre(code) for code in FRAME_CODES]
        print(banner("stimulus_frame.sp", f"Code centres {', '.join(map(str, FRAME_CODES))}"))
    elif kind == "ripple":
        print(banner("stimulus_ripple.sp", "Code-32 centre and phase-stepped supply ripple"))
        print(f"Vinput_p inp_source 0 {0.6 + centre(32) / 2:.6f}")
        print(f"Vinput_n inn_source 0 {0.6 - centre(32) / 2:.6f}")
        print(format_pwl("Vripple", "vdd vdd_main", ripple_pwl()))
        return
    else:
        raise SystemExit("usage: stimulus.py staircase|frame|ripple")
    print(format_pwl("Vinput_p", "inp_source 0", conversion_pwl(values, +1)))
    print(format_pwl("Vinput_n", "inn_source 0", conversion_pwl(values, -1)))


if __name__ == "__main__":
    main()
