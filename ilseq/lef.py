"""LEF abstract writer"""

from pathlib import Path

import klayout.db as db

from ilseq import ROOT
from ilseq.files import read_toml
from ilseq.template import load_template

DIRECTIONS = {
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "inout": ("INOUT", "SIGNAL"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
}
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2"}


def _number(value_nm):
    """Print nm as um without trailing zeros, as the kit's LEF does."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def read_pins(path):
    """Return {pin: direction} from a cell's function.toml."""
    path = Path(path)
    table = read_toml(path, "pin table")
    pins = table.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise ValueError(f"{path}: no [pins] table")
    for name, direction in pins.items():
        if direction not in DIRECTIONS:
            raise ValueError(f"{path}: pin {name} has direction {direction!r}, "
                             f"not one of {', '.join(DIRECTIONS)}")
    return dict(pins)


def read_layout(path, cell):
    """Read a GDS and return (layout, top cell), raising ValueError when unusable."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: GDS is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path}: has no cell {cell}")
    return layout, top


def _rectangles(region):
    """Split a Manhattan region into sorted rectangles."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise ValueError("a shape is not Manhattan and cannot be written as RECT")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def abstract(cell, gds, pins, template=None):
    """Return the LEF text of one cell from its GDS and pin table."""
    template = template or load_template()
    layers = {name: tuple(pair) for name, pair in template["layers"].items()}
    layout, top = read_layout(gds, cell)

    def region(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    # size from the boundary
    boundary = region("boundary")
    if boundary.is_empty():
        raise ValueError(f"{gds}: {cell} has no boundary on {layers['boundary']}")
    box = boundary.bbox()
    site_width = round(template["site"]["width_um"] * 1000)
    row_height = round(template["row"]["height_um"] * 1000)
    if box.left != 0 or box.bottom != 0 or box.width() % site_width or box.height() != row_height:
        raise ValueError(f"{gds}: boundary {box} is not whole sites of {template['site']['name']} from 0 0")

    # pieces of Metal1 and Metal2
    metal1 = region("metal1")
    metal1_pin = region("metal1_pin")
    pieces = list(metal1.merged().each())
    labels = {}
    label_index = layout.find_layer(*layers["metal1_label"])
    if label_index is not None:
        for shape in top.each_shape(label_index):
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

    lines = []
    used = set()
    for name, direction in pins.items():
        if name not in labels:
            raise ValueError(f"{gds}: pin {name} has no label on {layers['metal1_label']}")
        shapes = db.Region()
        for point in labels[name]:
            found = [i for i, piece in enumerate(pieces) if piece.inside(db.Point(point.x, point.y))]
            if not found:
                raise ValueError(f"{gds}: label {name} is on no Metal1")
            for index in found:
                used.add(index)
                shapes.insert(pieces[index])
        lef_direction, use = DIRECTIONS[direction]
        if use == "SIGNAL" and (shapes & metal1_pin).is_empty():
            raise ValueError(f"{gds}: pin {name} has no shape on {layers['metal1_pin']}")
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {lef_direction} ;")
        lines.append(f"    USE {use} ;")
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        for rect in _rectangles(shapes):
            lines.append(f"        RECT {_number(rect.left)} {_number(rect.bottom)} "
                         f"{_number(rect.right)} {_number(rect.top)} ;")
        lines.append("    END")
        lines.append(f"  END {name}")

    # every other metal is an obstruction
    obstruction = {"metal1": db.Region([piece for i, piece in enumerate(pieces) if i not in used]),
                   "metal2": region("metal2")}
    if any(not r.is_empty() for r in obstruction.values()):
        lines.append("  OBS")
        for name, area in obstruction.items():
            if area.is_empty():
                continue
            lines.append(f"    LAYER {LEF_LAYERS[name]} ;")
            for rect in _rectangles(area):
                lines.append(f"      RECT {_number(rect.left)} {_number(rect.bottom)} "
                             f"{_number(rect.right)} {_number(rect.top)} ;")
        lines.append("  END")

    head = [
        f"# generated by `ilseq lef {cell}` from build/gds/{cell}.gds and cells/{cell}/function.toml",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_number(box.width())} BY {_number(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template['site']['name']} ;",
    ]
    tail = [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(head + lines + tail) + "\n"


def add_arguments(parser):
    parser.add_argument("cell", help="cell name")
    parser.add_argument("--gds", type=Path, help="GDS to read (default build/gds/CELL.gds)")
    parser.add_argument("--pins", type=Path, help="pin table (default cells/CELL/function.toml)")
    parser.add_argument("--out", type=Path, help="LEF to write (default lef/CELL.lef)")


def main(args):
    gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
    pins = read_pins(args.pins or ROOT / "cells" / args.cell / "function.toml")
    text = abstract(args.cell, gds, pins)
    out = args.out or ROOT / "lef" / f"{args.cell}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    print(f"ilseq lef: wrote {out}")
    return 0
