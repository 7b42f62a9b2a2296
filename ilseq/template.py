"""Physical template"""

import math
import tomllib
from pathlib import Path

from ilseq import ROOT

TEMPLATE_PATH = ROOT / "tech" / "sg13g2_template.toml"

# key kinds
NUMBER = "number"
TEXT = "text"
FLAG = "flag"
LAYER = "layer"
RANGE = "range"

# section, key, kind
REQUIRED = [
    ("", "dbu_um", NUMBER),
    ("layers", "activ", LAYER),
    ("layers", "gatpoly", LAYER),
    ("layers", "cont", LAYER),
    ("layers", "metal1", LAYER),
    ("layers", "metal1_pin", LAYER),
    ("layers", "metal1_label", LAYER),
    ("layers", "via1", LAYER),
    ("layers", "metal2", LAYER),
    ("layers", "metal2_pin", LAYER),
    ("layers", "metal2_label", LAYER),
    ("layers", "nwell", LAYER),
    ("layers", "psd", LAYER),
    ("layers", "boundary", LAYER),
    ("row", "height_um", NUMBER),
    ("site", "name", TEXT),
    ("site", "width_um", NUMBER),
    ("site", "height_um", NUMBER),
    ("site", "symmetry", TEXT),
    ("rails", "layer", TEXT),
    ("rails", "width_um", NUMBER),
    ("rails", "vss_y_um", NUMBER),
    ("rails", "vdd_y_um", NUMBER),
    ("ties", "vss_activ_y_um", RANGE),
    ("ties", "vdd_activ_y_um", RANGE),
    ("ties", "vss_psd", FLAG),
    ("nwell", "y_um", RANGE),
    ("nwell", "overhang_um", NUMBER),
    ("psd", "y_um", RANGE),
    ("psd", "overhang_um", NUMBER),
    ("boundary", "layer", TEXT),
    ("pins", "layer", TEXT),
    ("tracks", "metal1_direction", TEXT),
    ("tracks", "metal1_pitch_um", NUMBER),
    ("tracks", "metal2_direction", TEXT),
    ("tracks", "metal2_pitch_um", NUMBER),
    ("gates", "contacted_pitch_um", NUMBER),
    ("gates", "series_pitch_um", NUMBER),
    ("taps", "policy", TEXT),
]


def _kind_error(value, kind):
    """Return why value is not of kind, or None."""
    if kind == NUMBER:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            return "a number"
        if not math.isfinite(value):
            return "a finite number"
    elif kind == TEXT:
        if not isinstance(value, str) or not value:
            return "a non-empty string"
    elif kind == FLAG:
        if not isinstance(value, bool):
            return "true or false"
    elif kind == LAYER:
        if (not isinstance(value, list) or len(value) != 2
                or any(isinstance(item, bool) or not isinstance(item, int) or item < 0
                       for item in value)):
            return "a [layer, datatype] pair of non-negative integers"
    elif kind == RANGE:
        if (not isinstance(value, list) or len(value) != 2
                or any(_kind_error(item, NUMBER) for item in value)
                or value[0] >= value[1]):
            return "a [low, high] pair of numbers with low below high"
    return None


def validate(template, source="template"):
    """Raise ValueError naming every missing or mistyped key of template."""
    problems = []
    for section, key, kind in REQUIRED:
        table = template if not section else template.get(section)
        name = key if not section else f"{section}.{key}"
        if not isinstance(table, dict):
            problems.append(f"section [{section}] is missing")
            continue
        if key not in table:
            problems.append(f"{name} is missing")
            continue
        expected = _kind_error(table[key], kind)
        if expected:
            problems.append(f"{name} = {table[key]!r} is not {expected}")

    # report each missing section once
    problems = list(dict.fromkeys(problems))
    if problems:
        raise ValueError(f"{source}: " + "; ".join(problems))


def load_template(path=None):
    """Read and validate the committed template, raising ValueError when it is unusable."""
    path = Path(path) if path is not None else TEMPLATE_PATH
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"{path}: template file is missing") from None
    try:
        template = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})") from None
    validate(template, source=str(path))
    return template


def add_arguments(parser):
    parser.add_argument("--check", action="store_true",
                        help="measure again and compare with the committed template")
    parser.add_argument("--template", type=Path, default=TEMPLATE_PATH,
                        help="template file to write or check")


def main(args):
    raise ValueError("measurement is not built yet; only load_template() is available")
