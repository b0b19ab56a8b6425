# ==============================================================================
# test_fixture.py    Comparator fixture decks and readouts
# ==============================================================================
import re

import pytest

import fixture
from deck import expand, with_parameters
from trim import GarbledReadout


@pytest.fixture
def target(tmp_path):
    return fixture.Fixture(tmp_path, "/header.spice", "/cells.spice", 1.8)


def test_frame_pwl_changes_inside_c0(target):
    text = target._frame_pwl([0, 0, 1], 1.8)
    # frame 2 starts at 67.5 ns; the level moves 1 ns later with a 100 ps edge
    assert text == "pwl(0 0 68.500n 0 68.600n 1.8)"


def test_search_moves_down_on_a_one(target):
    text = target._input("a", [-900.0] * 10, 0, 1, fixture.SEARCH_STEPS + 1)
    source = re.search(r"^Bsearch_a 0 search_a I = (.*)$", text, re.MULTILINE).group(1)
    assert source == "v(step_a) * (v(raw0) > 0.900 ? -1 : 1)"
    steps = re.search(r"^Vstep_a step_a 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    sizes = sorted({float(value) for value in steps[1::2]} - {0.0}, reverse=True)
    assert sizes[0] == pytest.approx(0.032)
    assert sizes[-1] == pytest.approx(0.032 / 2 ** (fixture.SEARCH_STEPS - 1))
    assert len(sizes) == fixture.SEARCH_STEPS


def test_sar_search_reads_its_raw_pin_a_frame_later(target):
    text = target._input("d", [0.0] * 10, 7, 1, fixture.SEARCH_STEPS + 1)
    assert "v(raw7) > 0.900" in text
    # the first decision is frame 1's, so the first step falls in frame 2,
    # which starts at 67.5 ns, 2.8 ns into its c0
    assert "70.300n 0 70.400n 0.032" in text
    # the last step falls in frame 8
    assert f"{17.5 + 25 * 8 + fixture.WINDOW_NS:.3f}n 0 " in text


def scripted(target, output):
    target._run = lambda name, text: output
    return target


def test_sweep_readout(target):
    lines = [f"sweep 0 {code} {1.8 if code < 12 else 0.0}" for code in range(32)]
    readouts, offsets = scripted(target, "\n".join(lines))._run_pass([0], list(range(32)), {})
    assert readouts[0][11] == (11, 1) and readouts[0][12] == (12, 0)
    assert offsets == {}


def test_sweep_readout_short_fails(target):
    lines = [f"sweep 0 {code} 0.0" for code in range(31)]
    with pytest.raises(GarbledReadout):
        scripted(target, "\n".join(lines))._run_pass([0], list(range(32)), {})


def test_sweep_readout_mid_level_fails(target):
    lines = [f"sweep 0 {code} {0.9 if code == 5 else 0.0}" for code in range(32)]
    with pytest.raises(GarbledReadout):
        scripted(target, "\n".join(lines))._run_pass([0], list(range(32)), {})


def test_search_result(target):
    lines = [f"search 1 16 {step} 0.0 1.8" for step in range(1, fixture.SEARCH_STEPS + 1)]
    lines.append("threshold 1 16 -0.0035")
    _, offsets = scripted(target, "\n".join(lines))._run_pass([], [], {1: [16]})
    assert offsets == {(1, 16): pytest.approx(-3.5)}


def test_search_at_range_edge_fails(target):
    lines = [f"search 1 16 {step} 0.0 1.8" for step in range(1, fixture.SEARCH_STEPS + 1)]
    lines.append("threshold 1 16 -0.0639")
    with pytest.raises(fixture.FixtureError):
        scripted(target, "\n".join(lines))._run_pass([], [], {1: [16]})


def test_search_missing_steps_fails(target):
    with pytest.raises(fixture.FixtureError):
        scripted(target, "threshold 1 16 0.001")._run_pass([], [], {1: [16]})


def test_centre_offsets_are_kept(target):
    calls = []

    def run(name, text):
        calls.append(name)
        number = len(calls) - 1
        swept = fixture.SWEEP_PASSES[number] if number < 2 else []
        searched = fixture.SEARCH_PASSES[number] if number < 2 else [0]
        sweep = [f"sweep {index} {code} {1.8 if code < 16 else 0.0}" for index in swept for code in range(32)]
        code = 16 if number < 2 else 12
        search = [f"search {index} {code} {step} 0.0 0.0" for index in searched
                  for step in range(1, fixture.SEARCH_STEPS + 1)]
        found = [f"threshold {index} {code} 0.002" for index in searched]
        return "\n".join(sweep + search + found)

    target._run = run
    target.step_codes(list(range(8)), list(range(32)))
    assert len(calls) == 2
    assert target.threshold_error_mv({index: 16 for index in range(8)}) == {
        index: pytest.approx(2.0) for index in range(8)}
    assert len(calls) == 2
    target.threshold_error_mv({0: 12})
    assert len(calls) == 3


def test_searches_in_sequence_each_get_their_own_node(target):
    text = target._input("b", [0.0] * 20, 1, 1, fixture.SEARCH_STEPS + 1, repeats=2)
    assert "Csearch_b0 search_b0 0 1n" in text and "Csearch_b1 search_b1 0 1n" in text
    assert "v(gate_b0) * v(search_b0) + v(gate_b1) * v(search_b1)" in text
    # the second search's first step falls in frame 1 + 8 + 1 = 10
    start = 17.5 + 25 * 10 + fixture.WINDOW_NS
    assert f"{start:.3f}n 0 {start + 0.1:.3f}n 0.032" in text
    gate = re.search(r"^Vgate_b1 gate_b1 0 (.*)$", text, re.MULTILINE).group(1)
    # off until frame 9 and after frame 16
    assert gate.startswith("pwl(0 0 ") and f"{17.5 + 25 * 9 + 1:.3f}n 0 " in gate


def test_searches_at_codes_read_every_code(target):
    def run(name, text):
        searched = [0, 1, 2, 7] if name.startswith("search_0_") else [3, 4, 5, 6]
        lines = []
        for index in searched:
            for code, value in ((16, 0.001), (24, -0.02)):
                lines += [f"search {index} {code} {step} 0.0 0.0" for step in range(1, fixture.SEARCH_STEPS + 1)]
                lines.append(f"threshold {index} {code} {value + index / 1e4}")
        return "\n".join(lines)

    target._run = run
    table = target.thresholds_at_codes(list(range(8)), [16, 24])
    assert table[5] == {16: pytest.approx(1.5), 24: pytest.approx(-19.5)}
    assert set(table) == set(range(8))


def test_searches_at_codes_missing_code_fails(target):
    def run(name, text):
        return "\n".join([f"search 0 16 {step} 0.0 0.0" for step in range(1, fixture.SEARCH_STEPS + 1)]
                         + ["threshold 0 16 0.001"])

    target._run = run
    with pytest.raises(fixture.FixtureError):
        target.thresholds_at_codes([0], [16, 24])


def test_expand_inlines_and_drops_models(tmp_path):
    (tmp_path / "inner.sp").write_text("R1 a b 1k\n.lib /models tt\nV1 $ROOT/x 0 1\n")
    (tmp_path / "outer.sp").write_text("title\n.include inner.sp\n.param gain=2\n")
    text = expand("outer.sp", tmp_path)
    assert text == f"title\nR1 a b 1k\nV1 {tmp_path}/x 0 1\n.param gain=2"
    assert with_parameters(text, gain=5).endswith(".param gain=5")
    with pytest.raises(ValueError):
        with_parameters(text, missing=1)
