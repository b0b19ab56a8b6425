# ==============================================================================
# test_measures.py    Bench figures against records with known answers
# ==============================================================================
import pytest

from measures import (BadRecord, code_span, crossing_near, decode_code, held_input, ideal_code,
                      max_code_error, median, power_mw, read_table, trip_levels, worst_magnitude,
                      wrong_codes)


def test_decode_known_code():
    # 0b100101 = 37
    assert decode_code([1.79, 0.01, 1.8, 0.0, 0.02, 1.75], 1.8) == 37


def test_decode_bit_order():
    assert decode_code([1.8, 0, 0, 0, 0, 0], 1.8) == 1
    assert decode_code([0, 0, 0, 0, 0, 1.8], 1.8) == 32


@pytest.mark.parametrize("levels", [[0.9, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0], [0] * 7])
def test_decode_garbled(levels):
    with pytest.raises(BadRecord):
        decode_code(levels, 1.8)


@pytest.mark.parametrize("vin, code", [
    (0.0, 32), (-0.0001, 31), (0.0375, 33), (0.0374, 32), (-1.2, 0), (1.19, 63),
    (1.5, 63), (-1.5, 0), (0.3, 40), (-0.3, 24), (0.0375 * 5 + 0.001, 37)])
def test_ideal_code(vin, code):
    assert ideal_code(vin) == code


def test_wrong_codes():
    assert wrong_codes([1, 2, 3, 4], [1, 2, 3, 4]) == 0
    assert wrong_codes([1, 2, 3, 4], [1, 3, 3, 2]) == 2


@pytest.mark.parametrize("codes, reference", [([], []), ([1, 2], [1]), ([1], [1, 2])])
def test_unpaired_records_fail(codes, reference):
    with pytest.raises(BadRecord):
        wrong_codes(codes, reference)
    with pytest.raises(BadRecord):
        max_code_error(codes, reference)


def test_max_code_error_both_orders():
    assert max_code_error([10, 20, 30], [12, 20, 29]) == 2
    assert max_code_error([12, 20, 29], [10, 20, 30]) == 2
    assert max_code_error([30, 20, 10], [29, 20, 12]) == 2


def test_code_span():
    assert code_span([32, 33, 31, 32]) == 2
    assert code_span([31, 32, 33, 32][::-1]) == 2
    assert code_span([32]) == 0
    with pytest.raises(BadRecord):
        code_span([])


def test_power_known_answer():
    assert power_mw({"vdd": (1.8, 0.5e-3), "vref": (1.2, 0.1e-3)}) == pytest.approx(1.02)


@pytest.mark.parametrize("supplies", [
    {"vdd": (1.8, -0.5e-3)}, {"vdd": (0.0, 1e-3)}, {}, {"vdd": (1.8, float("nan"))}])
def test_power_garbled(supplies):
    with pytest.raises(BadRecord):
        power_mw(supplies)


def test_worst_magnitude_both_orders():
    assert worst_magnitude({"a": 3.0, "b": -7.0, "c": 5.0}) == ("b", 7.0)
    assert worst_magnitude({"c": 5.0, "b": -7.0, "a": 3.0}) == ("b", 7.0)
    assert worst_magnitude({"a": -2.0, "b": 2.0}) == ("a", 2.0)
    with pytest.raises(BadRecord):
        worst_magnitude({})


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# frame code vin\n0 32 0.01\n1 33 0.05\n")
    assert read_table(path, ["code", "vin"]) == [{"code": 32, "vin": 0.01}, {"code": 33, "vin": 0.05}]


