#!/usr/bin/env python3
# ==============================================================================
# flow.py    Routed adc_ctrl: violations, slack and bridge delays
# ==============================================================================
import argparse
import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "adc_ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "adc_ctrl" / "base"
TIMING = WORK / "report" / "timing.txt"
FLOW_INPUTS = [ROOT / "rtl" / "adc_ctrl.sv", ROOT / "flow" / "config.mk", ROOT / "flow" / "adc_ctrl.sdc",
               ROOT / "flow" / "cts_post.tcl"]
REPORT_INPUTS = FLOW_INPUTS + [ROOT / "flow" / "report.tcl", RESULTS / "6_final.odb"]

SIGNOFF_CORNERS = ("slow", "fast")
# Outputs whose edges the analog blocks act on, apart from track and late
DAC_OUTPUTS = re.compile(r"(hi|lo)\[\d\]|dum")
PHASE_OUTPUTS = ("flash_en", "sar_en")
CODE_OUTPUTS = re.compile(r"dout\[\d\]|dvalid|raw\[\d\]")
# A dac_bridge ramp runs 0-100 %, and the kit's Liberty gives 20-80 % slews.
SLEW_SPAN = 0.6
# Least d_buffer delay in the co-simulation view
MIN_STEP_S = 1e-12


class ReportError(Exception):
    pass


