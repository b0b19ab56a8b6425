# ==============================================================================
# test_trim.py    Trim procedure against readouts with known answers
# ==============================================================================
import json
from pathlib import Path

import pytest

from trim import GarbledReadout, pick_code, threshold_target_mv, trim

CASES = json.loads((Path(__file__).parent / "cases" / "trim_readouts.json").read_text())["cases"]


def pairs(ones):
    return [(code, count) for code, count in enumerate(ones)]


@pytest.mark.parametrize("entry", CASES, ids=[entry["name"] for entry in CASES])
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_readout(entry, order):
    readout = pairs(entry["ones"])
    if order == "descending":
        readout.reverse()
    if entry["expect"] == "garbled":
        with pytest.raises(GarbledReadout):
            pick_code(readout, entry["frames"])
    else:
        assert pick_code(readout, entry["frames"]) == entry["expect"]


@pytest.mark.parametrize("entry", [entry for entry in CASES if entry["name"].startswith("sar_fixture")],
                         ids=lambda entry: entry["name"])
def test_sar_fixture_readouts_are_refused(entry):
    # each measured shape crosses 0.5 three times or more, which no clean step does
    with pytest.raises(GarbledReadout, match=r"crosses 0\.5 [3-9] times"):
        pick_code(pairs(entry["ones"]), entry["frames"])


def test_sar_fixture_cases_are_present():
    assert len([entry for entry in CASES if entry["name"].startswith("sar_fixture")]) == 6


def test_shuffled_order_gives_same_code():
    entry = next(entry for entry in CASES if entry["name"] == "tie")
    readout = pairs(entry["ones"])
    shuffled = readout[1::2] + readout[0::2]
    assert pick_code(shuffled, entry["frames"]) == 9


@pytest.mark.parametrize("readout, reason", [
    (pairs([1] * 13 + [0] * 18), "missing code"),
    (pairs([1] * 13 + [0] * 19) + [(20, 0)], "repeated code"),
    (pairs([1] * 13 + [0] * 19)[:-1] + [(32, 0)], "code out of range"),
    (pairs([1] * 13 + [0] * 19)[:-1] + [(31, 0.0)], "non-integer count"),
    (pairs([1] * 13 + [0] * 19)[:-1] + [(31,)], "short entry"),
    ([], "empty"),
])
def test_garbled_entries(readout, reason):
    with pytest.raises(GarbledReadout):
        pick_code(readout, 1)


def test_frames_must_be_positive():
    with pytest.raises(GarbledReadout):
        pick_code(pairs([1] * 13 + [0] * 19), 0)


def test_targets():
    assert threshold_target_mv(0) == -900.0
    assert threshold_target_mv(3) == 0.0
    assert threshold_target_mv(6) == 900.0
    assert threshold_target_mv(7) == 0.0
    with pytest.raises(ValueError):
        threshold_target_mv(8)


class LinearTarget:
    """Comparators whose threshold error is offset + step x (code - 16)."""

    frames = 1

    def __init__(self, offsets_mv, step_mv):
        self.offsets_mv = offsets_mv
        self.step_mv = step_mv

    def error(self, index, code):
        return self.offsets_mv[index] + self.step_mv * (code - 16)

    def step_codes(self, indices, codes):
        # input at the target: a one while the threshold lies below it
        return {index: [(code, int(self.error(index, code) < 0)) for code in codes] for index in indices}

    def threshold_error_mv(self, codes):
        return {index: self.error(index, code) for index, code in codes.items()}


def test_trim_known_answer():
    target = LinearTarget({0: 10.0, 7: -20.5}, 3.0)
    report = trim(target, [0, 7])
    assert report.codes == {0: 12, 7: 22}
    assert report.offset_mv == {0: 10.0, 7: -20.5}
    assert report.residual_mv[0] == pytest.approx(-2.0)
    assert report.residual_mv[7] == pytest.approx(-2.5)
    assert report.step_mv(0) == pytest.approx(3.0)
    assert report.step_mv(7) == pytest.approx(3.0)


def test_trim_missing_comparator_fails():
    class Forgetful(LinearTarget):
        def step_codes(self, indices, codes):
            readouts = super().step_codes(indices, codes)
            readouts.pop(indices[-1])
            return readouts

    with pytest.raises(GarbledReadout):
        trim(Forgetful({0: 1.0, 1: 2.0}, 3.0), [0, 1])
