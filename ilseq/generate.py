"""Layout script generator"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ilseq import ROOT
from ilseq.pcells import Geometry, contact_shapes, mos_shapes, nm, pin_shapes, rail_shapes

RAILS = ("VDD", "VSS")
LAYERS = ("metal1", "metal2", "poly")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class DescriptionError(ValueError):
    """A layout description that cannot be drawn."""


# description tokens

@dataclass
class Token:
    kind: str                 # sd, gate, cont, break, empty
    net: str = ""
    contact: bool = False
    device: str = ""
    width: int = 0
    length: int = 0
    uneven: bool = False      # a node between gates of unequal width
    split: bool = False       # a gate that ends at its own heads, not joined across the middle


@dataclass
class Slot:
    name: str
    space: int
    rows: dict                # "n" and "p" tokens
    x: int = 0


@dataclass
class Shape:
    layer: str
    box: db.Box
    net: str
    source: str = ""


@dataclass
class Drawing:
    """Everything the layout script will place, with nets for the checks."""
    instances: list = field(default_factory=list)   # (pcell, x, y, params)
    boxes: list = field(default_factory=list)       # (layer, box)
    texts: list = field(default_factory=list)       # (net, x, y)
    shapes: list = field(default_factory=list)      # Shape, for the checks


def _fail(source, message):
    raise DescriptionError(f"{source}: {message}")


# read the description

def load_description(path):
    """Execute a layout description and return its variables."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DescriptionError(f"{path}: layout description is missing") from None
    namespace = {}
    try:
        exec(compile(text, str(path), "exec"), namespace)
    except Exception as error:  # a description is data; any failure is a garbled file
        raise DescriptionError(f"{path}: cannot be read ({type(error).__name__}: {error})") from None
    needed = {"SITES": int, "PORTS": str, "NETS": str, "SIZES": dict, "TRACKS": dict,
              "COLUMNS": str, "ROUTES": str}
    for name, kind in needed.items():
        if name not in namespace:
            _fail(path, f"{name} is missing")
        if not isinstance(namespace[name], kind) or isinstance(namespace[name], bool):
            _fail(path, f"{name} must be a {kind.__name__}")
    namespace.setdefault("LABELS", "")
    return {name: namespace[name] for name in list(needed) + ["LABELS"]}


def _parse_size(source, device, value, grid):
    if not (isinstance(value, tuple) and len(value) == 2
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        _fail(source, f"size of {device} must be (width, length) in um")
    width, length = nm(value[0]), nm(value[1])

    # a gate's half length must stay on the grid too
    if width % grid or length % (2 * grid):
        _fail(source, f"size of {device}: width must be a multiple of {grid} nm "
                      f"and length of {2 * grid} nm")
    return width, length


def _parse_token(source, line_number, text, sizes, nets):
    where = f"columns line {line_number}"
    if text == "=":
        return Token("cont")
    if text == "|":
        return Token("break")
    if text == "-":
        return Token("empty")
    if ":" in text:
        device, _, net = text.partition(":")
        split = net.endswith("!")
        net = net.rstrip("!")
        if device not in sizes:
            _fail(source, f"{where}: device {device} has no entry in SIZES")
        if net not in nets:
            _fail(source, f"{where}: unknown net {net}")
        width, length = sizes[device]
        return Token("gate", net=net, device=device, width=width, length=length, split=split)
    contact = not text.endswith("~")
    net = text.rstrip("~")
    if not NAME.match(net):
        _fail(source, f"{where}: cannot read token {text!r}")
    if net not in nets:
        _fail(source, f"{where}: unknown net {net}")
    return Token("sd", net=net, contact=contact)


def parse_columns(source, text, sizes, nets):
    """Return the slots of the COLUMNS table, left to right."""
    slots = []
    seen = set()
    devices = set()
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            _fail(source, f"columns line {line_number}: expected slot, nMOS and pMOS, got {line!r}")
        match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)(?:\+(\d+(?:\.\d+)?))?$", fields[0])
        if not match:
            _fail(source, f"columns line {line_number}: cannot read slot name {fields[0]!r}")
        name = match.group(1)
        if name in seen:
            _fail(source, f"columns line {line_number}: slot {name} appears twice")
        seen.add(name)
        rows = {"n": _parse_token(source, line_number, fields[1], sizes, nets),
                "p": _parse_token(source, line_number, fields[2], sizes, nets)}
        for row, token in rows.items():
            if token.kind == "gate":
                if token.device in devices:
                    _fail(source, f"columns line {line_number}: device {token.device} is placed twice")
                devices.add(token.device)
        kinds = {token.kind for token in rows.values()}
        if "gate" in kinds and "sd" in kinds or "cont" in kinds and "sd" in kinds:
            _fail(source, f"columns line {line_number}: a gate and an S/D node share slot {name}")
        slots.append(Slot(name, nm(match.group(2) or 0), rows))
    if not slots:
        _fail(source, "COLUMNS is empty")
    unused = set(sizes) - devices
    if unused:
        _fail(source, f"devices in SIZES but not placed: {', '.join(sorted(unused))}")
    return slots


