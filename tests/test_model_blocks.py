# ==============================================================================
# test_model_blocks.py    Arithmetic and readout of the model's block runs
# ==============================================================================
import math

import pytest

from model_blocks import (GROUP_UNITS, GROUPS, MARK, STEP_V, BlockError, comparator_deck, dac_deck,
                          dac_figure_names, dac_values, noise_band_hz, noise_values, read_figures, sampling_deck,
                          view)

UNIT_F = 9.2e-15


def printed(values):
    return "\n".join(f"{MARK} {name} = {value:.9g}" for name, value in values.items()) + "\n"


def dac_figures(parasitic_f={"p": 46e-15, "n": 23e-15}, units=GROUP_UNITS, drift=0.0):
    """Figures of a run on an ideal array of the given units and parasitic."""
    figures = {}
    for side in "pn":
        array = sum(units) * UNIT_F
        total = array + parasitic_f[side]
        figures[f"held_{side}_rise"] = -array * STEP_V
        figures[f"held_{side}_fall"] = array * STEP_V
        for group, count in [*enumerate(units), ("all", sum(units))]:
            step = count * UNIT_F / total * STEP_V
            figures[f"top_{side}_{group}_before"] = 0.59
            figures[f"top_{side}_{group}_up"] = 0.59 + step
            figures[f"top_{side}_{group}_down"] = 0.59 + drift
    return figures


# ------------------------------------------------------------------ readout

def test_read_figures_known_answer():
    output = f"noise\n{MARK} alpha = 1.5e-3\nalpha = 9\n{MARK} beta = -2\n"
    assert read_figures(output, ["alpha", "beta"]) == {"alpha": 1.5e-3, "beta": -2.0}


@pytest.mark.parametrize("output", [
    f"{MARK} beta = 1\n",
    f"{MARK} alpha = 1\n{MARK} alpha = 2\n{MARK} beta = 1\n",
    f"{MARK} alpha = one\n{MARK} beta = 1\n",
    f"{MARK} alpha = 1e99\n{MARK} beta = 1\n",
    f"{MARK} alpha = nan\n{MARK} beta = 1\n",
    f"{MARK} alpha = \n{MARK} beta = 1\n",
    "",
])
def test_read_figures_missing_or_garbled(output):
    with pytest.raises(BlockError):
        read_figures(output, ["alpha", "beta"])


def test_every_dac_figure_is_measured_and_preset():
    deck = dac_deck("header.spice", "cells.spice", 1.8, 1.2)
    for name in dac_figure_names():
        assert f"let {name} = 1e+99" in deck
        assert f"meas tran {name} " in deck
        assert f'echo "{MARK} {name} = ${"&"}{name}"' in deck


def test_noise_decks_use_sparse_solver():
    dac = {f"share_{side}_{group}": 0.9 * units / 64 for side in "pn" for group, units in enumerate(GROUP_UNITS)}
    for deck in (comparator_deck("h", "c", 1.8, 1.2, (1e5, 1e9), (1e5, 1e9)),
                 sampling_deck("h", "c", 1.8, 1.2, dac, 0.7)):
        assert "klu" not in deck.lower()
        assert ".option num_threads=1 sparse" in deck


# ------------------------------------------------------------------ DAC arithmetic

def test_dac_values_known_answer():
    values = dac_values(dac_figures())
    array = sum(GROUP_UNITS) * UNIT_F
    assert values["array_p_f"] == pytest.approx(array, rel=1e-9)
    assert values["array_n_f"] == pytest.approx(array, rel=1e-9)
    assert values["parasitic_p_f"] == pytest.approx(46e-15, rel=1e-6)
    assert values["parasitic_n_f"] == pytest.approx(23e-15, rel=1e-6)
    assert values["share_p_0"] == pytest.approx(8 * UNIT_F / (array + 46e-15), rel=1e-9)
    assert values["share_n_9"] == pytest.approx(UNIT_F / (array + 23e-15), rel=1e-9)
    assert values["share_p_7"] == pytest.approx(values["share_p_0"] / 2, rel=1e-9)
    for side in "pn":
        total = sum(values[f"share_{side}_{group}"] for group in range(GROUPS))
        array = values[f"array_{side}_f"]
        assert total == pytest.approx(array / (array + values[f"parasitic_{side}_f"]), rel=1e-12)


