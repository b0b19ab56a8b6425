#!/usr/bin/env python3
# ==============================================================================
# analysis_time.py    CPU seconds of a plain deck from its log
# ==============================================================================
import os
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


class MissingTime(RuntimeError):
    """A log without one readable analysis time."""


def analysis_seconds(text):
    # A deck prints its time once, with rusage time after its last analysis.
    found = PATTERN.findall(text)
    if len(found) != 1:
        raise MissingTime(f"{len(found)} analysis times in the log, expected 1")
    try:
        seconds = float(found[0])
    except ValueError:
        raise MissingTime(f"analysis time {found[0]!r} is not a number") from None
    if not seconds > 0:
        raise MissingTime(f"analysis time {seconds} is not positive")
    return seconds


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise MissingTime(f"no log at {log}")
    print(f"cpu_seconds = {analysis_seconds(log.read_text(errors='replace')):.0f}")


if __name__ == "__main__":
    try:
        main()
    except MissingTime as error:
        sys.exit(f"analysis_time: {error}")