def chains(source, slots, row):
    """Check one row and return its diffusions as lists of slot indexes."""
    result = []
    current = None
    for index, slot in enumerate(slots):
        token = slot.rows[row]
        last = slots[current[-1]].rows[row].kind if current else None
        if current is None:
            if token.kind in ("gate", "cont"):
                _fail(source, f"slot {slot.name}: {row}MOS gate outside a diffusion")
            if token.kind == "sd":
                if not token.contact:
                    _fail(source, f"slot {slot.name}: {row}MOS diffusion must start on a contact")
                current = [index]
            continue
        if last == "sd":
            if token.kind in ("gate", "cont"):
                current.append(index)
            elif token.kind == "sd":
                _fail(source, f"slot {slot.name}: two {row}MOS S/D nodes with no gate between")
            else:
                result.append(current)
                current = None
        else:
            if token.kind != "sd":
                _fail(source, f"slot {slot.name}: {row}MOS gate without an S/D node after it")
            current.append(index)
    if current is not None:
        result.append(current)
    for chain in result:
        end = slots[chain[-1]].rows[row]
        if not end.contact:
            _fail(source, f"slot {slots[chain[-1]].name}: {row}MOS diffusion must end on a contact")
        if not any(slots[i].rows[row].kind == "gate" for i in chain):
            _fail(source, f"slot {slots[chain[0]].name}: {row}MOS diffusion has no gate")

        # nodes joined by plain diffusion carry one net
        node = None
        for i in chain:
            token = slots[i].rows[row]
            if token.kind == "sd":
                if node is not None and node != token.net:
                    _fail(source, f"slot {slots[i].name}: nets {node} and {token.net} "
                                  f"share one {row}MOS diffusion node (short)")
                node = token.net
            elif token.kind == "gate":
                node = None
    return result


# placement

class Placer:
    """Slot positions and row heights from the template and the rules."""

    def __init__(self, geometry, source, description):
        self.g = geometry
        self.source = source
        template = geometry.template
        rule = geometry.rule
        self.site = nm(template["site"]["width_um"])
        self.height = nm(template["row"]["height_um"])
        self.width = description["SITES"] * self.site
        if description["SITES"] < 1:
            _fail(source, "SITES must be at least 1")

        # rows of diffusion between the rails
        rail_half = nm(template["rails"]["width_um"]) // 2
        vss_tie = [nm(v) for v in template["ties"]["vss_activ_y_um"]]
        vdd_tie = [nm(v) for v in template["ties"]["vdd_activ_y_um"]]
        nwell = [nm(v) for v in template["nwell"]["y_um"]]
        psd = [nm(v) for v in template["psd"]["y_um"]]
        vss_psd_top = vss_tie[1] + rule["pSD.c1"]
        rail_low = nm(template["rails"]["vss_y_um"]) + rail_half
        rail_high = nm(template["rails"]["vdd_y_um"]) - rail_half
        drain_reach = rule["M1.b"] + rule["M1.c1"] - rule["Cnt.c"]
        self.n_base = max(vss_tie[1] + rule["Act.b"], vss_tie[1] + rule["Gat.d"] + rule["Gat.c"],
                          vss_psd_top + rule["pSD.d"], vss_psd_top + rule["pSD.j"],
                          rail_low + drain_reach)
        self.p_top = min(vdd_tie[0] - rule["Act.b"], vdd_tie[0] - rule["Gat.d"] - rule["Gat.c"],
                         psd[1] - rule["pSD.i"], rail_high - drain_reach)
        self.n_limit = min(nwell[0] - rule["NW.d"], psd[0] - rule["pSD.j"])
        self.p_limit = max(nwell[0] + rule["NW.c"], psd[0] + rule["pSD.c"])

    def distance(self, left, right):
        """Least centre distance between two neighbouring tokens of one row."""
        g = self.g
        rule = g.rule
        pair = (left.kind, right.kind)
        contact_half = g.cont // 2 + g.cont_activ
        end = contact_half + (rule["Act.b"] + 1) // 2
        end += (-end) % g.grid
        if pair in (("sd", "gate"), ("gate", "sd")):
            gate, node = (right, left) if left.kind == "sd" else (left, right)
            half = gate.length // 2
            if not node.contact:
                if node.uneven:
                    return half + (rule["Act.c"] + rule["Gat.d"] + 1) // 2
                return half + rule["Gat.b"] // 2
            distance = half + rule["Cnt.f"] + g.cont // 2
            if gate.width < g.sd_height:
                distance = max(distance, half + rule["Gat.d"] + contact_half)
            return distance
        if pair in (("sd", "cont"), ("cont", "sd")):
            node = left if left.kind == "sd" else right
            return contact_half if node.contact else 0
        if pair in (("sd", "break"), ("break", "sd"), ("sd", "empty"), ("empty", "sd")):
            return end
        return 0

    def side_margin(self):
        """Least distance from Activ to a cell side, for abutment and the implants' overhang."""
        g = self.g
        template = g.template
        margin = max((g.rule["Act.b"] + 1) // 2,
                     g.rule["pSD.c"] - nm(template["psd"]["overhang_um"]),
                     g.rule["NW.c"] - nm(template["nwell"]["overhang_um"]))
        return margin + (-margin) % g.grid

    def place(self, slots):
        g = self.g
        edge = g.cont // 2 + g.cont_activ + self.side_margin()
        for index, slot in enumerate(slots):
            if index == 0:
                slot.x = edge + slot.space
                continue
            previous = slots[index - 1]
            step = max(self.distance(previous.rows[row], slot.rows[row]) for row in ("n", "p"))
            slot.x = previous.x + step + slot.space
        for slot in slots:
            if slot.x % g.grid:
                _fail(self.source, f"slot {slot.name} lies off the {g.grid / 1000} um grid")
        need = slots[-1].x + edge
        if need > self.width:
            sites = -(-need // self.site)
            _fail(self.source, f"the columns need {need / 1000:.3f} um, more than the "
                               f"{self.width // self.site} sites given ({sites} sites would hold them)")

    def gate_span(self, row, token):
        """Bottom and top of a gate's diffusion."""
        if row == "n":
            return self.n_base, self.n_base + token.width
        return self.p_top - token.width, self.p_top


# routes

ROUTE_FIELDS = {"wire": 6, "jog": 6, "poly": (4, 6), "via": (4, 6), "pin": 6, "label": 4}


def _position(source, where, text, slot_x):
    match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)([+-]\d+(?:\.\d+)?)?$", text)
    if not match or match.group(1) not in slot_x:
        _fail(source, f"{where}: {text!r} is not a slot")
    return slot_x[match.group(1)] + nm(match.group(2) or 0)


