# ==============================================================================
# model.py    Driver of the real-number model
# ==============================================================================
"""Parameter files, runs and figures of model/foreflash_sar_model.sv.

A run compiles the model with rtl/adc_ctrl.sv and model/model_bench.sv in
Icarus and converts a list of frames. Every figure is a model figure.
"""
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measures import LSB_V, BadRecord, ideal_code, wrong_codes  # noqa: E402
from trim.procedure import threshold_target_mv  # noqa: E402
SOURCES = [ROOT / "model" / "foreflash_sar_model.sv", ROOT / "model" / "model_bench.sv",
           ROOT / "rtl" / "adc_ctrl.sv"]

COMPARATORS = 8
TRIM_CODES = 32
GROUPS = 11
GROUP_UNITS = (8, 8, 8, 8, 8, 8, 8, 4, 2, 1, 1)
CODES = 64
MAX_DELAY_POINTS = 32
FS_HZ = 40e6
FULL_SCALE_V = 2.4

# SNDR record: 4096 conversions and a prime 1877 cycles, 18.3301 MHz
TONE_POINTS = 4096
TONE_CYCLES = 1877
TONE_DBFS = -0.5

# DNL ramp: 64 conversions a code, so one conversion is 1/64 LSB
RAMP_HITS = 64

# wrong-code ramp: seven inputs a code, 1/8 LSB apart and from the transitions
STEPS_PER_CODE = 8


class ModelError(RuntimeError):
    """A parameter file or a model run that cannot be used."""


# ------------------------------------------------------------------ parameter names

def required_names(points):
    names = ["vdd", "vref", "temperature_c", "seed"]
    names += [f"threshold_{index}_{code}" for index in range(COMPARATORS) for code in range(TRIM_CODES)]
    names += [f"share_{side}_{group}" for side in "pn" for group in range(GROUPS)]
    names += ["array_p_f", "array_n_f", "parasitic_p_f", "parasitic_n_f", "sar_delay_points"]
    names += [f"sar_overdrive_{point}" for point in range(points)]
    names += [f"sar_delay_{point}" for point in range(points)]
    names += ["sar_budget_s", "sar_noise_v", "flash_noise_v", "sampling_noise_v"]
    names += [f"flash_skew_{k}_s" for k in range(1, 8)]
    return names


def check_parameters(values):
    """Raise ModelError unless values holds every name, and only those, with
    numbers in range and at least one source line."""
    points = values.get("sar_delay_points")
    if not isinstance(points, (int, float)) or points != int(points) or not 4 <= points <= MAX_DELAY_POINTS:
        raise ModelError(f"sar_delay_points {points!r} is not a count of 4 to {MAX_DELAY_POINTS}")
    points = int(points)
    names = required_names(points)
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    unknown = sorted(set(values) - set(names) - {"source"})
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} = {value!r} is not a finite number")
    sources = values.get("source")
    if not sources or isinstance(sources, str) or not all(isinstance(line, str) and line.strip()
                                                          and "\n" not in line for line in sources):
        raise ModelError("source must be a list of one-line descriptions of the block runs")

    if values["seed"] != int(values["seed"]) or values["seed"] < 0:
        raise ModelError(f"seed {values['seed']} is not a whole number")
    overdrives = [values[f"sar_overdrive_{point}"] for point in range(points)]
    delays = [values[f"sar_delay_{point}"] for point in range(points)]
    if min(overdrives) <= 0 or min(delays) <= 0:
        raise ModelError("overdrives and delays must be positive")
    if any(later <= earlier for earlier, later in zip(overdrives, overdrives[1:])):
        raise ModelError("sar_overdrive is not ascending")
    if values["sar_budget_s"] <= 0:
        raise ModelError("sar_budget_s must be positive")
    if min(values[name] for name in ("sar_noise_v", "flash_noise_v", "sampling_noise_v")) < 0:
        raise ModelError("a noise figure is negative")
    if any(abs(values[f"flash_skew_{k}_s"]) > 1e-9 for k in range(1, 8)):
        raise ModelError("a flash skew is beyond 1 ns")
    for side in "pn":
        array, parasitic = values[f"array_{side}_f"], values[f"parasitic_{side}_f"]
        if array <= 0 or parasitic < 0:
            raise ModelError(f"array_{side}_f or parasitic_{side}_f is out of range")
        shares = [values[f"share_{side}_{group}"] for group in range(GROUPS)]
        if min(shares) < 0 or abs(sum(shares) - array / (array + parasitic)) > 0.005:
            raise ModelError(f"the {side} shares add up to {sum(shares):.4f}, not the array's "
                             f"{array / (array + parasitic):.4f}")


