# ==============================================================================
# measures.py    Figures of the whole-circuit benches
# ==============================================================================
"""Figures computed from what the ngspice benches write.

Every bench writes one table of numbers, a row a frame, beginning with a
comment line that names the columns. Anything that cannot be read raises
BadRecord, so a run that went wrong never yields a figure.
"""
import math

LSB_V = 0.0375
CODES = 64
LOGIC_HIGH = 0.7
LOGIC_LOW = 0.3


class BadRecord(ValueError):
    """A record that is missing, short or garbled."""


# ------------------------------------------------------------------ reading

def _numeric_file(path, marker):
    """Header words and rows of numbers of a table whose first line, after
    marker, names the columns. Blank lines are passed over."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BadRecord(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].startswith(marker):
        raise BadRecord(f"{path} has no header line")
    header = lines[0][len(marker):].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise BadRecord(f"{path}:{number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadRecord(f"{path}:{number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise BadRecord(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    return header, rows


def _check_columns(path, header, names):
    missing = [name for name in names if name not in header]
    if missing:
        raise BadRecord(f"{path} lacks columns {missing}")


def read_table(path, columns):
    """Rows of the named columns from a bench's table, as floats."""
    header, rows = _numeric_file(path, "#")
    _check_columns(path, header, columns)
    if not rows:
        raise BadRecord(f"{path} has no rows")
    places = {name: header.index(name) for name in columns}
    return [{name: values[place] for name, place in places.items()} for values in rows]


# ------------------------------------------------------------------ waveforms