# ------------------------------------------------------------------ parsers
def route_violations(text):
    """DRC and antenna violations left by the detailed router's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics do not parse: {error}") from None
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins"]
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise ReportError(f"route metrics lack {', '.join(missing)}")
    counts = [metrics[key] for key in keys]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise ReportError(f"route metrics hold no counts: {counts}")
    return sum(counts)


def clock_and_derate(text):
    """Period (ns) and derate (%) from the SDC that the flow wrote."""
    periods = re.findall(r"^create_clock .*-period ([0-9.]+) .*\[get_ports \{?clk\}?\]", text, re.M)
    if len(periods) != 1:
        raise ReportError(f"{len(periods)} clocks on clk in the final SDC, not one")
    derates = {}
    for side, value in re.findall(r"^set_timing_derate -(early|late) ([0-9.]+)\s*$", text, re.M):
        if side in derates:
            raise ReportError(f"two {side} derates in the final SDC")
        derates[side] = float(value)
    if set(derates) != {"early", "late"}:
        raise ReportError("the final SDC does not derate both early and late")
    derate = min(100 * (1 - derates["early"]), 100 * (derates["late"] - 1))
    return float(periods[0]), round(derate, 6)


def timing(text):
    """Slack at each corner, each output's delay and slew, and the STA checks."""
    corners, slack, outputs = {}, {}, {}
    checks, in_checks, ended = [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        if in_checks:
            if line == "checks end":
                in_checks, ended = False, True
            elif line.strip():
                checks.append(line)
            continue
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if words[0] == "corner" and len(words) == 6:
                corners[words[1]] = words[3]
            elif words[0] == "slack" and len(words) == 4 and words[2] in ("setup", "hold"):
                slack.setdefault(words[1], {})[words[2]] = float(words[3])
            elif words[0] == "output" and len(words) == 6 and words[3] in ("rise", "fall"):
                outputs[(words[1], words[2], words[3])] = (float(words[4]), float(words[5]))
            elif line == "checks begin":
                in_checks = True
            else:
                raise ValueError
        except ValueError:
            raise ReportError(f"timing report line {number} does not parse: {line!r}") from None
    if not ended:
        raise ReportError("timing report has no complete checks section")
    for corner in corners:
        if set(slack.get(corner, {})) != {"setup", "hold"}:
            raise ReportError(f"no setup and hold slack at corner {corner}")
    values = [value for pair in slack.values() for value in pair.values()]
    values += [value for pair in outputs.values() for value in pair]
    if not all(math.isfinite(value) for value in values):
        raise ReportError("timing report holds a value that is not finite")
    return {"corners": corners, "slack": slack, "outputs": outputs, "checks": checks}


# ------------------------------------------------------------------ figures
def worst_slack(report, kind):
    missing = [corner for corner in SIGNOFF_CORNERS if corner not in report["slack"]]
    if missing:
        raise ReportError(f"no {kind} slack at {', '.join(missing)}")
    return min(report["slack"][corner][kind] for corner in SIGNOFF_CORNERS)


def bridges(report, corner):
    """Delays (s) of the co-simulation view at one corner.

    d_cosim sends every output after tcq, set by the DAC enables, whose
    registers sit on the clock pin's net. The other outputs come from
    registers behind the clock tree, so each class gets a buffer that adds
    its difference: phase_delay for flash_en and sar_en, track and late on
    each edge, and code_delay for dout, dvalid and raw. A class earlier than
    the DAC enables keeps the least step. The ramp starts at tcq, so tcq is
    the DAC enables' latest arrival less half a ramp."""
    outputs = {(port, edge): value for (where, port, edge), value in report["outputs"].items()
               if where == corner}
    dac = sorted({port for port, _ in outputs if DAC_OUTPUTS.fullmatch(port)})
    code = sorted({port for port, _ in outputs if CODE_OUTPUTS.fullmatch(port)})
    analog = ["track", "late", *PHASE_OUTPUTS, *dac]
    needed = [(port, edge) for port in [*analog, *code] for edge in ("rise", "fall")]
    missing = [f"{port} {edge}" for port, edge in needed if (port, edge) not in outputs]
    if not dac or not code or missing:
        raise ReportError(f"corner {corner} lacks output timing: "
                          f"{', '.join(missing) or 'the DAC enables or the code outputs'}")

    def latest(ports, edges=("rise", "fall")):
        return max(outputs[(port, edge)][0] for port in ports for edge in edges)

    first = latest(dac)
    ramp = max(outputs[(port, edge)][1] for port in analog for edge in ("rise", "fall")) / SLEW_SPAN

    def after(arrival):
        return max(arrival - first, 0.0) * 1e-9 or MIN_STEP_S

    return {
        "tcq": (first - ramp / 2) * 1e-9,
        "phase_delay": after(latest(PHASE_OUTPUTS)),
        "track_rise": after(latest(["track"], ["rise"])),
        "track_fall": after(latest(["track"], ["fall"])),
        "late_rise": after(latest(["late"], ["rise"])),
        "late_fall": after(latest(["late"], ["fall"])),
        "code_delay": after(latest(code)),
        "tramp": ramp * 1e-9,
    }


# ------------------------------------------------------------------ run
def stale(reports, inputs):
    """Reports missing, or older than any of their inputs."""
    absent = [path for path in inputs if not path.exists()]
    if absent:
        return [str(path) for path in absent]
    newest = max(path.stat().st_mtime for path in inputs)
    return [str(path) for path in reports if not path.exists() or path.stat().st_mtime < newest]


def read_reports():
    reports = [LOGS / "5_2_route.json", RESULTS / "6_final.sdc", TIMING]
    old = stale(reports[:2], FLOW_INPUTS) + stale(reports[2:], REPORT_INPUTS)
    if old:
        raise ReportError(f"missing or stale: {', '.join(old)}")
    return (route_violations(reports[0].read_text()), *clock_and_derate(reports[1].read_text()),
            timing(reports[2].read_text()))


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-run", action="store_true", help="read the reports only")
    parser.add_argument("--bridges", action="store_true", help="print the co-simulation delays")
    options = parser.parse_args()

    # The flow's own output goes to a log, so that no line of it can be read
    # as a figure.
    if not options.no_run:
        WORK.mkdir(parents=True, exist_ok=True)
        log = WORK / "run.log"
        with open(log, "w") as stream:
            run = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=stream,
                                 stderr=subprocess.STDOUT)
        if run.returncode:
            tail = log.read_text().splitlines()[-30:]
            print("\n".join(tail), file=sys.stderr)
            print(f"flow: flow/run.sh failed with exit code {run.returncode}", file=sys.stderr)
            return 1
    try:
        violations, period, derate, report = read_reports()
        if report["checks"]:
            raise ReportError("check_setup: " + "; ".join(report["checks"]))
        setup, hold = worst_slack(report, "setup"), worst_slack(report, "hold")
        delays = {corner: bridges(report, corner) for corner in report["corners"]} if options.bridges else {}
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, values in delays.items():
        print(f"# {corner} ({report['corners'][corner]}): "
              + "  ".join(f"{name} {value * 1e12:.0f} ps" for name, value in values.items()))
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"period_ns = {period:g}")
    print(f"derate_pct = {derate:g}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