@pytest.mark.parametrize("text", [
    "", "0 32\n", "# frame code\n", "# frame code\n0 32 7\n", "# frame code\n0 x\n",
    "# frame other\n0 1\n", "# frame code\n0 nan\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(BadRecord):
        read_table(path, ["code"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(BadRecord):
        read_table(tmp_path / "absent.txt", ["code"])


# ------------------------------------------------------------------ waveforms

from measures import conversions, falling_crossings, read_waveform, value_at  # noqa: E402


def test_falling_crossings_known_edges():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.8, 0.0, 1.8, 1.8, 0.0]
    assert falling_crossings(time, values, 0.9) == [0.5, 3.5]
    # rising edges are never taken
    assert falling_crossings(time, [0.0, 1.8, 1.8, 0.0, 1.8], 0.9) == [2.5]


def test_value_at_interpolates():
    assert value_at([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], 1.5) == pytest.approx(4.0)
    with pytest.raises(BadRecord):
        value_at([0.0, 1.0], [0.0, 1.0], 2.0)


NAMES = {"phi_se": "phi", "vinp": "p", "vinn": "n", "dvalid": "dv",
         **{f"dout{bit}": f"d{bit}" for bit in range(6)}}


def synthetic(codes, vins, vdd=1.8, valid=None):
    """Frames of 25 ns: phi_se falls at 5 ns, the code shows 20 ns later."""
    wave = {name: [] for name in ["time", "phi", "p", "n", "dv"] + [f"d{bit}" for bit in range(6)]}
    step = 0.5e-9
    frames = len(codes)
    for index in range(int(frames * 25e-9 / step) + 60):
        t = index * step
        frame = int(t // 25e-9)
        inside = t - frame * 25e-9
        wave["time"].append(t)
        wave["phi"].append(vdd if inside < 5e-9 or frame >= frames else 0.0)
        vin = vins[min(frame, frames - 1)]
        wave["p"].append(0.6 + vin / 2)
        wave["n"].append(0.6 - vin / 2)
        shown = frame - 1
        ok = 0 <= shown < frames and inside < 5e-9 and (valid is None or valid[shown])
        wave["dv"].append(vdd if ok else 0.0)
        code = codes[shown] if 0 <= shown < frames else 0
        for bit in range(6):
            wave[f"d{bit}"].append(vdd if (code >> bit) & 1 else 0.0)
    return wave


def test_conversions_known_codes():
    wave = synthetic([5, 40, 63], [0.1, -0.2, 0.3])
    found = conversions(wave, 1.8, 3, NAMES)
    assert [code for _, _, code in found] == [5, 40, 63]
    assert [round(vin, 6) for _, vin, _ in found] == [0.1, -0.2, 0.3]
    assert found[0][0] == pytest.approx(5e-9, abs=0.3e-9)


def test_conversions_dvalid_low_is_no_code():
    wave = synthetic([5, 40, 63], [0.1, -0.2, 0.3], valid=[True, False, True])
    assert [code for _, _, code in conversions(wave, 1.8, 3, NAMES)] == [5, None, 63]


def test_conversions_short_record():
    wave = synthetic([5, 40], [0.1, -0.2])
    assert len(conversions(wave, 1.8, 5, NAMES)) == 2


def test_none_codes_are_worst():
    assert wrong_codes([None, 3], [5, 3]) == 1
    assert max_code_error([None, 3], [10, 3]) == 63
    assert code_span([32, None]) == 63


def test_read_waveform(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    assert read_waveform(path, ["v(b)"]) == {"time": [0.0, 1e-9], "v(b)": [2.0, 4.0]}


@pytest.mark.parametrize("text", [
    "", " time v(a)\n", " time v(a)\n 0 1\n 0 2\n", " time v(a)\n 0 1\n 1 x\n",
    " time v(c)\n 0 1\n 1 2\n", " time v(a)\n 0 1\n 1 2 3\n"])
def test_read_waveform_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(BadRecord):
        read_waveform(path, ["v(a)"])


# ------------------------------------------------------------------ sampling instant

def test_trip_levels_of_a_code():
    # code 43 = 0b101011: five thermometer ones, b2 = 0, b1 = 1
    assert trip_levels(43) == pytest.approx([(44 - 32) * 0.0375, (42 - 32) * 0.0375, (43 - 32) * 0.0375])


@pytest.mark.parametrize("code", [-1, 64])
def test_trip_levels_refuse_bad_codes(code):
    with pytest.raises(BadRecord):
        trip_levels(code)


@pytest.mark.parametrize("gain", [0.8, -0.8, 0.4])
def test_held_input_from_plate_differences(gain):
    held = 0.1234
    levels = [0.15, 0.075, 0.1125]
    differences = [gain * (level - held) for level in levels]
    assert held_input(levels, differences) == pytest.approx(held)
    assert held_input(levels[::-1], differences[::-1]) == pytest.approx(held)


@pytest.mark.parametrize("levels, differences", [([0.1], [0.01]), ([0.1, 0.1], [0.01, 0.02]),
                                                 ([0.1, 0.2], [0.01, 0.01]), ([0.1, 0.2], [0.01])])
def test_held_input_refuses_what_it_cannot_solve(levels, differences):
    with pytest.raises(BadRecord):
        held_input(levels, differences)


def test_crossing_near_picks_the_nearest_either_way():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 0.0]
    # crossings of 1.0 at 0.5, 1.5, 2.5 and 3.5
    assert crossing_near(time, values, 1.0, 1.6, 1.0) == pytest.approx(1.5)
    assert crossing_near(time, values, 1.0, 2.9, 1.0) == pytest.approx(2.5)
    assert crossing_near(time, values, 0.5, 3.2, 1.0) == pytest.approx(3.75)


def test_crossing_near_fails_without_one():
    with pytest.raises(BadRecord):
        crossing_near([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.5, 0.2, 0.5)


def test_median():
    assert median([3.0, 1.0, 2.0]) == 2.0
    assert median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(BadRecord):
        median([])