def test_dac_values_without_parasitic():
    values = dac_values(dac_figures({"p": 0.0, "n": 0.0}))
    assert values["parasitic_p_f"] == pytest.approx(0.0, abs=1e-20)
    assert sum(values[f"share_p_{group}"] for group in range(GROUPS)) == pytest.approx(1.0)


def test_dac_rise_and_fall_must_agree():
    with pytest.raises(BlockError):
        dac_values(dac_figures(drift=0.01))


def test_dac_shares_must_add_up_to_the_whole_side():
    figures = dac_figures()
    figures["top_n_3_up"] += 0.005
    with pytest.raises(BlockError):
        dac_values(figures)


@pytest.mark.parametrize("change", [
    {"held_p_rise": 1.7e-13},
    {"held_n_fall": -1.7e-13},
    {"held_p_fall": 2 * 64 * UNIT_F * STEP_V},
])
def test_dac_held_charge_garbled(change):
    figures = dac_figures()
    figures.update(change)
    with pytest.raises(BlockError):
        dac_values(figures)


def test_dac_top_plate_moving_the_wrong_way():
    figures = dac_figures()
    for group in [*range(GROUPS), "all"]:
        before = figures[f"top_p_{group}_before"]
        figures[f"top_p_{group}_up"] = 2 * before - figures[f"top_p_{group}_up"]
    with pytest.raises(BlockError):
        dac_values(figures)


def test_dac_missing_figure():
    output = printed({name: value for name, value in dac_figures().items() if name != "top_p_5_up"})
    with pytest.raises(BlockError):
        dac_values(read_figures(output, dac_figure_names()))


# ------------------------------------------------------------------ noise arithmetic

def comparator_figures(**change):
    figures = {"sar_current": 2e-4, "flash_current": 2e-4, "flash_gain": 0.7, "sar_input": 4e-4,
               "flash_input": 3e-4}
    figures.update(change)
    return figures


def half_shares():
    return {f"share_{side}_{group}": 0.5 * units / 64 for side in "pn" for group, units in enumerate(GROUP_UNITS)}


def test_noise_values_known_answer():
    values = noise_values(comparator_figures(), {"sar_sampled": 1e-4, "flash_sampled": 4e-4}, half_shares())
    assert values["sar_noise_v"] == pytest.approx(8e-4)
    assert values["flash_noise_v"] == pytest.approx(5e-4)
    assert values["sampling_noise_v"] == pytest.approx(1e-4)


@pytest.mark.parametrize("change, sampled", [
    ({"sar_current": 1e-7}, {}),
    ({"flash_current": -2e-4}, {}),
    ({"flash_gain": 1.2}, {}),
    ({"sar_input": 0.0}, {}),
    ({"flash_input": 0.5}, {}),
    ({}, {"sar_sampled": -1e-4}),
])
def test_noise_values_implausible(change, sampled):
    measured = {"sar_sampled": 1e-4, "flash_sampled": 4e-4}
    measured.update(sampled)
    with pytest.raises(BlockError):
        noise_values(comparator_figures(**change), measured, half_shares())


def test_noise_band():
    low, high = noise_band_hz(0.5e-9)
    assert high == pytest.approx(1e9)
    assert low < high / 10
    assert noise_band_hz(0.25e-9)[1] == pytest.approx(2e9)
    for decision in (0.0, -1e-9, math.nan, 1e-3):
        with pytest.raises(BlockError):
            noise_band_hz(decision)


# ------------------------------------------------------------------ netlist view

def test_view_follows_includes(tmp_path):
    extracted = tmp_path / "cdac.spice"
    extracted.write_text("* cdac, extracted by Magic\n.subckt cdac top_p top_n\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {extracted}\n.subckt sar_comp a b\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* cdac.sp    Differential 64-unit MIM capacitor DAC array\n.subckt cdac top_p\n.ends\n")
    assert view(cells) == "extracted"
    assert view(extracted) == "extracted"
    assert view(schematic) == "schematic"
