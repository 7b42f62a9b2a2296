"""Kit layout rules"""

import math
from pathlib import Path

from ilseq import ROOT
from ilseq.files import read_toml

RULES_PATH = ROOT / "tech" / "sg13g2_rules.toml"

REQUIRED = [
    "grid", "Act.a", "Act.b", "Act.c", "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j",
    "NW.c", "NW.d", "NW.e", "NW.f",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
]


def load_rules(path=None):
    """Return {rule name: value in um}, raising ValueError for a missing or garbled file."""
    path = Path(path) if path is not None else RULES_PATH
    table = read_toml(path, "rule file")

    rules = {}
    problems = []
    for name in REQUIRED:
        entry = table.get(name)
        if not isinstance(entry, dict) or "um" not in entry:
            problems.append(f"rule {name} is missing")
            continue
        value = entry["um"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            problems.append(f"rule {name} = {value!r} is not a non-negative number")
            continue
        if not entry.get("section") or not entry.get("deck"):
            problems.append(f"rule {name} does not say where it came from")
            continue
        rules[name] = float(value)
    if problems:
        raise ValueError(f"{path}: " + "; ".join(problems))
    return rules
