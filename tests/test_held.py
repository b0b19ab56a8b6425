# ==============================================================================
# test_held.py    Held-input figures against records with known answers
# ==============================================================================
import pytest

from held import COLUMNS, BadRecord, cpu_seconds, figures, held_inputs, line
from measures import read_table

SLOPE = 1.5e8
EDGE = 97.5e-9


def plate(name):
    """Gain and offset of a made-up plate, unequal for every comparator."""
    index = 0 if name == "sar" else int(name[1:])
    return -0.6 - 0.02 * index, 0.01 * index - 0.3


def record(held_mv, clock=EDGE):
    """Rows as the deck writes them, for held inputs given in mV."""
    rows = []
    frames = [(0, 0, 0.025, 0.0, 0.0), (1, 1, 0.0, 0.0, 0.0), (2, 1, 0.05, 0.0, 0.0), (3, 2, 0.0, SLOPE, EDGE)]
    for frame, kind, level, slope, crossing in frames:
        row = {"frame": frame, "kind": kind, "level": level, "slope": slope, "crossing": crossing, "clock": clock}
        for name in ["sar", *[f"f{k}" for k in range(1, 8)]]:
            gain, offset = plate(name)
            value = held_mv[name] / 1e3 if kind == 2 else level
            row[name] = gain * value + offset
        rows.append(row)
    return rows


def known():
    held = {"sar": 30.0, **{f"f{k}": 30.0 + 0.5 * k for k in range(1, 8)}}
    held["f3"] = 26.0
    return held


def test_known_answer():
    result = figures(record(known()))
    assert result["difference_1_mv"] == pytest.approx(0.5, abs=1e-9)
    assert result["difference_3_mv"] == pytest.approx(-4.0, abs=1e-9)
    assert result["difference_7_mv"] == pytest.approx(3.5, abs=1e-9)
    assert result["difference_mv"] == pytest.approx(4.0, abs=1e-9)
    # 30 mV at 0.15 V/ns is 200 ps after the crossing
    assert result["aperture_ps"] == pytest.approx(200.0, abs=1e-6)


def test_aperture_from_the_clock_edge():
    assert figures(record(known(), clock=EDGE + 50e-12))["aperture_ps"] == pytest.approx(150.0, abs=1e-6)


def test_sign_follows_flash_minus_sar():
    held = {"sar": 10.0, **{f"f{k}": 10.0 for k in range(1, 8)}}
    held["f5"] = 12.0
    result = figures(record(held))
    assert result["difference_5_mv"] == pytest.approx(2.0, abs=1e-9)
    assert result["difference_mv"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [("f2", "f6"), ("f6", "f2")])
def test_worst_in_both_orders(first, second):
    held = {"sar": 20.0, **{f"f{k}": 20.0 for k in range(1, 8)}}
    held[first] = 22.5
    held[second] = 16.0
    assert figures(record(held))["difference_mv"] == pytest.approx(4.0, abs=1e-9)


def test_line_is_exact_through_two_points():
    gain, offset = line([0.0, 0.05], [0.1, 0.07])
    assert gain == pytest.approx(-0.6)
    assert offset == pytest.approx(0.1)


@pytest.mark.parametrize("change", ["no ramp", "two ramps", "one static", "equal levels", "flat plate",
                                    "no slope", "unknown kind"])
def test_garbled_record_fails(change):
    rows = record(known())
    if change == "no ramp":
        rows = rows[:3]
    elif change == "two ramps":
        rows.append(dict(rows[3]))
    elif change == "one static":
        rows = [rows[0], rows[1], rows[3]]
    elif change == "equal levels":
        rows[2]["level"] = rows[1]["level"]
    elif change == "flat plate":
        rows[2]["f4"] = rows[1]["f4"]
    elif change == "no slope":
        rows[3]["slope"] = 0.0
    elif change == "unknown kind":
        rows[0]["kind"] = 5
    with pytest.raises(BadRecord):
        held_inputs(rows)


def test_table_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("# " + " ".join(column for column in COLUMNS if column != "f7") + "\n"
                    + " ".join(["0"] * (len(COLUMNS) - 1)) + "\n")
    with pytest.raises(BadRecord):
        read_table(path, COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BadRecord):
        read_table(tmp_path / "held.txt", COLUMNS)


def test_cpu_seconds():
    assert cpu_seconds("noise\nTotal analysis time (seconds) = 123.4\n") == pytest.approx(123.4)
    with pytest.raises(BadRecord):
        cpu_seconds("the run stopped early\n")


def test_unread_plate_fails():
    # held.sp leaves 2 kV where no fire edge was found for a comparator
    rows = record(known())
    rows[1]["f4"] = 2000.0
    with pytest.raises(BadRecord):
        figures(rows)
