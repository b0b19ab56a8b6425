# ==============================================================================
# test_model.py    Model driver, model figures and SAR delay readout
# ==============================================================================
import math

import pytest

import model
import sar_delay
import trim
from measures import LSB_V, BadRecord, ideal_code
from model import (Frame, Model, ModelError, ModelTarget, code_ramp_inputs, dnl_from_histogram, histogram,
                   ideal_parameters, read_parameters, sndr_db, write_parameters)


@pytest.fixture
def ideal_file(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, ideal_parameters())
    return path


@pytest.fixture
def ideal_model(ideal_file, tmp_path):
    return Model(ideal_file, tmp_path / "run")


def model_with(tmp_path, **changes):
    values = ideal_parameters()
    values.update(changes)
    path = tmp_path / "changed.txt"
    write_parameters(path, values)
    return Model(path, tmp_path / "changed")


# ------------------------------------------------------------------ parameter files

def test_parameters_round_trip(ideal_file):
    values = read_parameters(ideal_file)
    ideal = ideal_parameters()
    assert values["source"] == ideal["source"]
    for name, value in ideal.items():
        if name != "source":
            assert values[name] == pytest.approx(value, rel=1e-9, abs=1e-15), name
    assert values["threshold_0_16"] == pytest.approx(-0.9)
    assert values["threshold_7_17"] == pytest.approx(0.0032)
    assert values["share_p_0"] == pytest.approx(8 / 64)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("threshold_3_7 ", "# threshold_3_7 "),
    lambda text: text.replace("sar_budget_s 2e-09", "sar_budget_s two"),
    lambda text: text + "vdd 1.8\n",
    lambda text: text + "threshold_8_0 0.1\n",
    lambda text: text + "share_p_0\n",
    lambda text: text.replace("source ", "# source "),
    lambda text: text.replace("share_n_3 0.125", "share_n_3 0.5"),
    lambda text: text.replace("sar_overdrive_2 0.01", "sar_overdrive_2 0.5"),
])
def test_garbled_parameters_fail(ideal_file, edit):
    ideal_file.write_text(edit(ideal_file.read_text()))
    with pytest.raises(ModelError):
        read_parameters(ideal_file)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        read_parameters(tmp_path / "absent.txt")


def test_writer_refuses_incomplete_values(tmp_path):
    values = ideal_parameters()
    del values["flash_skew_3_s"]
    with pytest.raises(ModelError):
        write_parameters(tmp_path / "parameters.txt", values)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("flash_skew_5_s 0", "flash_skew_5_s"),
    lambda text: text.replace("threshold_6_31 ", "threshold_6_031 "),
    lambda text: text + "threshold_6_31 0.1\n",
    lambda text: text.replace("seed 1", "seed 1.5"),
])
def test_model_stops_on_garbled_file(ideal_model, edit):
    # the model reads the file itself and must stop, whatever the driver read
    text = ideal_model.parameters.read_text()
    ideal_model.parameters.write_text(edit(text))
    with pytest.raises(ModelError, match="stopped"):
        ideal_model.convert([Frame(0.01)])


# ------------------------------------------------------------------ conversions

def test_ideal_model_converts_code_centres(ideal_model):
    inputs = [(code - 32 + 0.5) * LSB_V for code in range(64)]
    codes = [dout for dout, _ in ideal_model.convert([Frame(vin) for vin in inputs])]
    assert codes == list(range(64))


def test_ideal_model_raw_bits(ideal_model):
    # 0.31 V is above flash thresholds 1 to 5 (-0.9 to 0.3 V) and below 6 and 7
    (dout, raw), = ideal_model.convert([Frame(0.31)])
    assert dout == ideal_code(0.31) == 40
    assert raw & 0x7f == 0b0011111
    assert raw >> 7 == 0


def test_code_ramp_keeps_clear_of_transitions():
    inputs = code_ramp_inputs()
    assert len(inputs) == 64 * 7
    for vin in inputs:
        distance = (vin / LSB_V) % 1
        assert 1 / 8 - 1e-9 <= distance <= 7 / 8 + 1e-9
    assert sorted({ideal_code(vin) for vin in inputs}) == list(range(64))


