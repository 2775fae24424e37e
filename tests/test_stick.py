import dataclasses

import klayout.db as db
import pytest

from keenlift import template
from keenlift.layout import build, check_side_implants, load_sticks
from keenlift.stick import (PolyContact, Stick, StickError, Strip, Tie, Well, activ_box, check, column_box,
                            landing_points)


def inverter(**changes):
    nmos = Strip("nmos", x=0.315, y=0.58, w=0.52, nets=["VSS", "A", "Y"])
    pmos = Strip("pmos", x=0.315, y=1.84, w=1.0, nets=["VDD", "A", "Y"])
    stick = Stick(name="lift_test_inv", sites=3, strips=[nmos, pmos],
                  poly=[PolyContact("A", 0.72, 1.47)],
                  pins={"A": [(0.10, 1.28, 0.84, 1.66)], "Y": [(1.02, 0.905, 1.35, 2.035)]})
    return dataclasses.replace(stick, **changes)


def refused(stick, tmp_path, match):
    with pytest.raises(StickError, match=match):
        build(stick, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


def test_inverter_draws(tmp_path):
    path = build(inverter(), tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    assert cell.name == "lift_test_inv"
    boundary = cell.bbox_per_layer(layout.layer(*template.PR_BOUNDARY))
    assert (boundary.width(), boundary.height()) == (1440, 3360)
    labels = {s.text_string for s in cell.shapes(layout.layer(*template.METAL1_TEXT)).each()}
    assert labels == {"A", "Y", "VDD", "VSS"}


def test_pin_off_grid_fails(tmp_path):
    # between the 0.24 and 0.72 um columns, so no Via1 fits with its enclosure
    stick = inverter(pins={"A": [(0.30, 1.28, 0.62, 1.66)], "Y": [(1.02, 0.905, 1.35, 2.035)]})
    refused(stick, tmp_path, "no Via1 landing")


def test_pin_between_tracks_fails(tmp_path):
    stick = inverter(pins={"A": [(0.10, 1.50, 0.84, 1.82)], "Y": [(1.02, 0.905, 1.35, 2.035)]})
    refused(stick, tmp_path, "no Via1 landing")


def test_landing_just_inside_and_just_outside():
    assert landing_points((0.615, 1.325, 0.825, 1.615), 1.44) == [(0.72, 1.47)]
    assert landing_points((0.616, 1.325, 0.825, 1.615), 1.44) == []
    assert landing_points((0.615, 1.325, 0.825, 1.614), 1.44) == []


def test_device_outside_row_fails(tmp_path):
    low = Strip("nmos", x=0.315, y=0.05, w=0.52, nets=["VSS", "A", "Y"])
    refused(inverter(strips=[low]), tmp_path, "outside its row region")
    wide = Strip("nmos", x=0.70, y=0.58, w=0.52, nets=["VSS", "A", "Y"])
    refused(inverter(strips=[wide]), tmp_path, "outside its row region")
    # a PMOS reaching below the NWell band's 0.31 um enclosure
    pmos = Strip("pmos", x=0.315, y=1.79, w=1.0, nets=["VDD", "A", "Y"])
    refused(inverter(strips=[pmos]), tmp_path, "outside its row region")
    # a PMOS whose PCell NWell would reach past the band's 0.07 um side overhang
    pmos = Strip("pmos", x=0.235, y=1.84, w=0.93, nets=["VDD", "A", "Y"])
    refused(inverter(strips=[pmos]), tmp_path, "outside its row region")


def test_pmos_at_side_limit_passes():
    pmos = Strip("pmos", x=0.24, y=1.84, w=0.93, nets=["VDD", "A", "Y"])
    check(inverter(strips=[pmos], poly=[]))


def test_device_just_past_row_limit_fails(tmp_path):
    nmos = Strip("nmos", x=0.105, y=0.100, w=0.52, nets=["VSS", "A", "Y"])
    refused(inverter(strips=[nmos], poly=[]), tmp_path, "outside its row region")
    nmos = Strip("nmos", x=0.105, y=0.66, w=0.525, nets=["VSS", "A", "Y"])
    refused(inverter(strips=[nmos], poly=[]), tmp_path, "outside its row region")


def test_device_at_row_limit_passes():
    # the gate end caps, 0.18 um below the Activ, hold the NMOS 0.27 um above the edge
    nmos = Strip("nmos", x=0.105, y=0.27, w=round(template.NWELL_BOTTOM - 0.31 - 0.27, 3),
                 nets=["VSS", "A", "Y"])
    check(inverter(strips=[nmos], poly=[]))


def test_device_just_past_gate_limit_fails():
    nmos = Strip("nmos", x=0.105, y=0.265, w=round(template.NWELL_BOTTOM - 0.31 - 0.265, 3),
                 nets=["VSS", "A", "Y"])
    with pytest.raises(StickError, match="Gat.b"):
        check(inverter(strips=[nmos], poly=[]))


@pytest.mark.parametrize("change", [
    {"sites": "3"},
    {"sites": 0},
    {"name": "inv"},
    {"strips": [Strip("nmos", x=0.315, y=0.58, w=0.52, nets=["VSS", "A"])]},
    {"strips": [Strip("nfet", x=0.315, y=0.58, w=0.52, nets=["VSS", "A", "Y"])]},
    {"strips": [Strip("nmos", x="0.315", y=0.58, w=0.52, nets=["VSS", "A", "Y"])]},
    {"strips": ["nmos"]},
    {"pins": {"A": [(0.84, 1.28, 0.10, 1.66)]}},
    {"pins": {"A": [(0.10, 1.28, 0.84)]}},
    {"pins": {"A": []}},
    {"pins": {"A b": [(0.10, 1.28, 0.84, 1.66)]}},
    {"pins": {"VDD": [(0.10, 1.28, 0.84, 1.66)]}},
    {"ties": [Tie("VDDH", (0.28, 2.8, 0.68, 3.12))]},
    {"ties": [Tie("VSS", (0.28, 0.185, 0.68))]},
    {"poly": [PolyContact("A", "0.72", 1.47)]},
])
def test_garbled_stick_fails(tmp_path, change):
    refused(inverter(**change), tmp_path, None)


def test_poly_contact_off_gate_fails(tmp_path):
    refused(inverter(poly=[PolyContact("B", 0.72, 1.47)]), tmp_path, "over no gate")


def test_not_a_stick_fails():
    with pytest.raises(StickError):
        check({"name": "lift_inv_1"})


def test_cells_load(root):
    for path in sorted(root.glob("cells/*/layout.py")):
        for stick in load_sticks(path):
            check(stick)


def test_layout_file_without_cells_fails(tmp_path):
    path = tmp_path / "layout.py"
    path.write_text("CELLS = ['lift_inv_1']\n")
    with pytest.raises(StickError, match="CELLS"):
        load_sticks(path)


def test_no_row_cell_holds_nbulay(root):
    files = sorted((root / "build" / "gds").glob("lift_*.gds"))
    if not files:
        pytest.fail("no GDS under build/gds; run make first")
    for path in files:
        layout = db.Layout()
        layout.read(str(path))
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) == template.NBULAY:
                assert layout.top_cell().bbox_per_layer(index).empty(), f"{path.name} holds nBuLay"


# DOUBLE HEIGHT

def shifter(**changes):
    stick = load_sticks("cells/shift_mirror/layout.py")[0]
    return dataclasses.replace(stick, **changes)


def replaced(items, index, **changes):
    items = list(items)
    items[index] = dataclasses.replace(items[index], **changes)
    return items


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def test_shifter_draws(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    path = build(shifter(), tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    boundary = cell.bbox_per_layer(layout.layer(*template.PR_BOUNDARY))
    assert (boundary.width(), boundary.height()) == (9120, 6720)
    lower = sorted(s.text_string for s in cell.shapes(layout.layer(*template.METAL1_TEXT)).each())
    upper = [s.text_string for s in cell.shapes(layout.layer(*template.METAL2_TEXT)).each()]
    assert lower == ["A", "VDD", "VSS", "VSS", "X"]
    assert upper == ["VDDH"]
    assert len(list(region(layout, cell, template.NWELL).each())) == 2
    # only the VDDH bar is pin on Metal2; the jumpers stay obstructions
    pins = region(layout, cell, template.METAL2_PIN)
    assert pins.area() == round(0.30 * 2.40 / template.DBU ** 2)


def test_poly_crosses_activ_only_at_gates(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    stick = shifter()
    layout = db.Layout()
    layout.read(str(build(stick, tmp_path)))
    cell = layout.top_cell()
    channels = region(layout, cell, template.GATPOLY) & region(layout, cell, template.ACTIV)
    gates = db.Region()
    for strip in stick.strips:
        for index in range(len(strip.gates)):
            gate = strip.gate_box(index)
            gates.insert(db.Box(*(round(value / template.DBU) for value in gate)))
    # a dogbone's channel is narrower than its gate box
    assert (channels - gates.merged()).is_empty()
    assert len(list(channels.each())) == sum(len(strip.gates) for strip in stick.strips)


def test_rotated_strip_geometry():
    strip = Strip("pmos", x=1.0, y=2.0, w=0.5, nets=["P", "G", "D"], l=0.13, rotated=True)
    assert activ_box(strip) == (1.0, 2.0, 1.5, 2.81)
    assert strip.gate_box(0) == (1.0, 2.34, 1.5, 2.47)
    assert column_box(strip, 1) == (1.0, 2.58, 1.5, 2.74)


def test_dogbone_strip_geometry():
    strip = Strip("pmos", x=0.0, y=0.0, w=0.15, nets=["A", "G", "B", "H", "C"], l=0.5)
    assert strip.offset(1) == 0.94
    assert activ_box(strip) == (0.0, 0.0, 2.18, 0.3)
    assert column_box(strip, 2) == (1.95, 0.02, 2.11, 0.28)


def test_island_near_side_edge_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    island = Well("VDDH", (3.33, 0.94, 7.26, 5.78))
    refused(dataclasses.replace(stick, wells=[stick.wells[0], island]), tmp_path, "1.87 um")


def test_island_near_top_edge_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    island = Well("VDDH", (3.33, 0.94, 7.25, 5.79))
    refused(dataclasses.replace(stick, wells=[stick.wells[0], island]), tmp_path, "0.94 um")


def test_wells_on_two_nets_just_too_close_fail(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    band = Well("VDD", (-0.07, 1.49, 1.54, 5.23))
    refused(dataclasses.replace(stick, wells=[band, stick.wells[1]]), tmp_path, "NW.b1")


def test_double_height_without_wells_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    refused(shifter(wells=[]), tmp_path, "wells as pieces")


def test_rotated_strip_in_row_cell_fails(tmp_path):
    strip = Strip("nmos", x=0.315, y=0.2, w=0.52, nets=["VSS", "A", "Y"], rotated=True)
    refused(inverter(strips=[strip], poly=[]), tmp_path, "rotated")


def test_nmos_just_inside_well_margin_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    index = next(n for n, strip in enumerate(stick.strips) if strip.nets[0] == "NODE_B")
    # the input pair's MN1 sits 0.31 um from the island; 0.01 um closer fails
    refused(shifter(strips=replaced(stick.strips, index, x=2.03)), tmp_path, "0.31 um of the NWell")


def test_nmos_beside_neighbour_band_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    index = next(n for n, strip in enumerate(stick.strips) if "X" in strip.nets and strip.kind == "nmos")
    # MN6 moved up to the height of the neighbours' band at the right edge
    refused(shifter(strips=replaced(stick.strips, index, x=8.45, y=1.60)), tmp_path, "0.31 um of the NWell")


def test_pmos_outside_every_well_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    index = next(n for n, strip in enumerate(stick.strips) if strip.nets == ["VDDH", "P", "P"])
    # MP1 reaches the island's 0.31 um margin at the right; 0.01 um further fails
    refused(shifter(strips=replaced(stick.strips, index, x=5.95)), tmp_path, "inside every well")


def test_vddh_tie_on_a_rail_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    refused(shifter(ties=replaced(stick.ties, 1, rail=True)), tmp_path, "no rail")


def test_vddh_tie_outside_island_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    refused(shifter(ties=replaced(stick.ties, 1, rect=(3.56, 4.45, 4.60, 4.79))), tmp_path, "0.24 um inside")


def test_via_outside_metal2_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    refused(shifter(vias={**stick.vias, "VDDH": [(4.08, 2.59)]}), tmp_path, "outside the Metal2")
    refused(shifter(vias={**stick.vias, "A": [(0.72, 1.47)]}), tmp_path, "no Metal2")


def test_metal2_at_side_edge_fails(root, monkeypatch, tmp_path):
    monkeypatch.chdir(root)
    stick = shifter()
    refused(shifter(metal2={**stick.metal2, "ZB": [(8.78, 0.92, 9.02, 4.60)]}), tmp_path, "side edge")


def test_double_height_tracks():
    assert template.signal_tracks(2) == [0.63, 1.05, 1.47, 1.89, 2.31, 2.73, 3.99, 4.41, 4.83, 5.25,
                                         5.67, 6.09]


# LIMITS

@pytest.fixture
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)


def tap(**changes):
    stick = load_sticks("cells/tap/layout.py")[0]
    return dataclasses.replace(stick, **changes)


def island(box):
    return Stick(name="lift_test_island", sites=19, rows=2, wells=[Well("VDDH", box)])


def drawn(stick, tmp_path):
    assert build(stick, tmp_path).is_file()


def checked(stick, match):
    if match:
        with pytest.raises(StickError, match=match):
            check(stick)
    else:
        check(stick)


def judged(stick, tmp_path, match):
    """Refused with `match` in the message, or drawn when match is None."""
    if match:
        refused(stick, tmp_path, match)
    else:
        drawn(stick, tmp_path)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("box, match", [
    ((5.00, 2.00, 5.62, 3.00), None),
    ((5.00, 2.00, 6.00, 2.62), None),
    ((5.00, 2.00, 5.615, 3.00), "NW.a"),
    ((5.00, 2.00, 6.00, 2.615), "NW.a"),
])
def test_well_piece_width(tmp_path, box, match):
    stick = shifter()
    stick = dataclasses.replace(stick, wells=stick.wells + [Well("VDDH", box)])
    judged(stick, tmp_path, match)


@pytest.mark.parametrize("w, l, match", [
    (0.15, 0.13, None),
    (0.145, 0.13, "Act.a"),
    (0.52, 0.125, "Gat.a"),
])
def test_device_minimum(tmp_path, w, l, match):
    nmos = Strip("nmos", x=0.315, y=0.58, w=w, l=l, nets=["VSS", "A", "Y"])
    stick = inverter(strips=[nmos, inverter().strips[1]])
    judged(stick, tmp_path, match)


@pytest.mark.parametrize("x, y, match", [
    (0.25, 1.47, None),
    (1.19, 1.47, None),
    (0.72, 0.25, None),
    (0.72, 3.11, None),
    (0.245, 1.47, "0.25 um"),
    (1.195, 1.47, "0.25 um"),
    (0.72, 0.245, "0.25 um"),
    (0.72, 3.115, "0.25 um"),
])
def test_poly_contact_margin(tmp_path, x, y, match):
    # build would also refuse the passing ones, because they lie over no gate
    stick = inverter(poly=[PolyContact("A", x, y)])
    if match:
        refused(stick, tmp_path, match)
    else:
        check(stick)


@pytest.mark.parametrize("box, match", [
    ((1.87, 0.94, 7.25, 5.78), None),
    ((1.865, 0.94, 7.25, 5.78), "1.87 um"),
    ((1.87, 0.935, 7.25, 5.78), "0.94 um"),
    ((1.87, 0.94, 7.255, 5.78), "1.87 um"),
    ((1.87, 0.94, 7.25, 5.785), "0.94 um"),
])
def test_island_margins(tmp_path, box, match):
    judged(island(box), tmp_path, match)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("index, rect, match", [
    (0, (0.39, 3.19, 1.29, 3.53), None),
    (0, (0.395, 3.19, 1.295, 3.53), "NW.e"),
    (1, (3.80, 5.20, 4.60, 5.54), None),
    (1, (3.80, 5.205, 4.60, 5.545), "NW.e"),
])
def test_well_tie_margin(tmp_path, index, rect, match):
    stick = shifter()
    stick = shifter(ties=replaced(stick.ties, index, rect=rect))
    judged(stick, tmp_path, match)


@pytest.mark.usefixtures("at_root")
def test_vdd_tie_in_island_fails(tmp_path):
    stick = shifter()
    refused(shifter(ties=replaced(stick.ties, 0, rect=(3.80, 2.00, 4.60, 2.34))), tmp_path, "NW.e")


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("rect, match", [
    ((1.77, 2.00, 2.17, 2.32), None),  # right of the VDDL piece
    ((1.765, 2.00, 2.165, 2.32), "NW.f"),
    ((7.49, 2.00, 7.89, 2.32), None),  # right of the island
    ((7.485, 2.00, 7.885, 2.32), "NW.f"),
    ((4.00, 0.30, 4.40, 0.70), None),  # below the island
    ((4.00, 0.305, 4.40, 0.705), "NW.f"),
])
def test_substrate_tie_clearance(tmp_path, rect, match):
    stick = shifter()
    stick = shifter(ties=stick.ties + [Tie("VSS", rect)])
    judged(stick, tmp_path, match)


# Only check() is run: build refuses a substrate tie this close to the edge for its pSD.
@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("cell, rect, match", [
    (tap, (0.105, 0.105, 0.505, 0.425), None),
    (tap, (0.10, 0.105, 0.50, 0.425), "Act.b"),
    (tap, (0.105, 0.10, 0.505, 0.42), "Act.b"),
    (tap, (0.455, 0.105, 0.855, 0.425), None),
    (tap, (0.46, 0.105, 0.86, 0.425), "Act.b"),
    (shifter, (8.615, 0.185, 9.015, 0.505), None),  # 9.12 - 0.105 lies below 9.015 in floating point
    (shifter, (8.62, 0.185, 9.02, 0.505), "Act.b"),
    (shifter, (4.00, 6.295, 4.40, 6.615), None),
    (shifter, (4.00, 6.30, 4.40, 6.62), "Act.b"),
])
def test_tie_edge_margin(cell, rect, match):
    stick = cell()
    stick = cell(ties=stick.ties + [Tie("VSS", rect)])
    checked(stick, match)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("rect, match", [
    ((0.28, 0.185, 0.68, 0.505), None),
    ((0.28, 0.18, 0.68, 0.50), "pSD.c1"),
    ((0.185, 0.185, 0.585, 0.505), None),
    ((0.18, 0.185, 0.58, 0.505), "pSD.c1"),
    ((0.375, 0.185, 0.775, 0.505), None),
    ((0.185, 0.185, 0.535, 0.535), None),  # pSD of exactly 0.25 um2
    ((0.185, 0.185, 0.53, 0.53), "pSD.k"),
])
def test_substrate_tie_psd_room(tmp_path, rect, match):
    stick = tap()
    stick = tap(ties=replaced(stick.ties, 0, rect=rect))
    judged(stick, tmp_path, match)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("group, net, box, match", [
    ("pins", "A", (0.09, 1.28, 0.86, 1.66), None),
    ("pins", "A", (0.085, 1.28, 0.86, 1.66), "M1.b"),
    ("straps", "VSS", (8.85, 5.05, 9.03, 6.60), None),
    ("straps", "VSS", (8.85, 5.05, 9.035, 6.60), "M1.b"),
    ("straps", "VSS", (0.31, 0.0, 0.47, 0.90), None),
    ("straps", "VSS", (0.31, -0.005, 0.47, 0.90), "outside the cell"),
    ("straps", "VSS", (8.85, 5.05, 9.01, 6.72), None),
    ("straps", "VSS", (8.85, 5.05, 9.01, 6.725), "outside the cell"),
    ("metal2", "Z", (8.78, 1.25, 9.015, 4.83), None),
    ("metal2", "Z", (8.78, 1.25, 9.02, 4.83), "M2.b"),
    ("metal2", "A", (0.105, 1.30, 0.305, 3.00), None),
    ("metal2", "A", (0.10, 1.30, 0.305, 3.00), "M2.b"),
])
def test_metal_edge_margin(tmp_path, group, net, box, match):
    stick = shifter()
    shapes = {**getattr(stick, group), net: [box]}
    stick = shifter(**{group: shapes})
    judged(stick, tmp_path, match)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("index, rect, match", [
    (1, (0.28, 0.80, 0.68, 1.12), "NW.e"),  # VDD tie in the NMOS region
    (1, (0.28, 1.73, 0.68, 2.05), None),
    (1, (0.28, 1.725, 0.68, 2.045), "NW.e"),
    (1, (0.17, 2.80, 0.57, 3.12), None),
    (1, (0.165, 2.80, 0.565, 3.12), "NW.e"),
    (1, (0.39, 2.80, 0.79, 3.12), None),
    (1, (0.395, 2.80, 0.795, 3.12), "NW.e"),
    (1, (0.28, 2.805, 0.68, 3.125), "NW.e"),
])
def test_row_cell_tie_against_band(tmp_path, index, rect, match):
    stick = tap()
    stick = tap(ties=replaced(stick.ties, index, rect=rect))
    judged(stick, tmp_path, match)


# Only check() is run: a substrate tie this high is legal against the cell's own band, but
# build refuses its pSD against a neighbour's band (test_substrate_tie_psd_below_the_band).
@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("rect, match", [
    ((0.28, 1.40, 0.68, 1.72), "NW.f"),  # across the band edge
    ((0.28, 0.93, 0.68, 1.25), None),
    ((0.28, 0.935, 0.68, 1.255), "NW.f"),
])
def test_row_cell_substrate_tie_against_band(rect, match):
    stick = tap()
    checked(tap(ties=replaced(stick.ties, 0, rect=rect)), match)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("rect, match", [
    ((0.28, 0.74, 0.68, 1.06), None),  # pSD up to 1.18, a full pSD.b below the band
    ((0.28, 0.75, 0.68, 1.07), "within 0.31 um of the band"),
])
def test_substrate_tie_psd_below_the_band(tmp_path, rect, match):
    stick = tap()
    judged(tap(ties=replaced(stick.ties, 0, rect=rect)), tmp_path, match)


@pytest.mark.usefixtures("at_root")
def test_vddh_tie_in_row_cell_fails(tmp_path):
    stick = tap()
    refused(tap(ties=replaced(stick.ties, 1, net="VDDH", rail=False)), tmp_path, "NW.e")


# Only check() is run in the next two: build also refuses these ties, because their pSD lies
# within pSD.b of a neighbour's band pSD (test_side_implants_of_a_double_row_cell).
@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("rect, match", [
    ((8.41, 2.00, 8.81, 2.32), None),  # beside the right neighbour's band
    ((8.415, 2.00, 8.815, 2.32), "NW.f"),
    ((8.535, 5.47, 8.935, 5.79), None),  # above it
    ((8.535, 5.465, 8.935, 5.785), "NW.f"),
    ((8.535, 0.93, 8.935, 1.25), None),  # below it
    ((8.535, 0.935, 8.935, 1.255), "NW.f"),
])
def test_substrate_tie_beside_neighbour_band(rect, match):
    stick = shifter()
    checked(shifter(ties=stick.ties + [Tie("VSS", rect)]), match)


@pytest.mark.parametrize("rect, match", [
    ((0.31, 2.00, 0.71, 2.32), None),
    ((0.305, 2.00, 0.705, 2.32), "NW.f"),
])
def test_substrate_tie_beside_left_neighbour_band(rect, match):
    checked(dataclasses.replace(island((1.87, 0.94, 7.25, 5.78)), ties=[Tie("VSS", rect)]), match)


@pytest.mark.parametrize("rect, match", [
    ((0.31, 2.60, 0.71, 2.92), None),
    ((0.305, 2.60, 0.705, 2.92), "NW.f"),
])
def test_substrate_tie_beside_neighbour_band_in_a_single_row(tmp_path, rect, match):
    # the neighbour's band reaches the top of a single row, above the 1.87 um of a double row's
    stick = Stick(name="lift_test_single", sites=6, wells=[Well("VDD", (1.20, 1.60, 2.40, 3.36))],
                  ties=[Tie("VSS", rect)])
    checked(stick, match)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("cell, index, rect, match", [
    (tap, 0, (0.375, 0.185, 0.775, 0.505), None),  # 0.96 - 0.155 lies below 0.775 + 0.03 in floating point
    (tap, 0, (0.38, 0.185, 0.78, 0.505), "pSD.c1"),
    (shifter, None, (4.00, 6.215, 4.40, 6.535), None),
    (shifter, None, (4.00, 6.22, 4.40, 6.54), "pSD.c1"),
    (shifter, None, (8.535, 0.185, 8.935, 0.505), None),
    (shifter, None, (8.54, 0.185, 8.94, 0.505), "pSD.c1"),
])
def test_substrate_tie_psd_room_right_and_top(tmp_path, cell, index, rect, match):
    stick = cell()
    if index is None:
        ties = stick.ties + [Tie("VSS", rect)]
    else:
        ties = replaced(stick.ties, index, rect=rect)
    stick = cell(ties=ties)
    judged(stick, tmp_path, match)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("rect, match", [
    ((0.28, 0.185, 0.68, 0.485), None),
    ((0.28, 0.185, 0.68, 0.475), "Cnt.c"),
    ((0.28, 0.185, 0.58, 0.505), None),
    ((0.28, 0.185, 0.57, 0.505), "Cnt.c"),
])
def test_tie_narrow_for_contact(tmp_path, rect, match):
    stick = tap()
    stick = tap(ties=replaced(stick.ties, 0, rect=rect))
    judged(stick, tmp_path, match)


@pytest.mark.parametrize("y, w, match", [
    (0.265, 0.52, "Gat.b"),
    (0.195, 0.15, None),  # a dogbone's channel lies 0.075 um inside its Activ
    (0.19, 0.15, "Gat.b"),
])
def test_gate_end_cap_near_bottom_edge(tmp_path, y, w, match):
    nmos = Strip("nmos", x=0.315, y=y, w=w, nets=["VSS", "A", "Y"])
    stick = inverter(strips=[nmos, inverter().strips[1]])
    judged(stick, tmp_path, match)


@pytest.mark.parametrize("strip, match", [
    (Strip("nmos", x=0.50, y=5.93, w=0.52, nets=["VSS", "A", "Y"]), None),
    (Strip("nmos", x=0.50, y=5.935, w=0.52, nets=["VSS", "A", "Y"]), "Gat.b"),
    (Strip("nmos", x=0.27, y=0.30, w=0.52, nets=["VSS", "A", "Y"], rotated=True), None),
    (Strip("nmos", x=0.265, y=0.30, w=0.52, nets=["VSS", "A", "Y"], rotated=True), "Gat.b"),
    (Strip("nmos", x=8.33, y=0.30, w=0.52, nets=["VSS", "A", "Y"], rotated=True), None),
    (Strip("nmos", x=8.335, y=0.30, w=0.52, nets=["VSS", "A", "Y"], rotated=True), "Gat.b"),
])
def test_gate_end_cap_margin_with_well_pieces(tmp_path, strip, match):
    stick = dataclasses.replace(island((1.87, 0.94, 7.25, 5.78)), strips=[strip])
    judged(stick, tmp_path, match)


@pytest.mark.usefixtures("at_root")
def test_gate_end_cap_near_side_edge(tmp_path):
    stick = shifter()
    index = next(n for n, strip in enumerate(stick.strips) if strip.nets[0] == "NODE_A")
    # MN2 sits at the limit, 0.27 um from the left edge
    refused(shifter(strips=replaced(stick.strips, index, x=0.265)), tmp_path, "Gat.b")


# BARE DIFFUSIONS

def stack(bare):
    nmos = Strip("nmos", x=0.24, y=0.40, w=0.78, nets=["VSS", "B", "mid", "A", "Y"], bare=bare)
    pmos = Strip("pmos", x=0.24, y=1.80, w=0.50, nets=["VDD", "B", "Y", "A", "VDD"])
    return Stick(name="lift_test_nand", sites=4, strips=[nmos, pmos],
                 poly=[PolyContact("B", 0.51, 1.49), PolyContact("A", 1.30, 1.49)],
                 pins={"A": [(1.17, 1.36, 1.825, 1.62)], "B": [(0.095, 1.36, 0.64, 1.62)],
                       "Y": [(1.055, 0.92, 1.49, 1.18)]})


def shapes_over(path, spec, box):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    found = db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()
    return found & db.Region(db.DBox(*box).to_itype(layout.dbu))


def test_bare_diffusion_has_no_contact(tmp_path):
    path = build(stack((1,)), tmp_path)
    middle = column_box(stack(()).strips[0], 1)
    assert shapes_over(path, template.CONT, middle).is_empty()
    assert shapes_over(path, template.METAL1, middle).is_empty()
    assert shapes_over(path, template.ACTIV, middle).area() == pytest.approx(160 * 780)

    # the ends keep theirs
    for index in (0, 2):
        assert not shapes_over(path, template.CONT, column_box(stack(()).strips[0], index)).is_empty()


def test_contacted_diffusion_keeps_contact(tmp_path):
    path = build(stack(()), tmp_path)
    assert not shapes_over(path, template.CONT, column_box(stack(()).strips[0], 1)).is_empty()


@pytest.mark.parametrize("bare, match", [
    ((0,), "not an inner diffusion"),
    ((2,), "not an inner diffusion"),
    ((-1,), "not an inner diffusion"),
    ((True,), "not an inner diffusion"),
    (("1",), "not an inner diffusion"),
])
def test_bare_diffusion_at_an_end_fails(tmp_path, bare, match):
    refused(stack(bare), tmp_path, match)


@pytest.mark.parametrize("bare", [1, "1", None])
def test_garbled_bare_list_fails(tmp_path, bare):
    refused(stack(bare), tmp_path, "bare must list")


def test_bare_rail_diffusion_fails(tmp_path):
    nmos = Strip("nmos", x=0.24, y=0.40, w=0.78, nets=["Y", "B", "VSS", "A", "Y"], bare=(1,))
    refused(dataclasses.replace(stack(()), strips=[nmos]), tmp_path, "rail net VSS")


# GATE LENGTHS

def test_strip_with_two_gate_lengths():
    strip = Strip("nmos", x=0.0, y=0.0, w=0.78, nets=["VSS", "LO", "LO", "HI", "VSS"], l=(0.52, 0.13))
    assert strip.lengths == (0.52, 0.13)
    assert activ_box(strip) == (0.0, 0.0, 1.71, 0.78)
    assert strip.gate_box(0) == (0.34, 0.0, 0.86, 0.78)
    assert strip.gate_box(1) == (1.24, 0.0, 1.37, 0.78)
    assert column_box(strip, 1) == (0.97, 0.0, 1.13, 0.78)
    assert column_box(strip, 2) == (1.48, 0.0, 1.64, 0.78)


# GATE WIDTHS

def merged(flipped):
    return Strip("pmos", x=1.0, y=1.0, w=(0.8, 2.0), l=(0.13, 1.0), nets=["X", "G", "S", "P", "D"], rotated=True,
                 flipped=flipped)


def test_strip_with_two_gate_widths():
    strip = merged(flipped=True)
    assert strip.span == 2.0
    assert strip.offset(1) == 0.54  # 0.41 um of shared diffusion between the two widths
    assert activ_box(strip) == (1.0, 1.0, 3.0, 3.22)
    assert strip.gate_box(0) == (1.0, 1.34, 1.8, 1.47)
    assert strip.gate_box(1) == (1.0, 1.88, 3.0, 2.88)
    # the shared diffusion keeps the wider device's contacts
    assert column_box(strip, 1) == (1.0, 1.61, 3.0, 1.77)
    assert column_box(strip, 0) == (1.0, 1.07, 1.8, 1.23)


def test_narrow_gate_sits_at_the_right_unless_flipped():
    assert merged(flipped=False).gate_box(0) == (2.2, 1.34, 3.0, 1.47)
    flat = Strip("pmos", x=1.0, y=1.0, w=(0.5, 1.0), nets=["A", "G", "B", "H", "C"])
    assert flat.gate_box(0) == (1.34, 1.0, 1.47, 1.5)
    assert dataclasses.replace(flat, flipped=True).gate_box(0) == (1.34, 1.5, 1.47, 2.0)


@pytest.mark.parametrize("flipped", [False, True])
def test_shared_diffusion_of_two_widths_has_one_set_of_contacts(tmp_path, flipped):
    strip = dataclasses.replace(merged(flipped), x=3.0, y=2.0)
    path = build(dataclasses.replace(island((1.87, 0.94, 7.25, 5.78)), strips=[strip]), tmp_path)
    contacts = list(shapes_over(path, template.CONT, (3.0, 2.47, 5.0, 2.88)).each())
    # the wide PCell's six contacts across 2 um, none of the narrow one's 0.03 um off them
    assert len(contacts) == 6
    assert all(polygon.bbox().width() == polygon.bbox().height() == 160 for polygon in contacts)
    narrow = strip.gate_box(0)
    activ = shapes_over(path, template.ACTIV, (narrow[0], 2.0, narrow[2], 2.47))
    assert activ.area() == pytest.approx(800 * 470)


@pytest.mark.parametrize("w, match", [
    ((0.15, 0.8), "dogbone"),
    ((0.8,), "gate widths"),
    ((0.8, "2"), "expected a number"),
])
def test_garbled_gate_widths_fail(tmp_path, w, match):
    strip = dataclasses.replace(merged(False), x=3.0, y=2.0, w=w)
    refused(dataclasses.replace(island((1.87, 0.94, 7.25, 5.78)), strips=[strip]), tmp_path, match)


def test_one_length_for_every_gate_equals_a_list():
    single = Strip("nmos", x=0.0, y=0.0, w=0.78, nets=["VSS", "A", "X", "B", "Y"], l=0.3)
    listed = dataclasses.replace(single, l=(0.3, 0.3))
    assert single.offset(1) == listed.offset(1) == 0.68
    assert [single.gate_box(n) for n in (0, 1)] == [listed.gate_box(n) for n in (0, 1)]
    assert activ_box(single) == activ_box(listed)


@pytest.mark.parametrize("lengths, match", [
    ((0.13,), "1 gate lengths for 2 gates"),
    ((0.13, 0.13, 0.13), "3 gate lengths for 2 gates"),
    ((0.13, "0.5"), "expected a number"),
    ((0.13, None), "expected a number"),
    ((0.13, 0.129), "Gat.a"),
    ((0.129, 0.13), "Gat.a"),
])
def test_garbled_gate_lengths_fail(tmp_path, lengths, match):
    nmos = Strip("nmos", x=0.105, y=0.40, w=0.78, nets=["VSS", "LO", "LO", "HI", "VSS"], l=lengths)
    refused(dataclasses.replace(stack(()), strips=[nmos], poly=[]), tmp_path, match)


@pytest.mark.usefixtures("at_root")
def test_tie_channels_have_their_own_lengths(tmp_path):
    stick = load_sticks("cells/tie/layout.py")[0]
    layout = db.Layout()
    layout.read(str(build(stick, tmp_path)))
    cell = layout.top_cell()
    channels = region(layout, cell, template.GATPOLY) & region(layout, cell, template.ACTIV)
    found = sorted((round(box.width() * template.DBU, 3), round(box.height() * template.DBU, 3))
                   for box in (polygon.bbox() for polygon in channels.each()))
    # (length, width) of mn and md, then mp
    assert found == [(0.13, 0.78), (0.3, 0.5), (0.52, 0.78)]


# SIDE IMPLANTS

def side_judged(stick, boxes, match):
    """pSD boxes refused with `match` in the message, or accepted when match is None."""
    region = db.Region([db.DBox(*box).to_itype(template.DBU) for box in boxes])
    if match:
        with pytest.raises(StickError, match=match):
            check_side_implants(stick, region)
    else:
        check_side_implants(stick, region)


@pytest.mark.parametrize("boxes, match", [
    ([(0.0, 1.49, 1.44, 3.205)], None),  # the band's pSD
    ([(0.0, 1.49, 1.44, 3.21)], "within 0.155 um of the top or bottom edge"),
    ([(0.0, 1.49, 1.44, 3.36)], "within 0.155 um of the top or bottom edge"),
    ([(0.0, 1.48, 1.44, 3.205)], "leaves the band of its row"),
    ([(0.50, 1.49, 1.44, 3.14)], None),
    ([(0.50, 1.485, 1.44, 3.14)], "right edge, y 1.485 to 3.14, leaves the band"),
    ([(-0.01, 1.49, 1.44, 3.205)], "past a side edge"),
    ([(0.0, 1.49, 1.45, 3.205)], "past a side edge"),
    ([(0.155, 0.155, 0.80, 1.18)], None),  # a substrate tie's pSD
    ([(0.155, 0.155, 0.80, 1.19)], "within 0.31 um of the band"),
    ([(0.155, 0.15, 0.80, 0.60)], "within 0.155 um of the top or bottom edge"),
    ([(0.15, 0.155, 0.80, 0.60)], "0.15 um inside the left edge"),
    ([(0.64, 0.155, 1.285, 0.60)], None),
    ([(0.64, 0.155, 1.29, 0.60)], "inside the right edge"),
    ([(0.31, 1.49, 1.13, 3.14)], None),  # a full space from both edges
    ([(0.30, 1.49, 1.13, 3.14)], "within 0.31 um of the band"),
])
def test_side_implants_of_a_row_cell(boxes, match):
    side_judged(inverter(), boxes, match)


@pytest.mark.parametrize("boxes, match", [
    ([(0.0, 1.49, 1.40, 3.14)], None),  # the shifter's VDDL end
    ([(0.0, 1.49, 1.40, 3.205)], None),
    ([(0.0, 1.49, 1.40, 3.21)], "leaves the band of its row"),
    ([(0.0, 3.515, 1.0, 5.23)], None),  # the upper row's band, below its VDD line
    ([(0.0, 3.51, 1.0, 5.23)], "leaves the band of its row"),
    ([(0.0, 1.49, 1.0, 5.23)], "leaves the band of its row"),
    ([(8.12, 1.49, 9.12, 3.205)], None),
    ([(8.12, 1.49, 9.12, 3.21)], "right edge, y 1.49 to 3.21, leaves the band"),
    ([(4.0, 6.40, 4.5, 6.565)], None),
    ([(4.0, 6.40, 4.5, 6.57)], "within 0.155 um of the top or bottom edge"),
    ([(3.33, 0.94, 7.25, 4.38)], None),  # the island's pSD crosses the middle row line
])
def test_side_implants_of_a_double_row_cell(root, monkeypatch, boxes, match):
    monkeypatch.chdir(root)
    side_judged(shifter(), boxes, match)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("top, match", [
    (3.14, None),  # as drawn: the input inverter's own pSD ends here too
    (3.205, None),
    (3.21, "leaves the band of its row"),
])
def test_shifter_vddl_implant_below_the_row_line(tmp_path, top, match):
    stick = shifter()
    implants = [(0.0, 1.49, 1.40, top)] + list(stick.implants[1:])
    judged(shifter(implants=implants), tmp_path, match)


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("path", ["cells/inv/layout.py", "cells/nand2/layout.py", "cells/tie/layout.py"])
def test_band_psd_stops_below_the_vdd_edge(tmp_path, path):
    stick = load_sticks(path)[0]
    layout = db.Layout()
    layout.read(str(build(stick, tmp_path)))
    found = region(layout, layout.top_cell(), template.PSD)
    assert found.bbox() == db.DBox(0, 1.49, stick.width, 3.205).to_itype(template.DBU)


# TIE METAL

def tie_metal(path, stick, tie):
    """Metal1 over a tie's Activ, and what its contacts need: 0.05 um all round, and the strap to its rail."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    window = db.Region(db.DBox(*tie.rect).to_itype(template.DBU))
    contacts = region(layout, cell, template.CONT) & window
    assert not contacts.is_empty()
    cover = contacts.bbox().enlarged(50, 50)
    expected = db.Region(cover)
    for box in stick.straps.get(tie.net, []):  # the diagram's own straps onto the tie
        expected.insert(db.DBox(*box).to_itype(template.DBU))
    if tie.rail:
        x1, y1, x2, y2 = tie.rect
        rail = round(min(stick.rails(tie.net), key=lambda level: abs(level - (y1 + y2) / 2)) / template.DBU)
        expected.insert(db.Box(cover.left, min(rail, cover.bottom), cover.right, max(rail, cover.top)))
        half = round(template.RAIL_WIDTH / 2 / template.DBU)
        expected.insert(db.Box(0, rail - half, round(stick.width / template.DBU), rail + half))
    metal = region(layout, cell, template.METAL1)
    return metal & window, expected.merged() & window, contacts


@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("cell, index", [(tap, 0), (tap, 1), (shifter, 1)])
def test_tie_metal_covers_its_contacts(tmp_path, cell, index):
    stick = cell()
    drawn_metal, expected, contacts = tie_metal(build(stick, tmp_path), stick, stick.ties[index])
    assert (contacts.sized(50) - drawn_metal).is_empty()
    assert (drawn_metal ^ expected).is_empty()


# FILL

@pytest.mark.usefixtures("at_root")
@pytest.mark.parametrize("index", [0, 1, 2])
def test_fill_holds_rails_and_band_only(tmp_path, index):
    stick = load_sticks("cells/fill/layout.py")[index]
    assert (stick.strips, stick.ties, stick.poly, stick.pins) == ([], [], [], {})
    layout = db.Layout()
    layout.read(str(build(stick, tmp_path)))
    cell = layout.top_cell()
    width = round(stick.width / template.DBU)
    overhang = round(template.NWELL_SIDE_OVERHANG / template.DBU)
    rails = db.Region([db.Box(0, -220, width, 220), db.Box(0, 3140, width, 3580)])
    expected = {
        template.METAL1: rails,
        template.METAL1_PIN: rails,
        template.NWELL: db.Region(db.Box(-overhang, round(template.NWELL_BOTTOM / template.DBU), width + overhang,
                                         3360)),
        template.PR_BOUNDARY: db.Region(db.Box(0, 0, width, 3360)),
    }
    found = {}
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if not cell.shapes(layer).is_empty() and (info.layer, info.datatype) != template.METAL1_TEXT:
            found[(info.layer, info.datatype)] = region(layout, cell, (info.layer, info.datatype))
    assert sorted(found) == sorted(expected)
    for spec, shapes in expected.items():
        assert (found[spec] ^ shapes).is_empty(), spec
    labels = {(s.text_string, s.text.x, s.text.y) for s in cell.shapes(layout.layer(*template.METAL1_TEXT)).each()}
    assert labels == {("VSS", width // 2, 0), ("VDD", width // 2, 3360)}