def write_parameters(path, values):
    """Check values and write them, one name and number a line."""
    check_parameters(values)
    points = int(values["sar_delay_points"])
    lines = ["# foreflash_sar model parameters, SI units, voltages at the ADC input",
             "# noise figures are estimates from .noise"]
    for name in required_names(points):
        value = values[name]
        lines.append(f"{name} {int(value)}" if name in ("seed", "sar_delay_points") else f"{name} {value:.12g}")
    lines += [f"source {line}" for line in values["source"]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Values of a parameter file, checked as the model checks them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    values = {"source": []}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "source":
            values["source"].append(words[1].strip() if len(words) > 1 else "")
            continue
        words = line.split("#", 1)[0].split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number} is not a name and a number")
        name, word = words
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{path}:{number} holds {word!r}, not a number") from None
        if name in values:
            raise ModelError(f"{path}:{number} gives {name} twice")
        values[name] = value
    check_parameters(values)
    return values


def ideal_parameters(vdd=1.8, vref=1.2, temperature_c=27.0, seed=1):
    """Equal shares without parasitic, ideal thresholds with a 3.2 mV step a
    code around code 16, delays well inside the budget, no noise, no skew."""
    values = {"vdd": vdd, "vref": vref, "temperature_c": temperature_c, "seed": seed}
    for index in range(COMPARATORS):
        for code in range(TRIM_CODES):
            values[f"threshold_{index}_{code}"] = threshold_target_mv(index) / 1000 + (code - 16) * 3.2e-3
    unit_f = 9.2e-15
    for side in "pn":
        for group, units in enumerate(GROUP_UNITS):
            values[f"share_{side}_{group}"] = units / sum(GROUP_UNITS)
        values[f"array_{side}_f"] = sum(GROUP_UNITS) * unit_f
        values[f"parasitic_{side}_f"] = 0.0
    table = [(1e-4, 0.6e-9), (1e-3, 0.45e-9), (1e-2, 0.3e-9), (1e-1, 0.2e-9)]
    values["sar_delay_points"] = len(table)
    for point, (overdrive, delay) in enumerate(table):
        values[f"sar_overdrive_{point}"] = overdrive
        values[f"sar_delay_{point}"] = delay
    values["sar_budget_s"] = 2.0e-9
    values.update({"sar_noise_v": 0.0, "flash_noise_v": 0.0, "sampling_noise_v": 0.0})
    values.update({f"flash_skew_{k}_s": 0.0 for k in range(1, 8)})
    values["source"] = ["ideal_parameters(): no block run"]
    return values


# ------------------------------------------------------------------ runs

@dataclass
class Frame:
    """One conversion: input at the sampling edge (V), its slope (V/s),
    trim mode and the eight trim codes."""

    vin: float
    slope: float = 0.0
    trim_en: int = 0
    codes: tuple = (16,) * COMPARATORS