def test_ideal_model_has_no_wrong_codes(ideal_model):
    assert model.model_wrong_codes(ideal_model) == 0


def test_shifted_threshold_makes_wrong_codes(tmp_path):
    # flash comparator 5 (T(40) = 0.3 V) 10 mV high at code 16: the inputs
    # 0.3 + 1/8 and 2/8 LSB (4.7 and 9.4 mV) read 39 instead of 40
    shifted = model_with(tmp_path, threshold_4_16=0.31)
    assert model.model_wrong_codes(shifted) == 2


@pytest.mark.parametrize("skew_s, bit", [(30e-12, 0), (0.0, 1), (-30e-12, 1), (15e-12, 1)])
def test_flash_skew_samples_the_slope(tmp_path, skew_s, bit):
    # 2 mV at the SAR's instant, falling 0.1 mV a ps: comparator 4 (0 V)
    # sees -1 mV 30 ps later, +0.5 mV 15 ps later and +5 mV 30 ps earlier
    skewed = model_with(tmp_path, **{f"flash_skew_{k}_s": skew_s for k in range(1, 8)})
    (_, raw), = skewed.convert([Frame(0.002, slope=-1e8)])
    assert (raw >> 3) & 1 == bit


# ------------------------------------------------------------------ SAR delay in the model

@pytest.mark.parametrize("overdrive_mv, held", [(3.0, 1), (3.4, 0)])
def test_late_decision_keeps_previous_level(tmp_path, overdrive_mv, held):
    # delays 4, 3, 2 and 1 ns at 0.1, 1, 10 and 100 mV and a 2.5 ns budget
    # cross at 3.16 mV in log overdrive (a line in overdrive would give 5.5 mV)
    table = {f"sar_delay_{point}": delay for point, delay in enumerate((4e-9, 3e-9, 2e-9, 1e-9))}
    slow = model_with(tmp_path, sar_budget_s=2.5e-9, **table)
    frames = [Frame(0.05, trim_en=1), Frame(-overdrive_mv / 1000, trim_en=1)]
    results = slow.convert(frames)
    assert results[0][1] >> 7 == 1
    assert results[1][1] >> 7 == held


def test_slow_comparator_makes_wrong_codes(tmp_path):
    slow = model_with(tmp_path, sar_budget_s=0.1e-9)
    assert model.model_wrong_codes(slow) > 100


# ------------------------------------------------------------------ trim on the model

def test_trim_runs_on_the_model(tmp_path):
    # comparator 1 sits 10 mV high and the SAR comparator 7 mV low at code 16
    offsets = {0: 0.010, 7: -0.007}
    changes = {f"threshold_{index}_{code}": trim.threshold_target_mv(index) / 1000 + offset + (code - 16) * 3.2e-3
               for index, offset in offsets.items() for code in range(32)}
    target = ModelTarget(model_with(tmp_path, **changes))
    report = trim.trim(target, [0, 3, 7])
    assert report.offset_mv[0] == pytest.approx(10.0, abs=0.01)
    assert report.offset_mv[7] == pytest.approx(-7.0, abs=0.01)
    assert report.offset_mv[3] == pytest.approx(0.0, abs=0.01)
    # 10 mV high needs about 3 codes down, 7 mV low about 2 codes up
    assert report.codes[0] in (12, 13)
    assert report.codes[7] in (18, 19)
    assert all(abs(value) <= 3.2 + 0.01 for value in report.residual_mv.values())


# ------------------------------------------------------------------ DNL

def test_uniform_histogram_has_no_dnl():
    dnl, worst, missing = dnl_from_histogram([100] + [64] * 62 + [100])
    assert worst == pytest.approx(0.0)
    assert missing == 0
    assert len(dnl) == 62