def _track(source, where, text, tracks):
    if text not in tracks:
        _fail(source, f"{where}: {text!r} is not a track (the wire lies off every track)")
    return tracks[text]


def parse_routes(source, text, slot_x, tracks, nets):
    """Return route records as dicts with positions in nm."""
    routes = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        where = f"routes line {line_number}"
        kind = fields[0]
        if kind not in ROUTE_FIELDS:
            _fail(source, f"{where}: unknown route kind {kind!r}")
        count = ROUTE_FIELDS[kind]
        low, high = count if isinstance(count, tuple) else (count, count)
        if not low <= len(fields) <= high:
            _fail(source, f"{where}: {kind} takes {low - 1} to {high - 1} fields, got {line!r}")
        net = fields[1]
        if net not in nets:
            _fail(source, f"{where}: unknown net {net}")
        route = {"kind": kind, "net": net, "where": where}
        if kind in ("wire", "jog"):
            layer = fields[2]
            if layer not in LAYERS:
                _fail(source, f"{where}: layer {layer!r} is not one of {', '.join(LAYERS)}")
            route["layer"] = layer
        if kind == "wire":
            route.update(y=_track(source, where, fields[3], tracks),
                         x1=_position(source, where, fields[4], slot_x),
                         x2=_position(source, where, fields[5], slot_x))
        elif kind == "jog":
            route.update(x=_position(source, where, fields[3], slot_x),
                         y1=_track(source, where, fields[4], tracks),
                         y2=_track(source, where, fields[5], tracks))
        elif kind in ("poly", "via"):
            route.update(x=_position(source, where, fields[2], slot_x),
                         y=_track(source, where, fields[3], tracks))
            extra = fields[4:]
            route["dx"] = 0
            route["dir"] = "h"
            for item in extra:
                if item in ("h", "v"):
                    route["dir"] = item
                else:
                    try:
                        route["dx"] = nm(float(item))
                    except ValueError:
                        _fail(source, f"{where}: cannot read {item!r} as an offset or h or v")
            route["x"] += route["dx"]
        elif kind == "pin":
            route.update(x1=_position(source, where, fields[2], slot_x),
                         x2=_position(source, where, fields[3], slot_x),
                         y1=_track(source, where, fields[4], tracks),
                         y2=_track(source, where, fields[5], tracks))
        elif kind == "label":
            route.update(x=_position(source, where, fields[2], slot_x),
                         y=_track(source, where, fields[3], tracks))
        routes.append(route)
    return routes


# drawing

