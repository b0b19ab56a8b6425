# ==============================================================================
# test_agree.py    Transition levels of the agreement bench
# ==============================================================================
import pytest

import agree
from fixture import SEARCH_STEPS


def echo(code, moved, reads=None):
    reads = reads if reads is not None else [code] * SEARCH_STEPS
    lines = [f"step {code} {step} {read}" for step, read in enumerate(reads, start=1)]
    return lines + [f"transition {code} {moved}"]


def test_ideal_transitions():
    assert agree.ideal_transition_v(24) == pytest.approx(-0.300)
    assert agree.ideal_transition_v(32) == 0.0
    assert agree.ideal_transition_v(41) == pytest.approx(0.3375)


def test_levels_add_the_search_to_the_ideal():
    output = "\n".join(echo(24, 0.0035) + echo(32, -0.001) + echo(40, 0.0))
    levels = agree.circuit_levels(output)
    assert levels[24] == pytest.approx(-0.2965)
    assert levels[32] == pytest.approx(-0.001)
    assert levels[40] == pytest.approx(0.300)


@pytest.mark.parametrize("output", [
    "\n".join(echo(24, 0.001) + echo(32, 0.0)),
    "\n".join(echo(24, 0.001) + echo(32, 0.0) + echo(40, 0.0)[1:]),
    "\n".join(echo(24, 0.001) + echo(32, 0.0) + echo(40, 0.0635)),
    "\n".join(echo(24, 0.001, [24, 23.5, 24, 24, 24, 24, 24]) + echo(32, 0.0) + echo(40, 0.0)),
])
def test_levels_refuse_a_broken_run(output):
    with pytest.raises(agree.AgreeError):
        agree.circuit_levels(output)


def test_error_is_the_largest_difference_in_lsb():
    circuit = {24: -0.300, 32: 0.000, 40: 0.300}
    model = {24: -0.29625, 32: -0.0075, 40: 0.301}
    assert agree.transition_error_lsb(circuit, model) == pytest.approx(0.2)
    assert agree.transition_error_lsb(model, circuit) == pytest.approx(0.2)


def test_error_needs_the_same_transitions():
    with pytest.raises(agree.AgreeError):
        agree.transition_error_lsb({24: 0.0, 32: 0.0}, {24: 0.0, 40: 0.0})


class StepModel:
    """A converter whose code rises by one at each of levels."""

    def __init__(self, levels):
        self.levels = levels

    def convert(self, frames, name):
        return [(sum(frame.vin >= level for level in self.levels), 0) for frame in frames]


def test_model_bisection_finds_the_step():
    levels = [(code - 32) * 0.0375 for code in range(1, 64)]
    levels[23] += 0.004  # T(24)
    found = agree.model_transitions(StepModel(levels))
    assert found[24] == pytest.approx(-0.296, abs=1e-6)
    assert found[32] == pytest.approx(0.0, abs=1e-6)


def test_model_bisection_refuses_a_level_out_of_range():
    levels = [(code - 32) * 0.0375 for code in range(1, 64)]
    levels[39:] = [level + 0.2 for level in levels[39:]]  # T(40) and above far away
    with pytest.raises(agree.AgreeError):
        agree.model_transitions(StepModel(levels))