def test_wide_and_narrow_codes_both_orders():
    counts = [64] * 64
    counts[10], counts[30] = 96, 32
    dnl, worst, _ = dnl_from_histogram(counts)
    assert dnl[9] == pytest.approx(0.5) and dnl[29] == pytest.approx(-0.5)

    # -0.625 is the worst, whichever code holds it
    for narrow, wide in ((10, 30), (30, 10)):
        counts = [64] * 64
        counts[narrow], counts[wide], counts[40] = 24, 80, 88
        dnl, worst, _ = dnl_from_histogram(counts)
        assert worst == pytest.approx(0.625)
        assert dnl[narrow - 1] == pytest.approx(-0.625)


def test_missing_code():
    counts = [64] * 64
    counts[20], counts[21] = 0, 128
    _, worst, missing = dnl_from_histogram(counts)
    assert missing == 1
    assert worst == pytest.approx(1.0)


@pytest.mark.parametrize("counts", [[64] * 63, [64] * 65, [64] * 63 + [-1], [0] * 64, [64.0] * 64])
def test_garbled_histogram_fails(counts):
    with pytest.raises(BadRecord):
        dnl_from_histogram(counts)


@pytest.mark.parametrize("codes", [[0, 64], [-1], [3, None], [2.0]])
def test_histogram_refuses_bad_codes(codes):
    with pytest.raises(BadRecord):
        histogram(codes)


def test_ideal_model_dnl(ideal_model):
    worst, missing = model.model_dnl(ideal_model, hits=16)
    assert worst <= 1 / 16 + 1e-9
    assert missing == 0


# ------------------------------------------------------------------ SNDR

def test_sndr_known_answer():
    points, cycles = 1024, 101
    tone = [math.sin(2 * math.pi * cycles * n / points) for n in range(points)]
    spur = [0.1 * math.sin(2 * math.pi * 300 * n / points + 0.3) for n in range(points)]
    assert sndr_db([a + b + 5.0 for a, b in zip(tone, spur)], cycles) == pytest.approx(20.0, abs=1e-6)
    assert sndr_db([a + 2 * b for a, b in zip(tone, spur)], cycles) == pytest.approx(20.0 - 6.0206, abs=1e-3)


def test_ideal_quantiser_sndr():
    frames = model.tone_frames(1024, 467)
    codes = [ideal_code(frame.vin) for frame in frames]
    assert sndr_db(codes, 467) == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=1.0)


@pytest.mark.parametrize("samples, cycles", [
    ([0.0] * 8, 1), ([1.0, 0.0] * 512, 512), ([0.0] * 1024, 101), ([math.nan] * 1024, 101),
    ([math.sin(2 * math.pi * 100 * n / 1024) for n in range(1024)], 100)])
def test_garbled_spectrum_fails(samples, cycles):
    with pytest.raises(BadRecord):
        sndr_db(samples, cycles)


def test_tone_is_coherent_and_near_nyquist():
    assert math.gcd(model.TONE_POINTS, model.TONE_CYCLES) == 1
    assert model.TONE_CYCLES / model.TONE_POINTS * model.FS_HZ == pytest.approx(18.33e6, rel=1e-3)
    frames = model.tone_frames()
    peak = max(abs(frame.vin) for frame in frames)
    assert 20 * math.log10(peak / 1.2) == pytest.approx(-0.5, abs=0.01)


# ------------------------------------------------------------------ SAR delay readout

def synthetic_wave(frames, delay_of, vdd=1.8, step=10e-12):
    """fire_sar rises 2.6 ns into every c3, clkd 5.2 ns; qs turns toward
    the frame's decision delay_of(value) after fire, if not None."""
    wave = {"time": [], "v(fire_sar)": [], "v(qs)": [], "v(clkd)": []}
    stop = sar_delay.frame_start_ns(len(frames)) * 1e-9
    turns = []
    for number, (kind, value) in enumerate(frames):
        delay = delay_of(value) if kind == "delay" else None
        if delay is not None:
            fire = sar_delay.frame_start_ns(number) * 1e-9 + 15e-9 + 2.6e-9
            turns.append((fire + delay, vdd if value > 0 else 0.0))
    for index in range(int(stop / step)):
        t = index * step
        phase = (t - sar_delay.FIRST_EDGE_NS * 1e-9) % 5e-9
        wave["time"].append(t)
        wave["v(fire_sar)"].append(vdd if 2.6e-9 <= phase < 5e-9 else 0.0)
        wave["v(clkd)"].append(vdd if 0.2e-9 <= phase < 2.7e-9 else 0.0)
        wave["v(qs)"].append(([level for at, level in turns if at <= t] or [0.0])[-1])
    return wave


