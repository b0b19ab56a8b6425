# ==============================================================================
# test_sar_frame.py    SAR frame decks, searches and figures
# ==============================================================================
import re

import pytest

import sar_decisions
import sar_frame
import trim_ripple_sar
from sar_frame import BenchError, Search, register_edge_ns, schedule, thresholds


def decision_lines(index, search, threshold_mv, vdd=1.8, start_mv=0.0):
    """What a run prints for a comparator whose threshold is threshold_mv."""
    lines = []
    level = 0.0
    for step, move in enumerate(search.moves_mv):
        bit = 1 if start_mv + level + search.base_mv > threshold_mv else 0
        level += -move if bit else move
        value = vdd if bit else 0.0
        lines.append(f"decision {index} {step} {value} {value} {level / 1000:.9f}")
    return lines


def first_level(search, threshold_mv):
    """Where a search ends for a known threshold."""
    line = decision_lines(0, search, threshold_mv)[-1]
    return float(line.split()[-1]) * 1000


# ------------------------------------------------------------------ timing

def test_decisions_are_read_at_the_edge_that_registers_them():
    # frame 0 starts at 2.5 ns: c2's decision at c3 (17.5 ns), c4's at the next c0
    assert register_edge_ns(0, 2) == pytest.approx(17.5)
    assert register_edge_ns(0, 3) == pytest.approx(22.5)
    assert register_edge_ns(1, 4) == pytest.approx(52.5)
    with pytest.raises(ValueError):
        register_edge_ns(0, 1)


def test_clock_to_q_follows_the_corner(tmp_path):
    logic = tmp_path / "adc_logic.sp"
    logic.write_text(".param tcq      = {vdd < 1.755 ? 774e-12 : (vdd < 1.845 ? 361e-12 : 243e-12)}\n")
    assert sar_frame.clock_to_q_ns(1.71, logic) == pytest.approx(0.774)
    assert sar_frame.clock_to_q_ns(1.80, logic) == pytest.approx(0.361)
    assert sar_frame.clock_to_q_ns(1.89, logic) == pytest.approx(0.243)
    logic.write_text(".param tcq = 300e-12\n")
    with pytest.raises(BenchError):
        sar_frame.clock_to_q_ns(1.8, logic)


def test_settling_frame_first_and_where_supply_changes():
    searches = [Search("a", 16), Search("b", 16, 3, moves_mv=(1.0, 0.5), start="a"),
                Search("c", 0, moves_mv=(1.0,)), Search("d", 0, supply_mv=-25, moves_mv=(1.0,))]
    frames = schedule(searches)
    assert [frame.search for frame in frames] == [-1] + [0] * 9 + [1, 1] + [2] + [-1, 3]
    assert [frame.code for frame in frames][-4:] == [16, 0, 0, 0]


def test_a_search_starts_only_from_an_earlier_one():
    with pytest.raises(ValueError):
        schedule([Search("b", 16, start="a"), Search("a", 16)])
    with pytest.raises(ValueError):
        Search("bad", 32)


