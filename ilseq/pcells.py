"""ILSEQ PCell library"""

import klayout.db as db

from ilseq.rules import load_rules
from ilseq.template import load_template

LIBRARY_NAME = "ILSEQ"


def nm(value_um):
    """Return a length in um as integer nm."""
    return int(round(float(value_um) * 1000))


def numbers(text, what):
    """Parse a space-separated list of numbers, raising ValueError on garbage."""
    try:
        return [float(item) for item in str(text).split()]
    except ValueError:
        raise ValueError(f"{what}: {text!r} is not a list of numbers") from None


class Geometry:
    """Kit layers, rules and derived sizes in nm."""

    def __init__(self, template=None, rules=None):
        self.template = template if template is not None else load_template()
        self.rules = rules if rules is not None else load_rules()
        self.layers = {name: tuple(pair) for name, pair in self.template["layers"].items()}
        rule = {name: nm(value) for name, value in self.rules.items()}
        self.rule = rule
        self.grid = rule["grid"]

        # contacts and heads
        self.cont = rule["Cnt.a"]
        self.cont_pitch = rule["Cnt.a"] + rule["Cnt.b"]
        self.cont_activ = rule["Cnt.c"]
        self.head = rule["Cnt.a"] + 2 * rule["Cnt.d"]
        self.m1_end = rule["M1.c1"]
        self.sd_height = rule["Cnt.a"] + 2 * rule["Cnt.c"]

        # vias
        self.via = rule["V1.a"]
        self.via_m1_side = rule["V1.c"]
        self.via_m1_end = rule["V1.c1"]
        self.via_m2_side = rule["M2.c"]
        self.via_m2_end = rule["M2.c1"]

        # wires
        self.m1_width = rule["M1.a"]
        self.m2_width = max(rule["M2.a"], self.via + 2 * self.via_m2_side)
        self.poly_width = rule["Gat.a"]
        self.endcap = rule["Gat.c"]

    def snap(self, value):
        """Check that a nm value lies on the kit's grid."""
        if value % self.grid:
            raise ValueError(f"{value / 1000:.4f} um is off the {self.grid / 1000} um grid")
        return value


