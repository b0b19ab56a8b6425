# ==============================================================================
# test_logic.py    Counts read from the logic testbenches
# ==============================================================================
import pytest

from logic import LogicError, read_counts

DONE = "checks = 6639\nfailures = 4\nlogic_tb finished\n"


def test_counts_known_answer():
    assert read_counts(DONE, "logic_tb", ("checks", "failures")) == {"checks": 6639, "failures": 4}
    assert read_counts("FAIL at 1.0 ns: x\nfailures = 0\nchecks = 12\nlogic_tb finished\n", "logic_tb",
                       ("checks", "failures"), {"checks": 10}) == {"checks": 12, "failures": 0}


@pytest.mark.parametrize("output", [
    "checks = 6639\nfailures = 4\n",
    "checks = 6639\nlogic_tb finished\n",
    "checks = 6639\nfailures = 4\nfailures = 0\nlogic_tb finished\n",
    "checks = 6639\nfailures = -1\nlogic_tb finished\n",
    "checks = 6639\nfailures = 2.5\nlogic_tb finished\n",
    "checks = 6639\nfailures = x\nlogic_tb finished\n",
    "checks = 6639\nfailures = 4\nlogic_reset_tb finished\n",
    "",
])
def test_counts_missing_or_garbled(output):
    with pytest.raises(LogicError):
        read_counts(output, "logic_tb", ("checks", "failures"))


def test_counts_short_run():
    with pytest.raises(LogicError):
        read_counts(DONE, "logic_tb", ("checks", "failures"), {"checks": 7000})
