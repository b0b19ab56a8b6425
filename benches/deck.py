# ==============================================================================
# deck.py    Flattens a bench deck for a command bench
# ==============================================================================
"""A command bench runs ngspice itself, so the decks it uses are flattened
here as signoff flattens a plain deck: model lines are dropped (the header
brings them), includes relative to the repository are inlined, and $ROOT
becomes the repository's path."""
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
