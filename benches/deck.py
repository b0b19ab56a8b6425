# ==============================================================================
# deck.py    Flattens a bench deck for a command bench
# ==============================================================================
"""A command bench runs ngspice itself, so the decks it uses are flattened
here as signoff flattens a plain deck: model lines are dropped (the header
brings them), includes relative to the repository are inlined, and $ROOT
becomes the repository's path."""
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def expand(path, root=ROOT, seen=()):
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        word = line.split(None, 1)
        keyword = word[0].lower() if word else ""
        if keyword == ".lib":
            continue
        if keyword == ".include" and not word[1].strip().startswith(("/", "$")):
            lines.append(expand(word[1].strip().strip('"'), root, (*seen, path)))
            continue
        lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def with_parameters(text, **values):
    """text with each named .param value replaced; every name must be there."""
    for name, value in values.items():
        text, count = re.subn(rf"(?<![\w.]){name}=\S+", f"{name}={value}", text)
        if count == 0:
            raise ValueError(f"no parameter {name} in the deck")
    return text


def signoff_setting(error=RuntimeError):
    """Working folder, header, netlist, vdd and vref of the corner and sample
    that signoff has set up for a command bench; error is raised, naming the
    variable, when one is missing."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise error(f"{missing} is not set: run this bench through signoff") from None
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    return os.environ.get("SIGNOFF_DIR", "."), header, netlist, vdd, vref


def frame_pwl(levels, frame_start_ns, at_ns, scale=1.0, edge_ns=0.1):
    """A PWL of one level a frame (levels[f] in frame f), each change made
    at_ns after frame_start_ns(f) with an edge of edge_ns."""
    points = [f"0 {levels[0] * scale:.9g}"]
    for frame in range(1, len(levels)):
        if levels[frame] != levels[frame - 1]:
            start = frame_start_ns(frame) + at_ns
            points += [f"{start:.3f}n {levels[frame - 1] * scale:.9g}",
                       f"{start + edge_ns:.3f}n {levels[frame] * scale:.9g}"]
    return "pwl(" + " ".join(points) + ")"
