# ==============================================================================
# test_analysis_time.py    CPU seconds read from a deck's log
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from analysis_time import MissingTime, analysis_seconds

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "analysis_time.py"


def test_known_time():
    log = "code 0 threshold -49.1 mV\nTotal analysis time (seconds) = 298.975\nngspice-45 done\n"
    assert analysis_seconds(log) == pytest.approx(298.975)


def test_small_time_kept_in_seconds():
    assert analysis_seconds("Total analysis time (seconds) = 0.5\n") == pytest.approx(0.5)


@pytest.mark.parametrize("log", [
    "",
    "Total analysis time (seconds) = fast\n",
    "Total analysis time (seconds) = 0\n",
    "Total analysis time (seconds) = 3\nTotal analysis time (seconds) = 4\n",
    "Total elapsed time (seconds) = 3\n"])
def test_missing_or_garbled_time_fails(log):
    with pytest.raises(MissingTime):
        analysis_seconds(log)


def test_script_prints_figure(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 61.6\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip() == "cpu_seconds = 62"


def test_script_without_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cpu_seconds" not in result.stdout