def test_delays_read_from_a_known_waveform():
    frames = [("settle", 0.0), ("delay", 1.0), ("delay", -1.0), ("delay", 10.0), ("delay", -10.0)]
    wave = synthetic_wave(frames, lambda value: 0.9e-9 if abs(value) == 1.0 else 0.3e-9)
    measured = sar_delay.delays(wave, frames, 1.8)
    assert [value for value, _, _ in measured] == [1.0, -1.0, 10.0, -10.0]
    for value, delay, budget in measured:
        assert delay == pytest.approx(0.9e-9 if abs(value) == 1.0 else 0.3e-9, abs=0.02e-9)
        assert budget == pytest.approx(2.6e-9 - 0.107e-9, abs=0.02e-9)


def test_delay_toward_the_wrong_side_is_undecided():
    # qs rises in a frame that should fall: not a decision of that frame
    frames = [("settle", 0.0), ("delay", -1.0), ("delay", 1.0)]
    wave = synthetic_wave(frames, lambda value: 0.5e-9 if value < 0 else None)
    wave["v(qs)"] = [1.8 - level for level in wave["v(qs)"]]
    measured = sar_delay.delays(wave, frames, 1.8)
    assert measured[0][1] is None


def test_delay_table_takes_the_slower_side_in_both_orders():
    measured = [(1.0, 0.4e-9, 2e-9), (-1.0, 0.6e-9, 2e-9), (0.1, None, 2e-9), (-0.1, 0.9e-9, 2e-9)]
    for order in (measured, measured[::-1]):
        table, undecided = sar_delay.delay_table(order)
        assert table == [(pytest.approx(1e-4), pytest.approx(5e-9)), (pytest.approx(1e-3), pytest.approx(0.6e-9))]
        assert undecided == 1


@pytest.mark.parametrize("measured", [
    [(1.0, 0.4e-9, 2e-9)], [(1.0, -0.4e-9, 2e-9), (-1.0, 0.4e-9, 2e-9)],
    [(1.0, math.nan, 2e-9), (-1.0, 0.4e-9, 2e-9)]])
def test_garbled_delay_table_fails(measured):
    with pytest.raises(sar_delay.DelayError):
        sar_delay.delay_table(measured)


def test_setup_follows_the_corner():
    assert sar_delay.setup_ns(1.71) > sar_delay.setup_ns(1.8) > sar_delay.setup_ns(1.89)


def test_model_ramp_takes_the_block_run(tmp_path):
    import model_ramp
    found = {"table": [(1e-4, 0.72e-9), (1e-3, 0.70e-9), (1e-2, 0.67e-9), (1e-1, 0.60e-9)],
             "budget_s": 2.28e-9, "undecided": 0}
    values = model_ramp.parameters(found, 1.8, 1.2, 27.0, "tt, seed 0")
    write_parameters(tmp_path / "parameters.txt", values)
    values = read_parameters(tmp_path / "parameters.txt")
    assert values["sar_delay_3"] == pytest.approx(0.60e-9)
    assert values["sar_budget_s"] == pytest.approx(2.28e-9)
    assert any("sar_delay, tt, seed 0, schematic" in line for line in values["source"])


def test_delay_figure_names_hold_no_dot():
    found = {"table": [(1e-4, 0.7e-9), (0.1, 0.6e-9)], "budget_s": 2.28e-9, "undecided": 0, "threshold_v": 1e-3}
    names = [line.split(" = ")[0] for line in sar_delay.report(found)]
    assert names[:2] == ["delay_0p1mv_ps", "delay_100mv_ps"]
    assert all("." not in name for name in names)
