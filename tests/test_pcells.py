"""ILSEQ PCell tests"""

import klayout.db as db
import pytest

from ilseq import pcells

LAYERS = pcells.geometry().layers


def produce(name, **params):
    """Instantiate one ILSEQ PCell flat in a fresh layout and return (layout, cell)."""
    layout = db.Layout()
    top = layout.create_cell("T")
    variant = layout.create_cell(name, pcells.LIBRARY_NAME, params)
    assert variant is not None, f"no PCell {name} in the library"
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(-1, True)
    return layout, top


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def test_library_is_registered():
    library = db.Library.library_by_name("ILSEQ")
    print("library:", library.name())
    names = set(library.layout().pcell_names())
    assert {"MOS", "Contact", "Rail", "Pin"} <= names


def test_mos_column_gates_and_contacts():
    # two nMOS gates in series with a contacted and an open node
    layout, cell = produce("MOS", kind="n", gate_x="0.255 0.70", gate_l="0.13 0.15",
                           gate_w="0.42 0.64", sd_x="0 0.475 0.965", sd_contact="1 0 1",
                           poly_lo="-0.18 -0.18", poly_hi="0.60 0.82")
    gates = (region(layout, cell, "gatpoly") & region(layout, cell, "activ")).merged()
    boxes = sorted((p.bbox() for p in gates.each()), key=lambda b: b.left)
    print("gates:", boxes)
    assert len(boxes) == 2
    assert (boxes[0].width(), boxes[0].height()) == (130, 420)
    assert (boxes[1].width(), boxes[1].height()) == (150, 640)
    assert boxes[0].bottom == 0 and boxes[1].bottom == 0

    # one contact in the 0.42 um node, two in the 0.64 um node, none in the open node
    contacts = sorted(p.bbox().center().x for p in region(layout, cell, "cont").each())
    print("contacts:", contacts)
    assert contacts == [0, 965, 965]
    for polygon in region(layout, cell, "cont").each():
        assert (polygon.bbox().width(), polygon.bbox().height()) == (160, 160)
    assert not (region(layout, cell, "metal1") & region(layout, cell, "cont")).is_empty()


def test_pmos_column_grows_down():
    layout, cell = produce("MOS", kind="p", gate_x="0.255", gate_l="0.13", gate_w="0.84",
                           sd_x="0 0.51", sd_contact="1 1", poly_lo="-1.02", poly_hi="0.18")
    gate = (region(layout, cell, "gatpoly") & region(layout, cell, "activ")).bbox()
    print("gate:", gate)
    assert (gate.bottom, gate.top, gate.width()) == (-840, 0, 130)
    assert region(layout, cell, "cont").count() == 4


@pytest.mark.parametrize("params, message", [
    (dict(gate_w="0.14"), "minimum"),                  # just below Act.a
    (dict(gate_l="0.12"), "minimum"),                  # just below Gat.a
    (dict(poly_hi="0.59"), "end caps"),                # 10 nm short of the end cap
    (dict(sd_x="0 0.51 1.0"), "nodes"),                # one node too many
    (dict(gate_x="0.2x"), "not a list of numbers"),    # garbled
    (dict(kind="q"), "not n or p"),
])
def test_mos_column_refuses(params, message):
    base = dict(kind="n", gate_x="0.255", gate_l="0.13", gate_w="0.42", sd_x="0 0.51",
                sd_contact="1 1", poly_lo="-0.18", poly_hi="0.60")
    base.update(params)
    g = pcells.geometry()
    with pytest.raises(ValueError, match=message):
        pcells.mos_shapes(
            g, base["kind"],
            [pcells.nm(v) for v in pcells.numbers(base["gate_x"], "gate_x")],
            [pcells.nm(v) for v in pcells.numbers(base["gate_l"], "gate_l")],
            [pcells.nm(v) for v in pcells.numbers(base["gate_w"], "gate_w")],
            [pcells.nm(v) for v in pcells.numbers(base["sd_x"], "sd_x")],
            [int(v) for v in pcells.numbers(base["sd_contact"], "sd_contact")],
            [pcells.nm(v) for v in pcells.numbers(base["poly_lo"], "poly_lo")],
            [pcells.nm(v) for v in pcells.numbers(base["poly_hi"], "poly_hi")])