def _box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _centered(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


# MOS column

def mos_shapes(geometry, kind, gate_x, gate_l, gate_w, sd_x, sd_contact, poly_lo, poly_hi):
    """Shapes of one diffusion with gates in series, in nm relative to the base line.

    The n diffusion grows up from y = 0 and the p diffusion grows down from y = 0. Each
    S/D node steps between the widths of its two gates at sd_x, and a contacted node
    holds a contact column as tall as its narrower gate allows.
    """
    g = geometry
    count = len(gate_x)
    if count < 1:
        raise ValueError("a MOS column needs at least one gate")
    for name, values in (("gate_l", gate_l), ("gate_w", gate_w), ("poly_lo", poly_lo),
                         ("poly_hi", poly_hi)):
        if len(values) != count:
            raise ValueError(f"MOS column: {name} has {len(values)} values for {count} gates")
    for name, values in (("sd_x", sd_x), ("sd_contact", sd_contact)):
        if len(values) != count + 1:
            raise ValueError(f"MOS column: {name} has {len(values)} values for {count + 1} nodes")
    if kind not in ("n", "p"):
        raise ValueError(f"MOS column: kind {kind!r} is not n or p")
    sign = 1 if kind == "n" else -1

    shapes = []
    for index in range(count):
        if gate_w[index] < g.rule["Act.a"] or gate_l[index] < g.rule["Gat.a"]:
            raise ValueError(f"MOS column: gate {index} is below the kit's minimum size")
        if sd_x[index] >= gate_x[index] - gate_l[index] // 2 \
                or sd_x[index + 1] <= gate_x[index] + gate_l[index] // 2:
            raise ValueError(f"MOS column: gate {index} overlaps its S/D nodes")

    # diffusion under each gate, stepped at each node
    for index in range(count):
        half = gate_l[index] // 2
        shapes.append(("activ", _box(gate_x[index] - half, 0,
                                     gate_x[index] + gate_l[index] - half, sign * gate_w[index])))
    for index in range(count + 1):
        left = gate_w[index - 1] if index > 0 else None
        right = gate_w[index] if index < count else None
        x = sd_x[index]
        half = g.cont // 2 + g.cont_activ
        if left is None:
            start = x - half if sd_contact[index] else x - g.rule["Act.c"]
            shapes.append(("activ", _box(start, 0, gate_x[0], sign * right)))
        elif right is None:
            end = x + half if sd_contact[index] else x + g.rule["Act.c"]
            shapes.append(("activ", _box(gate_x[-1], 0, end, sign * left)))
        else:
            # the wider gate keeps its full width for the drain/source extension
            low = gate_x[index - 1] + gate_l[index - 1] - gate_l[index - 1] // 2
            high = gate_x[index] - gate_l[index] // 2
            step = x
            if left > right:
                step = low + g.rule["Act.c"]
            elif right > left:
                step = high - g.rule["Act.c"]
            if left != right and not low + g.rule["Gat.d"] <= step <= high - g.rule["Gat.d"]:
                raise ValueError(f"MOS column: node {index} is too short for its width step")
            shapes.append(("activ", _box(low, 0, step, sign * left)))
            shapes.append(("activ", _box(step, 0, high, sign * right)))

        # contact column
        if not sd_contact[index]:
            continue
        widths = [w for w in (left, right) if w is not None]
        height = max(min(widths), g.sd_height)
        shapes.append(("activ", _box(x - half, 0, x + half, sign * height)))
        number = (height - 2 * g.cont_activ - g.cont) // g.cont_pitch + 1
        span = (number - 1) * g.cont_pitch + g.cont
        first = (height - span) // 2
        first -= first % g.grid
        for row in range(number):
            low = first + row * g.cont_pitch
            shapes.append(("cont", _box(x - g.cont // 2, sign * low,
                                        x + g.cont // 2, sign * (low + g.cont))))
        shapes.append(("metal1", _box(x - g.cont // 2, sign * (first - g.m1_end),
                                      x + g.cont // 2, sign * (first + span + g.m1_end))))

    # gates
    for index in range(count):
        half = gate_l[index] // 2
        low, high = sorted((poly_lo[index], poly_hi[index]))
        inner = sorted((-g.endcap * sign, sign * (gate_w[index] + g.endcap)))
        if low > inner[0] or high < inner[1]:
            raise ValueError(f"MOS column: gate {index} poly does not cover its end caps")
        shapes.append(("gatpoly", _box(gate_x[index] - half, low,
                                       gate_x[index] + gate_l[index] - half, high)))
    return shapes


# contact and via stack

def contact_shapes(geometry, bottom, top, m1_dir="h", m2_dir="h"):
    """Shapes of a contact or via stack centred on the origin."""
    g = geometry
    levels = ["activ", "gatpoly", "metal1", "metal2"]
    if bottom == "poly":
        bottom = "gatpoly"
    if bottom not in levels[:3] or top not in ("metal1", "metal2") \
            or levels.index(bottom) >= levels.index(top):
        raise ValueError(f"contact from {bottom!r} to {top!r} is not a kit stack")
    for direction in (m1_dir, m2_dir):
        if direction not in ("h", "v"):
            raise ValueError(f"contact direction {direction!r} is not h or v")

    shapes = []
    if bottom in ("activ", "gatpoly"):
        shapes.append((bottom, _centered(0, 0, g.head, g.head)))
        shapes.append(("cont", _centered(0, 0, g.cont, g.cont)))
    if top == "metal2":
        shapes.append(("via1", _centered(0, 0, g.via, g.via)))
        along, across = g.via + 2 * g.via_m2_end, g.m2_width
        shapes.append(("metal2", _centered(0, 0, along, across) if m2_dir == "h"
                       else _centered(0, 0, across, along)))

    # first metal covers everything below and above it
    along = g.cont + 2 * g.m1_end
    across = g.cont
    if top == "metal2":
        along = max(along, g.via + 2 * g.via_m1_end)
        across = max(across, g.via + 2 * g.via_m1_side)
    if bottom != "metal1" or top == "metal2":
        shapes.append(("metal1", _centered(0, 0, along, across) if m1_dir == "h"
                       else _centered(0, 0, across, along)))
    return shapes


# rail with ties

def rail_shapes(geometry, net, width):
    """Shapes of a VSS or VDD rail with its tie strip, centred on the rail's y."""
    g = geometry
    template = g.template
    if net not in ("VSS", "VDD"):
        raise ValueError(f"rail net {net!r} is not VSS or VDD")
    if width <= 0 or width % nm(template["site"]["width_um"]):
        raise ValueError(f"rail width {width / 1000} um is not a whole number of sites")
    rails = template["rails"]
    ties = template["ties"]
    centre = nm(rails["vss_y_um"] if net == "VSS" else rails["vdd_y_um"])
    half = nm(rails["width_um"]) // 2
    shapes = [(rails["layer"], _box(0, -half, width, half))]

    # tie strip with one contact a site
    low, high = (nm(value) - centre for value in
                 ties["vss_activ_y_um" if net == "VSS" else "vdd_activ_y_um"])
    shapes.append(("activ", _box(0, low, width, high)))
    site = nm(template["site"]["width_um"])
    middle = (low + high) // 2
    for x in range(site // 2, width, site):
        shapes.append(("cont", _centered(x, middle, g.cont, g.cont)))

    # implants and well, run past both sides for abutment
    if net == "VSS" and ties["vss_psd"]:
        overhang = nm(template["psd"]["overhang_um"])
        enclosure = g.rule["pSD.c1"]
        shapes.append(("psd", _box(-overhang, low - enclosure, width + overhang, high + enclosure)))
    if net == "VDD":
        well_low, well_high = (nm(value) - centre for value in template["nwell"]["y_um"])
        overhang = nm(template["nwell"]["overhang_um"])
        shapes.append(("nwell", _box(-overhang, well_low, width + overhang, well_high)))
        psd_low, psd_high = (nm(value) - centre for value in template["psd"]["y_um"])
        overhang = nm(template["psd"]["overhang_um"])
        shapes.append(("psd", _box(-overhang, psd_low, width + overhang, psd_high)))
    return shapes


# pin

def pin_shapes(geometry, width, height):
    """Metal1 pin rectangle from the origin, drawn and on the pin datatype."""
    if width <= 0 or height <= 0:
        raise ValueError("a pin needs a positive width and height")
    box = _box(0, 0, width, height)
    return [("metal1", box), ("metal1_pin", box)]


# KLayout PCells

_GEOMETRY = None

# errors raised while KLayout produced a PCell; KLayout itself only prints them
ERRORS = []


def geometry():
    """Shared geometry from the committed template and rule file."""
    global _GEOMETRY
    if _GEOMETRY is None:
        _GEOMETRY = Geometry()
    return _GEOMETRY


def _produce(name, cell, layout, make):
    """Draw a PCell's shapes, keeping any error for the layout script to see."""
    try:
        _insert(cell, layout, make())
    except Exception as error:
        ERRORS.append(f"{name}: {error}")
        raise


def _insert(cell, layout, shapes):
    g = geometry()
    for layer, box in shapes:
        cell.shapes(layout.layer(*g.layers[layer])).insert(box)


class Mos(db.PCellDeclarationHelper):
    """One or more gates in series on one diffusion."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("gate_x", self.TypeString, "gate centres (um)", default="0.255")
        self.param("gate_l", self.TypeString, "gate lengths (um)", default="0.13")
        self.param("gate_w", self.TypeString, "gate widths (um)", default="0.42")
        self.param("sd_x", self.TypeString, "S/D node centres (um)", default="0 0.51")
        self.param("sd_contact", self.TypeString, "1 where a node has contacts", default="1 1")
        self.param("poly_lo", self.TypeString, "lower poly ends (um)", default="-0.18")
        self.param("poly_hi", self.TypeString, "upper poly ends (um)", default="0.6")

    def display_text_impl(self):
        return f"MOS {self.kind} x{len(str(self.gate_x).split())}"

    def produce_impl(self):
        _produce("MOS", self.cell, self.layout, self.drawn_shapes)

    def drawn_shapes(self):
        g = geometry()
        return mos_shapes(
            g, self.kind,
            [nm(v) for v in numbers(self.gate_x, "gate_x")],
            [nm(v) for v in numbers(self.gate_l, "gate_l")],
            [nm(v) for v in numbers(self.gate_w, "gate_w")],
            [nm(v) for v in numbers(self.sd_x, "sd_x")],
            [int(v) for v in numbers(self.sd_contact, "sd_contact")],
            [nm(v) for v in numbers(self.poly_lo, "poly_lo")],
            [nm(v) for v in numbers(self.poly_hi, "poly_hi")])


class Contact(db.PCellDeclarationHelper):
    """Contact and via stack: Activ or GatPoly to Metal1, Metal1 to Metal2."""

    def __init__(self):
        super().__init__()
        self.param("bottom", self.TypeString, "activ, poly or metal1", default="poly")
        self.param("top", self.TypeString, "metal1 or metal2", default="metal1")
        self.param("m1_dir", self.TypeString, "Metal1 end cap direction (h or v)", default="h")
        self.param("m2_dir", self.TypeString, "Metal2 end cap direction (h or v)", default="h")

    def display_text_impl(self):
        return f"Contact {self.bottom}-{self.top}"

    def produce_impl(self):
        _produce("Contact", self.cell, self.layout, lambda: contact_shapes(
            geometry(), self.bottom, self.top, self.m1_dir, self.m2_dir))


class Rail(db.PCellDeclarationHelper):
    """Metal1 rail with its tie strip, implant and well, full cell width."""

    def __init__(self):
        super().__init__()
        self.param("net", self.TypeString, "VSS or VDD", default="VSS")
        self.param("width", self.TypeDouble, "cell width (um)", default=0.48)

    def display_text_impl(self):
        return f"Rail {self.net}"

    def produce_impl(self):
        _produce("Rail", self.cell, self.layout,
                 lambda: rail_shapes(geometry(), self.net, nm(self.width)))


class Pin(db.PCellDeclarationHelper):
    """Metal1 pin shape with its label."""

    def __init__(self):
        super().__init__()
        self.param("net", self.TypeString, "pin name", default="A")
        self.param("width", self.TypeDouble, "width (um)", default=0.16)
        self.param("height", self.TypeDouble, "height (um)", default=0.42)

    def display_text_impl(self):
        return f"Pin {self.net}"

    def produce_impl(self):
        g = geometry()
        width, height = nm(self.width), nm(self.height)
        _produce("Pin", self.cell, self.layout, lambda: pin_shapes(g, width, height))
        label = self.layout.layer(*g.layers["metal1_label"])
        self.cell.shapes(label).insert(db.Text(self.net, db.Trans(width // 2, height // 2)))


class IlseqLibrary(db.Library):
    """The ILSEQ PCells."""

    def __init__(self):
        super().__init__()
        self.description = "ilseq PCells for IHP SG13G2"
        self.layout().dbu = geometry().template["dbu_um"]
        for name, declaration in (("MOS", Mos()), ("Contact", Contact()),
                                  ("Rail", Rail()), ("Pin", Pin())):
            self.layout().register_pcell(name, declaration)
        self.register(LIBRARY_NAME)


# register once per process
LIBRARY = db.Library.library_by_name(LIBRARY_NAME) or IlseqLibrary()