def test_deck_moves_c4_search_in_the_next_c0(tmp_path):
    bench = sar_frame.SarFrameBench(tmp_path, "/header.spice", "/cells.spice", 1.8)
    text = bench.deck("test", [Search("c4", 16, 4, moves_mv=(2.0,))])
    steps = re.search(r"^Vstep_s0 step_s0 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    # frame 1 (after the settling frame) registers c4 at 52.5 ns, the move starts 0.3 ns later
    assert steps[2:4] == ["52.800n", "0"]
    assert float(steps[5]) == pytest.approx(0.002)
    assert "v(qs) > 0.900 ? -1 : 1" in text
    assert "xload qs 0 0 vdd vdd qs_load sky130_fd_sc_hd__buf_2" in text


def test_input_adds_the_whole_chain_of_starts(tmp_path):
    bench = sar_frame.SarFrameBench(tmp_path, "/header.spice", "/cells.spice", 1.8)
    text = bench.deck("test", [Search("a", 16, moves_mv=(1.0,)),
                               Search("b", 0, moves_mv=(1.0,), start="a", base_mv=-50.0),
                               Search("c", 0, 3, moves_mv=(1.0,), start="b")])
    source = re.search(r"^Bin_p in_p_source 0 V = (.*)$", text, re.MULTILINE).group(1)
    assert "v(gate_s2) * (v(search_s2) + 0.000000 + v(search_s1) + -0.050000 + v(search_s0) + 0.000000)" in source


def test_supply_is_shifted_in_its_frames(tmp_path):
    bench = sar_frame.SarFrameBench(tmp_path, "/header.spice", "/cells.spice", 1.8)
    text = bench.deck("test", [Search("high", 0, supply_mv=25, moves_mv=(1.0,)),
                               Search("low", 0, supply_mv=-25, moves_mv=(1.0,))])
    supply = re.search(r"^Vsupply vdd 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert supply[:2] == ["0", "1.825"]
    assert supply[-1] == "1.775"


# ------------------------------------------------------------------ thresholds

@pytest.mark.parametrize("threshold_mv", [-37.3, 0.4, 61.0])
def test_bisection_finds_a_known_threshold(threshold_mv):
    search = Search("a", 16)
    found = thresholds("\n".join(decision_lines(0, search, threshold_mv)), [search], 1.8)
    assert found["a"] == pytest.approx(threshold_mv, abs=0.13)


def test_relative_search_adds_its_start_and_base():
    first = Search("a", 16)
    second = Search("b", 0, moves_mv=sar_frame.MEDIUM_MOVES_MV, start="a", base_mv=-50.0)
    output = decision_lines(0, first, 3.0) + decision_lines(1, second, -45.0, start_mv=first_level(first, 3.0))
    found = thresholds("\n".join(output), [first, second], 1.8)
    assert found["a"] == pytest.approx(3.0, abs=0.13)
    assert found["b"] == pytest.approx(-45.0, abs=0.13)


def test_a_one_must_move_the_input_down():
    search = Search("a", 16, moves_mv=(2.0, 1.0))
    good = ["decision 0 0 1.8 1.8 -0.002", "decision 0 1 0 0 -0.001"]
    assert thresholds("\n".join(good), [search], 1.8)["a"] == pytest.approx(-1.0)
    swapped = ["decision 0 0 1.8 1.8 0.002", "decision 0 1 0 0 0.001"]
    with pytest.raises(BenchError):
        thresholds("\n".join(swapped), [search], 1.8)


@pytest.mark.parametrize("output", [
    "decision 0 0 1.8 1.8 -0.002",
    "decision 0 0 0.9 0.9 -0.002\ndecision 0 1 0 0 -0.001",
    "decision 0 0 1.8 0 -0.002\ndecision 0 1 0 0 -0.001",
    "decision 0 0 1.8 1.8 -1\ndecision 0 1 0 0 -1",
    "",
    "decision 0 0 1.8 1.8 -0.002\ndecision 0 1 1.8 1.8 -0.003",
], ids=["missing step", "not a logic level", "changed after the edge", "failed measure", "empty", "out of reach"])
def test_garbled_runs_fail(output):
    with pytest.raises(BenchError):
        thresholds(output, [Search("a", 16, moves_mv=(2.0, 1.0))], 1.8)


# ------------------------------------------------------------------ figures

def decisions_thresholds(c3_16, c4_31):
    values = {f"c{decision}_code{code}": 0.0 for code in (0, 16, 31) for decision in (2, 3, 4)}
    values.update({"c2_code0": -50.0, "c3_code0": -50.0, "c4_code0": -50.0,
                   "c2_code31": 46.0, "c3_code31": 46.0, "c4_code31": 46.0 + c4_31,
                   "c3_code16": c3_16})
    return values


@pytest.mark.parametrize("c3_16, c4_31, worst", [(0.3, -0.8, 0.8), (-0.8, 0.3, 0.8), (1.5, 0.2, 1.5)])
def test_decision_spread_is_the_worst_magnitude(c3_16, c4_31, worst):
    result = sar_decisions.figures(decisions_thresholds(c3_16, c4_31))
    assert result["spread_mv"] == pytest.approx(worst)
    assert result["step_mv"] == pytest.approx(96.0 / 31)
    assert result["reach_down_mv"] == pytest.approx(50.0)
    assert result["reach_up_mv"] == pytest.approx(46.0)


def test_decision_figures_need_every_threshold():
    values = decisions_thresholds(0.0, 0.0)
    del values["c4_code16"]
    with pytest.raises(KeyError):
        sar_decisions.figures(values)


@pytest.mark.parametrize("low0, low31, worst", [(-1.2, 46.5, 1.2), (-50.5, 47.9, 1.9)])
def test_ripple_shift_is_low_less_high(low0, low31, worst):
    found = {"high_code0": -50.0, "high_code31": 46.0}
    found.update({"low_code0": low0 if low0 < -10 else -50.0 + low0, "low_code31": low31})
    result = trim_ripple_sar.figures(found)
    assert result["shift_code0_mv"] == pytest.approx(found["low_code0"] + 50.0)
    assert result["shift_code31_mv"] == pytest.approx(low31 - 46.0)
    assert result["shift_mv"] == pytest.approx(worst)
