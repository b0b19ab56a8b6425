#!/usr/bin/env python3
# ==============================================================================
# logic.py    Logic testbench and reset test in Icarus
# ==============================================================================
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import ideal_parameters, write_parameters  # noqa: E402

MODEL = [ROOT / "model" / "foreflash_sar_model.sv", ROOT / "rtl" / "adc_ctrl.sv"]

# A whole run of logic_tb makes about 6,600 checks, so far fewer means it
# stopped early.
BENCHES = {
    "logic_tb": {"file": ROOT / "benches" / "logic_tb.sv", "counts": ("checks", "failures"),
                 "least": {"checks": 5000}},
    "logic_reset_tb": {"file": ROOT / "benches" / "logic_reset_tb.sv", "counts": ("samples", "reset_unknowns"),
                       "least": {"samples": 200}},
}


class LogicError(RuntimeError):
    """A bench that did not compile, run or finish, or a count that cannot be read."""


def read_counts(output, bench, names, least=None):
    """Counts printed as 'name = N' by a bench that printed '<bench> finished'.

    Each name must appear exactly once as a whole number of zero or more, and
    at least the figure given in least."""
    if not re.search(rf"^{re.escape(bench)} finished$", output, re.MULTILINE):
        raise LogicError(f"{bench} did not finish")
    counts = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise LogicError(f"{bench} printed {name} {len(found)} times, not once")
        if not re.fullmatch(r"\d+", found[0]):
            raise LogicError(f"{bench} printed {name} = {found[0]}, not a count")
        counts[name] = int(found[0])
    for name, bound in (least or {}).items():
        if counts[name] < bound:
            raise LogicError(f"{bench} made {counts[name]} {name}, fewer than {bound}")
    return counts


def run_bench(folder, bench, parameters):
    setting = BENCHES[bench]
    program = folder / f"{bench}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(program),
                               *map(str, MODEL), str(setting["file"])], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {bench}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(program), f"+params={parameters}"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(output)
    if result.returncode != 0 or re.search(r"FATAL|fatal", output):
        raise LogicError(f"{bench} stopped (exit {result.returncode}), see {folder / (bench + '.log')}")
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    return read_counts(output, bench, setting["counts"], setting["least"])


def main():
    started = time.process_time()
    before = os.times()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set: run this bench through signoff", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    parameters = folder / "logic.params"
    write_parameters(parameters, ideal_parameters())
    try:
        logic = run_bench(folder, "logic_tb", parameters)
        reset = run_bench(folder, "logic_reset_tb", parameters)
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    after = os.times()
    print(f"checks = {logic['checks']}")
    print(f"failures = {logic['failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    print(f"cpu_seconds = {time.process_time() - started + cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