class Builder:
    def __init__(self, geometry, source, description):
        self.g = geometry
        self.source = source
        self.description = description
        self.drawing = Drawing()

    def instance(self, pcell, x, y, params, shapes, nets, source=""):
        """Place a PCell and keep its shapes, moved, for the checks."""
        self.drawing.instances.append((pcell, x, y, params))
        for layer, box in shapes:
            net = nets(layer, box) if callable(nets) else nets
            self.drawing.shapes.append(Shape(layer, box.moved(x, y), net, source))

    def box(self, layer, box, net):
        self.drawing.boxes.append((layer, box))
        self.drawing.shapes.append(Shape(layer, box, net))

    def build(self):
        g = self.g
        d = self.description
        source = self.source
        ports = d["PORTS"].split()
        inner = d["NETS"].split()
        nets = set(ports) | set(inner)
        for net in ports + inner:
            if not NAME.match(net):
                _fail(source, f"net name {net!r} cannot be read")
        if len(nets) != len(ports) + len(inner):
            _fail(source, "a net is declared twice in PORTS and NETS")
        for rail in RAILS:
            if rail not in ports:
                _fail(source, f"PORTS must name {rail}")
        sizes = {device: _parse_size(source, device, value, g.grid)
                 for device, value in d["SIZES"].items()}
        tracks = {}
        for name, value in d["TRACKS"].items():
            if not NAME.match(str(name)) or isinstance(value, bool) or not isinstance(value, (int, float)):
                _fail(source, f"track {name!r} must be a name with a y in um")
            tracks[name] = nm(value)
            if tracks[name] % g.grid:
                _fail(source, f"track {name} lies off the grid")

        slots = parse_columns(source, d["COLUMNS"], sizes, nets)
        for row in ("n", "p"):
            for chain in chains(source, slots, row):
                gates = [i for i in chain if slots[i].rows[row].kind == "gate"]
                for left, right in zip(gates, gates[1:]):
                    members = [slots[i].rows[row] for i in chain if left < i < right
                               and slots[i].rows[row].kind == "sd"]
                    if not any(token.contact for token in members) and \
                            slots[left].rows[row].width != slots[right].rows[row].width:
                        for token in members:
                            token.uneven = True
        placer = Placer(g, source, d)
        placer.place(slots)
        self.placer = placer
        self.slots = slots
        slot_x = {slot.name: slot.x for slot in slots}
        routes = parse_routes(source, d["ROUTES"], slot_x, tracks, nets)
        self.routes = routes
        width = placer.width

        # rails, ties and boundary
        for net in RAILS:
            y = nm(g.template["rails"]["vss_y_um" if net == "VSS" else "vdd_y_um"])
            self.instance("Rail", 0, y, {"net": net, "width": width / 1000},
                          rail_shapes(g, net, width),
                          lambda layer, box, net=net: net if layer in ("metal1",) else "", "rail")
            half = nm(g.template["rails"]["width_um"]) // 2
            self.instance("Pin", 0, y - half,
                          {"net": net, "width": width / 1000, "height": 2 * half / 1000},
                          pin_shapes(g, width, 2 * half), net, "rail")
        self.drawing.boxes.append(("boundary", db.Box(0, 0, width, placer.height)))

        # diffusions and gates
        self.gates = {}
        for row in ("n", "p"):
            for chain in chains(source, slots, row):
                self.mos(row, chain)
        self.check_gate_fit()

        # contacts and vias, merged where they meet
        points = {}
        for route in routes:
            if route["kind"] in ("poly", "via"):
                key = (route["x"], route["y"])
                entry = points.setdefault(key, {"net": route["net"], "kinds": set(), "dir": "h"})
                if entry["net"] != route["net"]:
                    _fail(source, f"{route['where']}: nets {entry['net']} and {route['net']} "
                                  f"meet at one contact (short)")
                entry["kinds"].add(route["kind"])
                if route["kind"] == "poly":
                    entry["dir"] = route["dir"]
                else:
                    entry["via_dir"] = route["dir"]
        for (x, y), entry in sorted(points.items()):
            bottom = "poly" if "poly" in entry["kinds"] else "metal1"
            top = "metal2" if "via" in entry["kinds"] else "metal1"
            m1_dir = entry["dir"] if bottom == "poly" else entry.get("via_dir", "h")
            params = {"bottom": bottom, "top": top, "m1_dir": m1_dir,
                      "m2_dir": entry.get("via_dir", "h")}
            self.instance("Contact", x, y, params,
                          contact_shapes(g, bottom, top, m1_dir, params["m2_dir"]),
                          entry["net"])

        # wires
        for route in routes:
            if route["kind"] == "wire":
                self.wire(route["layer"], route["net"], route["x1"], route["x2"],
                          route["y"], route["y"])
            elif route["kind"] == "jog":
                self.wire(route["layer"], route["net"], route["x"], route["x"],
                          route["y1"], route["y2"])

        self.gate_poly()
        self.strips()

        # pins and labels
        pinned = set()
        for route in routes:
            if route["kind"] == "pin":
                self.pin(route)
                pinned.add(route["net"])
        for port in ports:
            if port not in RAILS and port not in pinned:
                _fail(source, f"port {port} has no pin shape")
        labels = d["LABELS"].split()
        labelled = set()
        for route in routes:
            if route["kind"] == "label":
                if route["net"] in ports:
                    _fail(source, f"{route['where']}: {route['net']} is a port; its pin carries the label")
                self.label(route)
                labelled.add(route["net"])
        for net in labels:
            if net not in nets:
                _fail(source, f"LABELS names unknown net {net}")
            if net not in labelled:
                _fail(source, f"inner net {net} has no label route")

        self.check_used(nets)
        self.check_shorts()
        self.check_area()
        self.check_edges()
        return self.drawing

    # diffusion with its gates
    def mos(self, row, chain):
        g = self.g
        placer = self.placer
        slots = self.slots
        gates = [i for i in chain if slots[i].rows[row].kind == "gate"]
        origin = slots[chain[0]].x
        base = placer.n_base if row == "n" else placer.p_top

        # a node's step and contacts sit on its contacted slot, else midway
        nodes = []
        for position, gate in enumerate(gates + [None]):
            low = gates[position - 1] if position > 0 else chain[0] - 1
            high = gate if gate is not None else chain[-1] + 1
            members = [i for i in chain if low < i < high and slots[i].rows[row].kind == "sd"]
            contacted = [i for i in members if slots[i].rows[row].contact]
            if contacted:
                if len(contacted) > 1:
                    _fail(self.source, f"slot {slots[contacted[1]].name}: one {row}MOS node "
                                       f"takes one contact column")
                nodes.append((slots[contacted[0]].x, 1, slots[contacted[0]].rows[row].net))
            else:
                left = slots[low].x + slots[low].rows[row].length // 2
                right = slots[high].x - slots[high].rows[row].length // 2
                middle = (left + right) // 2
                middle -= middle % g.grid
                nodes.append((middle, 0, slots[members[0]].rows[row].net))

        gate_x = [slots[i].x - origin for i in gates]
        lengths = [slots[i].rows[row].length for i in gates]
        widths = [slots[i].rows[row].width for i in gates]
        for i in gates:
            token = slots[i].rows[row]
            top = base + token.width if row == "n" else base
            bottom = base if row == "n" else base - token.width
            if row == "n" and top > placer.n_limit:
                _fail(self.source, f"{token.device}: nMOS width {token.width / 1000} um reaches "
                                   f"past the NWell and pSD clearances")
            if row == "p" and bottom < placer.p_limit:
                _fail(self.source, f"{token.device}: pMOS width {token.width / 1000} um reaches "
                                   f"past the NWell and pSD enclosures")
            self.gates[(row, i)] = {"token": token, "x": slots[i].x, "bottom": bottom, "top": top}
        params = {
            "kind": row,
            "gate_x": gate_x, "gate_l": lengths, "gate_w": widths,
            "sd_x": [x - origin for x, _, _ in nodes],
            "sd_contact": [c for _, c, _ in nodes],
        }
        self.drawing.instances.append(["MOS", origin, base, params, [i for i in gates], nodes])

    def check_gate_fit(self):
        for (row, i), gate in self.gates.items():
            other = "p" if row == "n" else "n"
            token = self.slots[i].rows[other]
            if token.kind == "gate" and token.net == gate["token"].net \
                    and not (token.split or gate["token"].split):
                gate["joined"] = True

    def wire(self, layer, net, x1, x2, y1, y2):
        g = self.g
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if layer == "metal1":
            half = g.m1_width // 2
            box = db.Box(x1 - half, y1 - half, x2 + half, y2 + half)
        elif layer == "metal2":
            half = g.m2_width // 2
            end = g.via // 2 + g.via_m2_end
            if y1 == y2:
                box = db.Box(x1 - end, y1 - half, x2 + end, y2 + half)
            else:
                box = db.Box(x1 - half, y1 - end, x2 + half, y2 + end)
        else:
            half = g.poly_width // 2
            box = db.Box(x1 - half, y1 - half, x2 + g.poly_width - half, y2 + g.poly_width - half)
            layer = "gatpoly"
        self.box(layer, box, net)

    def gate_poly(self):
        """Finish each MOS instance with poly ends that reach its heads and jogs."""
        g = self.g
        placer = self.placer
        heads = [s for s in self.drawing.shapes if s.layer == "gatpoly"]
        finished = []
        for entry in self.drawing.instances:
            if not isinstance(entry, list):
                finished.append(entry)
                continue
            pcell, origin, base, params, gates, nodes = entry
            row = params["kind"]
            low_ends, high_ends = [], []
            for i in gates:
                gate = self.gates[(row, i)]
                token = gate["token"]
                low = gate["bottom"] - g.endcap
                high = gate["top"] + g.endcap
                if gate.get("joined"):
                    # both parts of a shared gate meet halfway across the middle
                    partner = self.gates[("p" if row == "n" else "n", i)]
                    n_top, p_bottom = (gate["top"], partner["bottom"]) if row == "n" \
                        else (partner["top"], gate["bottom"])
                    middle = (n_top + p_bottom) // 2
                    middle -= middle % g.grid
                    if row == "n":
                        high = max(high, middle + g.poly_width // 2)
                    else:
                        low = min(low, middle - g.poly_width // 2)
                else:
                    # reach the nearest head of the gate's net, so that a split gate
                    # stops short of the poly that passes between its two parts
                    half = token.length // 2
                    left, right = gate["x"] - half, gate["x"] + token.length - half
                    centres = [(shape.box.bottom + shape.box.top) // 2 for shape in heads
                               if shape.net == token.net and shape.box.right >= left
                               and shape.box.left <= right]
                    if row == "n":
                        above = [c for c in centres if c >= gate["top"]]
                        high = max(high, min(above)) if above else max([high] + centres)
                    else:
                        below = [c for c in centres if c <= gate["bottom"]]
                        low = min(low, max(below)) if below else min([low] + centres)
                low_ends.append(low - base)
                high_ends.append(high - base)
            params = dict(params)
            params["poly_lo"] = low_ends
            params["poly_hi"] = high_ends
            shapes = mos_shapes(g, row, params["gate_x"], params["gate_l"], params["gate_w"],
                                params["sd_x"], params["sd_contact"], low_ends, high_ends)

            def net_of(layer, box, gates=gates, row=row, nodes=nodes, origin=origin):
                if layer == "gatpoly":
                    for i in gates:
                        if box.left <= self.gates[(row, i)]["x"] - origin <= box.right:
                            return self.gates[(row, i)]["token"].net
                if layer in ("metal1", "cont"):
                    for x, contact, net in nodes:
                        if contact and box.left <= x - origin <= box.right:
                            return net
                return ""

            finished.append(("MOS", origin, base, self.script_params(params)))
            for layer, box in shapes:
                self.drawing.shapes.append(Shape(layer, box.moved(origin, base), net_of(layer, box), "mos"))
        self.drawing.instances = finished

    @staticmethod
    def script_params(params):
        def text(values):
            return " ".join(f"{value / 1000:.3f}" for value in values)
        return {"kind": params["kind"], "gate_x": text(params["gate_x"]),
                "gate_l": text(params["gate_l"]), "gate_w": text(params["gate_w"]),
                "sd_x": text(params["sd_x"]),
                "sd_contact": " ".join(str(c) for c in params["sd_contact"]),
                "poly_lo": text(params["poly_lo"]), "poly_hi": text(params["poly_hi"])}

    def strips(self):
        """Metal1 from contact columns to the rails, across the middle and to the wires."""
        g = self.g
        placer = self.placer
        half = g.m1_width // 2
        rail_half = nm(g.template["rails"]["width_um"]) // 2
        vss_y = nm(g.template["rails"]["vss_y_um"])
        vdd_y = nm(g.template["rails"]["vdd_y_um"])
        columns = {}
        for shape in self.drawing.shapes:
            if shape.layer == "cont" and shape.source == "mos" and shape.net:
                x = shape.box.center().x
                entry = columns.setdefault((x, shape.net), [shape.box.bottom, shape.box.top, set()])
                entry[0] = min(entry[0], shape.box.bottom)
                entry[1] = max(entry[1], shape.box.top)
                entry[2].add("n" if shape.box.top < placer.height // 2 else "p")
        wire_points = []
        for shape in self.drawing.shapes:
            if shape.layer in ("metal1",) and shape.net:
                wire_points.append(shape)
        for (x, net), (low, high, rows) in sorted(columns.items()):
            if net == "VSS" and rows == {"n"}:
                low = vss_y
            if net == "VDD" and rows == {"p"}:
                high = vdd_y
            for shape in wire_points:
                box = shape.box
                if shape.net != net or box.left > x - half or box.right < x + half:
                    continue
                centre = (box.bottom + box.top) // 2
                if net in RAILS:
                    continue
                low = min(low, centre)
                high = max(high, centre)
            if net == "VSS" and rows == {"n"}:
                box = db.Box(x - half, low, x + half, high + g.m1_end)
            elif net == "VDD" and rows == {"p"}:
                box = db.Box(x - half, low - g.m1_end, x + half, high)
            else:
                box = db.Box(x - half, low - g.m1_end, x + half, high + g.m1_end)
            self.box("metal1", box, net)

    def pin(self, route):
        g = self.g
        half = g.m1_width // 2
        x1, x2 = sorted((route["x1"], route["x2"]))
        y1, y2 = sorted((route["y1"], route["y2"]))
        box = db.Box(x1 - half, y1 - half, x2 + half, y2 + half)
        net = route["net"]
        touching = [s for s in self.drawing.shapes if s.layer == "metal1" and s.net == net
                    and s.box.touches(box)]
        if not touching:
            _fail(self.source, f"{route['where']}: pin {net} touches no Metal1 of its net")
        tracks = self.g.template["tracks"]
        pitch_x = nm(tracks["metal2_pitch_um"])
        pitch_y = nm(tracks["metal1_pitch_um"])
        first_x = -(-box.left // pitch_x) * pitch_x
        first_y = -(-box.bottom // pitch_y) * pitch_y
        if first_x > box.right or first_y > box.top:
            _fail(self.source, f"{route['where']}: pin {net} covers no crossing of a Metal2 "
                               f"track ({pitch_x / 1000} um) and a Metal1 track ({pitch_y / 1000} um)")
        self.instance("Pin", box.left, box.bottom,
                      {"net": net, "width": box.width() / 1000, "height": box.height() / 1000},
                      pin_shapes(g, box.width(), box.height()), net)

    def label(self, route):
        point = db.Point(route["x"], route["y"])
        net = route["net"]
        if not any(s.layer == "metal1" and s.net == net and s.box.contains(point)
                   for s in self.drawing.shapes):
            _fail(self.source, f"{route['where']}: label {net} is on no Metal1 of its net")
        self.drawing.texts.append((net, route["x"], route["y"]))

    def check_used(self, nets):
        drawn = {s.net for s in self.drawing.shapes}
        drawn |= {token.net for slot in self.slots for token in slot.rows.values() if token.net}
        missing = sorted(nets - drawn)
        if missing:
            _fail(self.source, f"nets declared but not drawn: {', '.join(missing)}")

    def check_shorts(self):
        """Fail where shapes of two nets overlap or touch on one layer."""
        for layer in ("metal1", "metal2", "gatpoly"):
            shapes = [s for s in self.drawing.shapes if s.layer == layer and s.net]
            for index, first in enumerate(shapes):
                for second in shapes[index + 1:]:
                    if first.net != second.net and first.box.touches(second.box):
                        box = first.box & second.box
                        centre = box.center()
                        _fail(self.source, f"nets {first.net} and {second.net} touch on {layer} "
                                           f"at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um (short)")

        # poly may cross diffusion only as a drawn gate
        activ = db.Region()
        for shape in self.drawing.shapes:
            if shape.layer == "activ" and self.placer.n_base <= shape.box.bottom \
                    and shape.box.top <= self.placer.p_top:
                activ.insert(shape.box)
        poly = db.Region([s.box for s in self.drawing.shapes if s.layer == "gatpoly"])
        gates = db.Region()
        for (row, i), gate in self.gates.items():
            token = gate["token"]
            half = token.length // 2
            gates.insert(db.Box(gate["x"] - half, gate["bottom"],
                                gate["x"] + token.length - half, gate["top"]))
        stray = (poly & activ.merged()) - gates
        if not stray.is_empty():
            box = stray.bbox()
            _fail(self.source, f"poly crosses diffusion outside a gate near "
                               f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um")

    def check_area(self):
        """Fail on a Metal1 island below the kit's least area."""
        least = self.g.rules["M1.d"] * 1e6
        for net in sorted({s.net for s in self.drawing.shapes if s.layer == "metal1" and s.net}):
            region = db.Region([s.box for s in self.drawing.shapes
                                if s.layer == "metal1" and s.net == net]).merged()
            for polygon in region.each():
                if polygon.area() < least:
                    centre = polygon.bbox().center()
                    _fail(self.source, f"Metal1 of {net} near ({centre.x / 1000:.3f}, "
                                       f"{centre.y / 1000:.3f}) um is below {self.g.rules['M1.d']} um2")

    def check_edges(self):
        """Keep inner shapes half a spacing from the left and right cell edges."""
        g = self.g
        rule = g.rule
        margins = {"activ": 2 * self.placer.side_margin(), "gatpoly": rule["Gat.b"],
                   "metal1": rule["M1.b"], "metal2": rule["M2.b"], "cont": rule["Cnt.b"],
                   "via1": rule["V1.b"]}
        width = self.placer.width
        for shape in self.drawing.shapes:
            # rails and ties run to the sides by design
            if shape.layer not in margins or shape.source == "rail":
                continue
            margin = (margins[shape.layer] + 1) // 2
            if shape.box.left < margin or shape.box.right > width - margin:
                _fail(self.source, f"{shape.layer} of net {shape.net or '-'} comes within "
                                   f"{margin / 1000} um of a cell side")


# script

def _um(value):
    return f"{value / 1000:.3f}"


def _value(value):
    if isinstance(value, str):
        return repr(value)
    if isinstance(value, float):
        return f"{value:.3f}"
    return repr(value)


def write_script(cell, drawing, source):
    lines = [
        f"# generated by `ilseq generate {cell}` from {source}",
        f"# {cell} layout: ILSEQ PCells at literal coordinates (um)",
        "import argparse",
        "import sys",
        "from pathlib import Path",
        "",
        "# find the project's ilseq package from this script's place, else the installed one",
        "ROOT = next((path for path in Path(__file__).resolve().parents",
        "             if (path / 'ilseq' / 'pcells.py').is_file()), Path.cwd())",
        "sys.path.insert(0, str(ROOT))",
        "",
        "import klayout.db as db  # noqa: E402",
        "from ilseq import pcells  # noqa: E402",
        "",
        f"CELL = {cell!r}",
        "",
        "layout = db.Layout()",
        "layout.dbu = 0.001",
        "top = layout.create_cell(CELL)",
        "layers = pcells.geometry().layers",
        "",
        "",
        "def place(name, x, y, **params):",
        "    variant = layout.create_cell(name, pcells.LIBRARY_NAME, params)",
        "    # KLayout only prints a PCell's error, so stop here",
        "    if variant is None or pcells.ERRORS:",
        "        raise SystemExit(f'{CELL}: PCell {name} at ({x}, {y}) failed: {pcells.ERRORS}')",
        "    top.insert(db.CellInstArray(variant.cell_index(), db.Trans(round(x * 1000), round(y * 1000))))",
        "",
        "",
        "def box(layer, x1, y1, x2, y2):",
        "    top.shapes(layout.layer(*layers[layer])).insert(",
        "        db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))",
        "",
        "",
        "def text(name, x, y):",
        "    top.shapes(layout.layer(*layers['metal1_label'])).insert(",
        "        db.Text(name, db.Trans(round(x * 1000), round(y * 1000))))",
        "",
        "",
    ]

    # group the placements
    groups = [("rails, ties and pins", lambda e: e[0] in ("Rail", "Pin")),
              ("diffusions and gates", lambda e: e[0] == "MOS"),
              ("contacts and vias", lambda e: e[0] == "Contact")]
    for title, test in groups:
        lines.append(f"# {title}")
        for name, x, y, params in drawing.instances:
            if not test((name,)):
                continue
            args = ", ".join(f"{key}={_value(value)}" for key, value in params.items())
            lines.append(f"place({name!r}, {_um(x)}, {_um(y)}, {args})")
        lines.append("")
    order = ["boundary", "metal1", "metal2", "gatpoly"]
    titles = {"boundary": "cell boundary", "metal1": "Metal1 wires and strips",
              "metal2": "Metal2 wires", "gatpoly": "poly wires"}
    for layer in order:
        boxes = [box for name, box in drawing.boxes if name == layer]
        if not boxes:
            continue
        lines.append(f"# {titles[layer]}")
        for item in boxes:
            lines.append(f"box({layer!r}, {_um(item.left)}, {_um(item.bottom)}, "
                         f"{_um(item.right)}, {_um(item.top)})")
        lines.append("")
    if drawing.texts:
        lines.append("# inner net labels")
        for net, x, y in drawing.texts:
            lines.append(f"text({net!r}, {_um(x)}, {_um(y)})")
        lines.append("")
    lines += [
        "",
        "def main():",
        "    parser = argparse.ArgumentParser(description=f'write the GDS of {CELL}')",
        "    parser.add_argument('--out', type=Path, default=ROOT / 'build' / 'gds' / f'{CELL}.gds')",
        "    args = parser.parse_args()",
        "",
        "    # one flat cell, no library proxies",
        "    top.flatten(-1, True)",
        "    args.out.parent.mkdir(parents=True, exist_ok=True)",
        "    layout.write(str(args.out))",
        "    print(f'{CELL}: wrote {args.out}')",
        "",
        "",
        "if __name__ == '__main__':",
        "    main()",
    ]
    return "\n".join(lines) + "\n"


def generate(cell, description_path=None, geometry=None):
    """Return the text of layout/CELL.py for a cell's description."""
    path = Path(description_path) if description_path else ROOT / "cells" / cell / "layout.py"
    description = load_description(path)
    geometry = geometry or Geometry()
    builder = Builder(geometry, str(path), description)
    drawing = builder.build()
    try:
        source = path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        source = path.name
    return write_script(cell, drawing, source)


def add_arguments(parser):
    parser.add_argument("cell", help="cell name, with cells/CELL/layout.py")
    parser.add_argument("--description", type=Path, help="layout description to read instead")
    parser.add_argument("--out", type=Path, help="script to write (default layout/CELL.py)")


def main(args):
    text = generate(args.cell, args.description)
    out = args.out or ROOT / "layout" / f"{args.cell}.py"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    print(f"ilseq generate: wrote {out}")
    return 0
