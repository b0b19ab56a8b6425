# ==============================================================================
# test_netlists.py    Rules that every block netlist keeps
# ==============================================================================
import re
from pathlib import Path

import pytest

DESIGN = Path(__file__).resolve().parents[1] / "design"

# Blocks whose devices are matched: a device repeated with m shares one
# mismatch draw, so every copy must be its own instance.
MATCHED = ["sampler", "flash_comp", "sar_comp", "cdac", "cdac_drive"]


def devices(name):
    lines = (DESIGN / f"{name}.sp").read_text().splitlines()
    joined, current = [], ""
    for line in lines:
        if line.startswith("+"):
            current += " " + line[1:]
            continue
        if current:
            joined.append(current)
        current = line.split("$")[0]
    joined.append(current)
    return [line for line in joined if line[:1].upper() in ("X", "M", "C", "R")]


@pytest.mark.parametrize("name", MATCHED)
def test_no_matched_device_is_multiplied(name):
    multiplied = [line.split()[0] for line in devices(name) if re.search(r"\bm\s*=", line, re.IGNORECASE)]
    assert multiplied == []


@pytest.mark.parametrize("name", MATCHED)
def test_every_mosfet_has_junction_areas(name):
    bare = [line.split()[0] for line in devices(name)
            if re.search(r"sky130_fd_pr__[np]fet", line)
            and not all(re.search(rf"\b{key}\s*=", line) for key in ("ad", "as", "pd", "ps"))]
    assert bare == []


def test_the_rule_sees_a_multiplied_device(tmp_path, monkeypatch):
    (tmp_path / "probe.sp").write_text(".subckt probe a b\nXU a b a b sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4\n.ends\n")
    monkeypatch.setattr(__import__(__name__), "DESIGN", tmp_path)
    assert [line.split()[0] for line in devices("probe") if re.search(r"\bm\s*=", line)] == ["XU"]