def read_waveform(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, keyed by the names asked for."""
    header, rows = _numeric_file(path, "")
    _check_columns(path, header, ["time", *names])
    if len(rows) < 2:
        raise BadRecord(f"{path} holds no waveform")
    places = {name: header.index(name) for name in ["time", *names]}
    columns = {name: [values[place] for values in rows] for name, place in places.items()}
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BadRecord(f"{path}: time does not increase")
    return columns


def falling_crossings(time, values, level):
    """Times at which values falls through level, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before >= level > after:
            share = (before - level) / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, at):
    """values at time at, by linear interpolation inside the record."""
    if not time[0] <= at <= time[-1]:
        raise BadRecord(f"{at:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (at - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


# ------------------------------------------------------------------ codes

def decode_code(levels, vdd):
    """Code from the output pins' voltages, dout0 first."""
    if len(levels) != 6:
        raise BadRecord(f"{len(levels)} output levels, not 6")
    code = 0
    for bit, level in enumerate(levels):
        if level >= LOGIC_HIGH * vdd:
            code |= 1 << bit
        elif level > LOGIC_LOW * vdd:
            raise BadRecord(f"dout{bit} at {level:.3f} V is neither low nor high")
    return code


def conversions(wave, vdd, count, names, read_delay=23.5e-9):
    """(sampling instant, input, code) of the first count conversions.

    names maps phi_se, vinp, vinn, dvalid and dout0 .. dout5 to columns of
    wave. A conversion is sampled where phi_se falls and read read_delay
    later, in the cycle where dvalid is high. That is 3.5 ns into the c0
    cycle after the conversion, because the routed logic's code outputs
    settle up to about 2.5 ns after its clock edge at ss_cold. Its code is
    None where dvalid is low or an output is not at a logic level there. Conversions that the
    record ends before are left out, so the list can be shorter than count.
    """
    time = wave["time"]
    found = []
    for instant in falling_crossings(time, wave[names["phi_se"]], vdd / 2)[:count]:
        read = instant + read_delay
        if read > time[-1]:
            break
        vin = value_at(time, wave[names["vinp"]], instant) - value_at(time, wave[names["vinn"]], instant)
        code = None
        if value_at(time, wave[names["dvalid"]], read) >= LOGIC_HIGH * vdd:
            levels = [value_at(time, wave[names[f"dout{bit}"]], read) for bit in range(6)]
            try:
                code = decode_code(levels, vdd)
            except BadRecord:
                code = None
        found.append((instant, vin, code))
    return found


def ideal_code(vin):
    """Code of an ideal quantiser with transitions at (n - 32) x 37.5 mV."""
    if not math.isfinite(vin):
        raise BadRecord(f"input {vin} is not finite")
    return min(CODES - 1, max(0, math.floor(vin / LSB_V + 1e-9) + CODES // 2))


def _paired(codes, reference):
    codes, reference = list(codes), list(reference)
    if not codes:
        raise BadRecord("no conversions")
    if len(codes) != len(reference):
        raise BadRecord(f"{len(codes)} codes against {len(reference)} expected")
    return zip(codes, reference)


def wrong_codes(codes, expected):
    """Conversions whose code is not the expected one (None never is)."""
    return sum(code != want for code, want in _paired(codes, expected))


def max_code_error(codes, ideal):
    """Largest distance of a code from its ideal code; None counts as 63."""
    return max(CODES - 1 if code is None else abs(code - want) for code, want in _paired(codes, ideal))


def code_span(codes):
    """Largest code less the smallest; a None code makes it 63."""
    codes = list(codes)
    if not codes:
        raise BadRecord("no conversions")
    if None in codes:
        return CODES - 1
    return max(codes) - min(codes)


# ------------------------------------------------------------------ power

def power_mw(supplies):
    """Total power from (volts, average amperes drawn) of each supply.

    A supply whose average current flows back into it means a swapped sign
    in the bench, so it raises rather than lowering the total.
    """
    if not supplies:
        raise BadRecord("no supplies")
    total = 0.0
    for name, (volts, amperes) in supplies.items():
        if not (math.isfinite(volts) and math.isfinite(amperes)):
            raise BadRecord(f"{name} is not finite")
        if volts <= 0 or amperes < 0:
            raise BadRecord(f"{name} at {volts} V draws {amperes} A")
        total += volts * amperes
    return total * 1e3


# ------------------------------------------------------------------ thresholds

def worst_magnitude(values):
    """Largest magnitude among named figures, with its name."""
    if not values:
        raise BadRecord("no values")
    name = max(sorted(values), key=lambda key: abs(values[key]))
    value = values[name]
    if not math.isfinite(value):
        raise BadRecord(f"{name} is not finite")
    return name, abs(value)


# ------------------------------------------------------------------ sampling instant

def trip_levels(code):
    """Differential trip levels of the SAR's c2, c3 and c4 tests behind a code."""
    if not 0 <= code < CODES:
        raise BadRecord(f"code {code} is outside 0 to 63")
    therm, b2, b1 = code >> 3, (code >> 2) & 1, (code >> 1) & 1
    tests = (8 * therm + 4, 8 * therm + 4 * b2 + 2, 8 * therm + 4 * b2 + 2 * b1 + 1)
    return [(test - CODES // 2) * LSB_V for test in tests]


def held_input(levels, differences):
    """The input that the SAR holds, from its top-plate difference at known
    DAC trip levels.

    The difference is a straight line of the trip level that is zero where
    the level equals the held input, so a least-squares line through the
    pairs gives that input whatever the plates' attenuation and sign.
    """
    pairs = list(zip(levels, differences))
    if len(pairs) < 2 or len(pairs) != len(list(levels)) or len({level for level, _ in pairs}) < 2:
        raise BadRecord("the held input needs at least two distinct trip levels")
    mean_level = sum(level for level, _ in pairs) / len(pairs)
    mean_difference = sum(difference for _, difference in pairs) / len(pairs)
    spread = sum((level - mean_level) ** 2 for level, _ in pairs)
    slope = sum((level - mean_level) * (difference - mean_difference) for level, difference in pairs) / spread
    if slope == 0 or not math.isfinite(slope):
        raise BadRecord("the top-plate difference does not follow the trip level")
    return mean_level - mean_difference / slope


def crossing_near(time, values, level, near, span):
    """Time at which values crosses level, either way, nearest to near and
    within span of it."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if before == after or (before > 0) == (after > 0) and before != 0:
            continue
        share = before / (before - after)
        at = time[index - 1] + share * (time[index] - time[index - 1])
        if abs(at - near) <= span:
            found.append(at)
    if not found:
        raise BadRecord(f"no crossing of {level:.4g} within {span:.3g} s of {near:.4g} s")
    return min(found, key=lambda at: abs(at - near))


def median(values):
    values = sorted(values)
    if not values:
        raise BadRecord("no values")
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2
