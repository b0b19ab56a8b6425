# ==============================================================================
# procedure.py    Trim code search and offset report
# ==============================================================================
"""Trim search for the eight comparators of foreflash-sar.

Comparator index i is the index of its trim pins (trim0 .. trim7) and of its
raw output bit: i = 0 .. 6 are flash comparators 1 .. 7, i = 7 is the SAR
comparator, trimmed at the threshold of flash comparator 4 (0 V) with the DAC
held at code 32.
"""
from dataclasses import dataclass, field
from typing import Mapping, Protocol, Sequence

CODES = range(32)
CENTRE_CODE = 16
SAR_INDEX = 7
LSB_MV = 37.5


class GarbledReadout(ValueError):
    """A readout that does not hold one clean crossing of one half."""


def threshold_target_mv(index):
    """Differential input at which comparator index should toggle."""
    if index == SAR_INDEX:
        return 0.0
    if not 0 <= index < SAR_INDEX:
        raise ValueError(f"no comparator {index}")
    return (index + 1 - 4) * 8 * LSB_MV


class TrimTarget(Protocol):
    """What the procedure drives: the transistor fixture or the model."""

    frames: int

    def step_codes(self, indices: Sequence[int], codes: Sequence[int]) -> Mapping[int, Sequence[tuple[int, int]]]:
        """Apply each comparator's own threshold at the input, step its code
        through codes with frames conversions a code, and return for each
        index the pairs (code, ones)."""

    def threshold_error_mv(self, codes: Mapping[int, int]) -> Mapping[int, float]:
        """Measured threshold less its target, at the ADC input, for each
        index in codes at the given trim code."""


def _fractions(readout, frames):
    if isinstance(frames, bool) or not isinstance(frames, int) or frames < 1:
        raise GarbledReadout(f"frames must be a positive count, not {frames!r}")
    seen = {}
    for entry in readout:
        try:
            code, ones = entry
        except (TypeError, ValueError):
            raise GarbledReadout(f"entry {entry!r} is not a (code, ones) pair") from None
        for value in (code, ones):
            if isinstance(value, bool) or not isinstance(value, int):
                raise GarbledReadout(f"entry {entry!r} holds a non-integer")
        if code not in CODES:
            raise GarbledReadout(f"code {code} is outside 0 to 31")
        if code in seen:
            raise GarbledReadout(f"code {code} is read twice")
        if not 0 <= ones <= frames:
            raise GarbledReadout(f"code {code} has {ones} ones of {frames} frames")
        seen[code] = ones / frames
    missing = sorted(set(CODES) - set(seen))
    if missing:
        raise GarbledReadout(f"codes {missing} are missing")
    return [seen[code] for code in CODES]


def pick_code(readout, frames):
    """Trim code beside the single 0.5 crossing whose fraction is nearer 0.5.

    readout holds (code, ones) pairs in any order, every code 0 to 31 once.
    A tie goes to the lower code. Anything but exactly one crossing raises
    GarbledReadout, and so does a missing, repeated or out-of-range entry.
    """
    fractions = _fractions(readout, frames)

    # sign changes over codes away from 0.5
    decided = [(code, fraction > 0.5) for code, fraction in enumerate(fractions) if fraction != 0.5]
    crossings = [(low, high) for (low, above_low), (high, above_high) in zip(decided, decided[1:])
                 if above_low != above_high]
    if not crossings:
        raise GarbledReadout("the fraction of ones never crosses 0.5")
    if len(crossings) > 1:
        raise GarbledReadout(f"the fraction of ones crosses 0.5 {len(crossings)} times")

    # nearest to 0.5 beside it, lower code on a tie
    low, high = crossings[0]
    return min(range(low, high + 1), key=lambda code: (abs(fractions[code] - 0.5), code))


@dataclass
class TrimReport:
    codes: dict = field(default_factory=dict)
    offset_mv: dict = field(default_factory=dict)
    residual_mv: dict = field(default_factory=dict)

    def step_mv(self, index):
        """Threshold step a code, from the offset at code 16 and the residual."""
        distance = self.codes[index] - CENTRE_CODE
        if distance == 0:
            return None
        return (self.residual_mv[index] - self.offset_mv[index]) / distance


def find_codes(target, indices=range(8)):
    """Trim code of every comparator in indices, from one sweep of each."""
    indices = list(indices)
    readouts = target.step_codes(indices, list(CODES))
    codes = {}
    for index in indices:
        if index not in readouts:
            raise GarbledReadout(f"the target returned no readout for comparator {index}")
        codes[index] = pick_code(readouts[index], target.frames)
    return codes


def trim(target, indices=range(8)):
    """Trim every comparator in indices on target and report the offsets."""
    indices = list(indices)
    report = TrimReport(codes=find_codes(target, indices))
    report.offset_mv = dict(target.threshold_error_mv({index: CENTRE_CODE for index in indices}))
    report.residual_mv = dict(target.threshold_error_mv(report.codes))
    for name, table in (("offset", report.offset_mv), ("residual", report.residual_mv)):
        absent = [index for index in indices if index not in table]
        if absent:
            raise GarbledReadout(f"the target returned no {name} for comparators {absent}")
    return report