def test_poly_to_metal2_stack():
    layout, cell = produce("Contact", bottom="poly", top="metal2", m1_dir="v", m2_dir="h")
    head = region(layout, cell, "gatpoly").bbox()
    cont = region(layout, cell, "cont").bbox()
    via = region(layout, cell, "via1").bbox()
    metal1 = region(layout, cell, "metal1").bbox()
    metal2 = region(layout, cell, "metal2").bbox()
    print("head, cont, via, metal1, metal2:", head, cont, via, metal1, metal2)
    assert (head.width(), head.height()) == (300, 300)
    assert (cont.width(), via.width()) == (160, 190)
    assert (metal1.width(), metal1.height()) == (210, 290)
    assert (metal2.width(), metal2.height()) == (290, 200)


def test_contact_refuses_a_stack_upside_down():
    with pytest.raises(ValueError, match="not a kit stack"):
        pcells.contact_shapes(pcells.geometry(), "metal2", "metal1")


def test_rails_run_to_the_cell_edge():
    layout, cell = produce("Rail", net="VSS", width=1.44)
    rail = region(layout, cell, "metal1").bbox()
    tie = region(layout, cell, "activ").bbox()
    psd = region(layout, cell, "psd").bbox()
    print("VSS rail, tie, pSD:", rail, tie, psd)
    assert (rail.left, rail.right, rail.bottom, rail.top) == (0, 1440, -220, 220)
    assert (tie.left, tie.right, tie.bottom, tie.top) == (0, 1440, -150, 150)
    assert psd.left < 0 and psd.right > 1440
    assert region(layout, cell, "cont").count() == 3

    layout, cell = produce("Rail", net="VDD", width=0.96)
    well = region(layout, cell, "nwell").bbox()
    print("VDD well:", well)
    assert (well.left, well.right, well.bottom, well.top) == (-240, 1200, 1750 - 3780, 4170 - 3780)


def test_rail_refuses_part_of_a_site():
    with pytest.raises(ValueError, match="whole number of sites"):
        pcells.rail_shapes(pcells.geometry(), "VSS", 1000)


def test_pin_carries_its_label():
    layout, cell = produce("Pin", net="CLK", width=0.48, height=0.42)
    index = layout.find_layer(*LAYERS["metal1_label"])
    texts = [s.text.string for s in cell.each_shape(index) if s.is_text()]
    print("texts:", texts)
    assert texts == ["CLK"]
    assert region(layout, cell, "metal1_pin").bbox() == db.Box(0, 0, 480, 420)


def test_uneven_node_needs_room():
    # a 0.42 to 0.64 um step needs 0.30 um between the gates; 0.295 um fails
    g = pcells.geometry()
    shapes = pcells.mos_shapes(g, "n", [255, 685], [130, 130], [420, 640], [0, 470, 940],
                               [1, 0, 1], [-180, -180], [600, 820])
    assert shapes
    with pytest.raises(ValueError, match="too short for its width step"):
        pcells.mos_shapes(g, "n", [255, 680], [130, 130], [420, 640], [0, 470, 935],
                          [1, 0, 1], [-180, -180], [600, 820])


def test_rule_file_faults(tmp_path):
    from ilseq.rules import RULES_PATH, load_rules
    print("rules:", len(load_rules()))
    with pytest.raises(ValueError, match="rule file is missing"):
        load_rules(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('"Act.a" = { um = 0.15,\n')
    with pytest.raises(ValueError, match="not valid TOML"):
        load_rules(garbled)
    short = tmp_path / "short.toml"
    short.write_text(RULES_PATH.read_text().replace('"M1.b" =', '"M1.bx" ='))
    with pytest.raises(ValueError, match="rule M1.b is missing"):
        load_rules(short)
    unsourced = tmp_path / "unsourced.toml"
    unsourced.write_text(RULES_PATH.read_text().replace('deck = "Gat_b", ', ''))
    with pytest.raises(ValueError, match="rule Gat.b does not say where it came from"):
        load_rules(unsourced)