class Model:
    """The compiled model with one parameter file, run in workdir."""

    STEP_S = 1e-12

    def __init__(self, parameters, workdir):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.parameters = Path(parameters).resolve()
        self.values = read_parameters(self.parameters)
        self.runs = 0
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise ModelError("iverilog and vvp are needed to run the model")
        self.program = self.workdir / "model.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_bench",
                                 "-o", str(self.program), *map(str, SOURCES)], capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"iverilog failed: {result.stderr.strip()}")

        # fine input steps reach past the largest skew
        reach = max(abs(self.values[f"flash_skew_{k}_s"]) for k in range(1, 8))
        self.window_s = math.ceil(reach / self.STEP_S) * self.STEP_S if reach > 0 else 0.0

    def convert(self, frames, name="run"):
        """(dout, raw) of every frame, in order."""
        frames = list(frames)
        if not frames:
            raise ModelError("no frames to convert")
        self.runs += 1
        stimulus = self.workdir / f"{name}.stimulus"
        result = self.workdir / f"{name}.codes"
        lines = ["# vin slope trim_en codes"]
        for frame in frames:
            if len(frame.codes) != COMPARATORS or not all(0 <= code < TRIM_CODES for code in frame.codes):
                raise ModelError(f"trim codes {frame.codes} are not eight codes of 0 to 31")
            lines.append(f"{frame.vin:.12g} {frame.slope:.12g} {int(bool(frame.trim_en))} "
                         + " ".join(str(int(code)) for code in frame.codes))
        stimulus.write_text("\n".join(lines) + "\n")
        result.unlink(missing_ok=True)
        command = ["vvp", "-n", str(self.program), f"+params={self.parameters}", f"+stimulus={stimulus}",
                   f"+out={result}", f"+vref={self.values['vref']:.12g}", f"+window={self.window_s:.6g}",
                   f"+step={self.STEP_S:.6g}"]
        run = subprocess.run(command, cwd=self.workdir, capture_output=True, text=True)
        (self.workdir / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
            raise ModelError(f"the model stopped on {name}: {(run.stdout + run.stderr).strip()[-400:]}")
        return read_codes(result, len(frames))


def read_codes(path, count):
    """(dout, raw) pairs of frames 0 to count - 1 from the bench's readout."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != "# frame dout raw":
        raise ModelError(f"{path} has no header")
    found = []
    for number, line in enumerate(lines[1:]):
        try:
            frame, dout, raw = (int(word) for word in line.split())
        except ValueError:
            raise ModelError(f"{path}: line {number + 2} is garbled") from None
        if frame != number or not 0 <= dout < CODES or not 0 <= raw < 256:
            raise ModelError(f"{path}: line {number + 2} is out of order or range")
        found.append((dout, raw))
    if len(found) != count:
        raise ModelError(f"{path} holds {len(found)} conversions, not {count}")
    return found


# ------------------------------------------------------------------ trim target

class ModelTarget:
    """trim.TrimTarget on the model: thresholds applied at the input in trim
    mode, raw bits read back."""

    SEARCH_SPAN_V = 0.2
    SEARCH_STEPS = 22

    def __init__(self, model, frames=1, codes=None):
        self.model = model
        self.frames = frames
        self.codes = dict(codes or {})

    def _codes(self, chosen):
        merged = {index: 16 for index in range(COMPARATORS)}
        merged.update(self.codes)
        merged.update(chosen)
        return tuple(merged[index] for index in range(COMPARATORS))

    def step_codes(self, indices, codes):
        indices, codes = list(indices), list(codes)

        # Comparators that share a threshold share frames (4 and the SAR).
        groups = {}
        for index in indices:
            groups.setdefault(threshold_target_mv(index), []).append(index)
        frames, places = [], []
        for target_mv, members in groups.items():
            for code in codes:
                for _ in range(self.frames):
                    places.append((members, code))
                    frames.append(Frame(target_mv / 1000, trim_en=1,
                                        codes=self._codes({index: code for index in members})))
        results = self.model.convert(frames, "step_codes")

        ones = {index: {code: 0 for code in codes} for index in indices}
        for (members, code), (_, raw) in zip(places, results):
            for index in members:
                ones[index][code] += (raw >> index) & 1
        return {index: [(code, ones[index][code]) for code in codes] for index in indices}

    def threshold_error_mv(self, codes):
        """Threshold less its target by bisection, majority of frames a step."""
        codes = dict(codes)
        indices = sorted(codes)
        chosen = self._codes(codes)
        low = {index: threshold_target_mv(index) / 1000 - self.SEARCH_SPAN_V for index in indices}
        high = {index: threshold_target_mv(index) / 1000 + self.SEARCH_SPAN_V for index in indices}
        for step in range(self.SEARCH_STEPS):
            middle = {index: (low[index] + high[index]) / 2 for index in indices}
            frames = [Frame(middle[index], trim_en=1, codes=chosen) for index in indices for _ in range(self.frames)]
            results = self.model.convert(frames, "threshold")
            for place, index in enumerate(indices):
                raws = results[place * self.frames:(place + 1) * self.frames]
                ones = sum((raw >> index) & 1 for _, raw in raws)
                if 2 * ones > self.frames:
                    high[index] = middle[index]
                else:
                    low[index] = middle[index]
        errors = {}
        for index in indices:
            if high[index] - low[index] > 1e-6 or min(abs(low[index] - threshold_target_mv(index) / 1000),
                                                      abs(high[index] - threshold_target_mv(index) / 1000)) \
                    >= self.SEARCH_SPAN_V * 0.999:
                raise ModelError(f"comparator {index}: threshold outside {self.SEARCH_SPAN_V * 1000:.0f} mV "
                                 "of its target")
            errors[index] = ((low[index] + high[index]) / 2 * 1000) - threshold_target_mv(index)
        return errors


# ------------------------------------------------------------------ DNL

def histogram(codes):
    """Hits of each of the 64 codes."""
    counts = [0] * CODES
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise BadRecord(f"code {code!r} is not 0 to 63")
        counts[code] += 1
    return counts


def dnl_from_histogram(counts):
    """(DNL of codes 1 to 62 in LSB, largest |DNL|, missing codes).

    The end codes are open, so they are left out of the DNL; the mean of the
    inner codes' hits is one LSB. A code with no hit is missing, ends
    included."""
    counts = list(counts)
    if len(counts) != CODES or any(isinstance(count, bool) or not isinstance(count, int) or count < 0
                                   for count in counts):
        raise BadRecord("a histogram is 64 counts of zero or more")
    inner = counts[1:CODES - 1]
    mean = sum(inner) / len(inner)
    if mean < 1:
        raise BadRecord("the ramp put less than one hit a code")
    dnl = [count / mean - 1 for count in inner]
    worst = max(abs(value) for value in dnl)
    return dnl, worst, sum(1 for count in counts if count == 0)


def ramp_inputs(hits=RAMP_HITS):
    """A slow ramp from one LSB below T(1) to one LSB above T(63), hits
    conversions a code, each in the middle of its own 1/hits of an LSB."""
    start = (1 - 32 - 1) * LSB_V
    return [start + (step + 0.5) * LSB_V / hits for step in range(hits * CODES)]


def model_dnl(model, codes=None, hits=RAMP_HITS):
    """dnl_lsb and missing_codes of the model at the trim codes given."""
    trim = ModelTarget(model, codes=codes)._codes({})
    results = model.convert([Frame(vin, codes=trim) for vin in ramp_inputs(hits)], "dnl_ramp")
    _, worst, missing = dnl_from_histogram(histogram([dout for dout, _ in results]))
    return worst, missing


# ------------------------------------------------------------------ SNDR

def tone_frames(points=TONE_POINTS, cycles=TONE_CYCLES, dbfs=TONE_DBFS, codes=(16,) * COMPARATORS):
    """A coherent tone of cycles periods in points conversions at 40 MS/s."""
    if math.gcd(points, cycles) != 1:
        raise BadRecord(f"{cycles} cycles in {points} points is not coherent")
    amplitude = FULL_SCALE_V / 2 * 10 ** (dbfs / 20)
    omega = 2 * math.pi * cycles / points * FS_HZ
    return [Frame(amplitude * math.sin(omega * n / FS_HZ), amplitude * omega * math.cos(omega * n / FS_HZ),
                  codes=tuple(codes)) for n in range(points)]


def sndr_db(samples, cycles):
    """SNDR of a coherent record: the tone's bin against every other bin up
    to Nyquist, DC left out."""
    samples = numpy.asarray(list(samples), dtype=float)
    points = len(samples)
    if points < 16 or not numpy.all(numpy.isfinite(samples)):
        raise BadRecord("a spectrum needs at least 16 finite samples")
    if not 0 < cycles < points / 2 or math.gcd(points, cycles) != 1:
        raise BadRecord(f"{cycles} cycles in {points} points is not a coherent tone")
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    if points % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0:
        raise BadRecord("no tone in the record")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def model_sndr(model, codes=None):
    trim = ModelTarget(model, codes=codes)._codes({})
    results = model.convert(tone_frames(codes=trim), "tone")
    return sndr_db([dout for dout, _ in results], TONE_CYCLES)


# ------------------------------------------------------------------ code ramp

def code_ramp_inputs():
    """Seven inputs a code, 1/8 LSB apart and at least 1/8 LSB from either
    ideal transition, through all 64 codes."""
    return [(code - 32 + step / STEPS_PER_CODE) * LSB_V
            for code in range(CODES) for step in range(1, STEPS_PER_CODE)]


def model_wrong_codes(model, codes=None):
    trim = ModelTarget(model, codes=codes)._codes({})
    inputs = code_ramp_inputs()
    results = model.convert([Frame(vin, codes=trim) for vin in inputs], "code_ramp")
    return wrong_codes([dout for dout, _ in results], [ideal_code(vin) for vin in inputs])
