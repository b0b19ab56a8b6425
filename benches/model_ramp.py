#!/usr/bin/env python3
# ==============================================================================
# model_ramp.py    Model code ramp with the SAR delay from transistors
# ==============================================================================
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sar_delay  # noqa: E402
from deck import signoff_setting  # noqa: E402
from measures import BadRecord  # noqa: E402
from model import Model, ModelError, ideal_parameters, model_wrong_codes, write_parameters  # noqa: E402


def parameters(found, vdd, vref, temperature_c, run_name):
    """ideal_parameters() with the SAR comparator's delay table and budget
    from the block run."""
    values = ideal_parameters(vdd, vref, temperature_c)
    values["sar_delay_points"] = len(found["table"])
    for point, (overdrive, delay) in enumerate(found["table"]):
        values[f"sar_overdrive_{point}"] = overdrive
        values[f"sar_delay_{point}"] = delay
    values["sar_budget_s"] = found["budget_s"]
    values["source"] = [f"sar_delay, {run_name}, schematic: sar_delay_points, sar_overdrive_J, sar_delay_J, "
                        f"sar_budget_s ({found['undecided']} of {2 * len(found['table'])} decisions undecided)",
                        "ideal_parameters(): every other name"]
    return values


def main():
    try:
        workdir, header, netlist, vdd, vref = signoff_setting(ModelError)
        run_name = f"{os.environ.get('SIGNOFF_CORNER', 'unknown corner')}, seed {os.environ.get('SIGNOFF_SEED', '0')}"
        temperature_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
        found = sar_delay.run(workdir, header, netlist, vdd, vref)
        path = Path(workdir) / "model_parameters.txt"
        write_parameters(path, parameters(found, vdd, vref, temperature_c, run_name))
        wrong = model_wrong_codes(Model(path, Path(workdir) / "model"))
    except (ModelError, sar_delay.DelayError, BadRecord) as error:
        print(f"model_ramp: {error}", file=sys.stderr)
        return 1

    print("\n".join(sar_delay.report(found)))
    print(f"wrong_codes = {wrong}")
    used = os.times()
    print(f"cpu_seconds = {used.user + used.system + used.children_user + used.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
