import dataclasses

import klayout.db as db
import pytest

from keenlift import template
from keenlift.layout import build, load_sticks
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
    nmos = Strip("nmos", x=0.105, y=0.105, w=round(template.NWELL_BOTTOM - 0.31 - 0.105, 3),
                 nets=["VSS", "A", "Y"])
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
    {"poly": [PolyContact("A", 0.1, 1.47)]},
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
    assert strip.step == 0.94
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
    index = next(n for n, strip in enumerate(stick.strips) if strip.nets == ["VDDH", "ZB", "X"])
    refused(shifter(strips=replaced(stick.strips, index, x=3.63)), tmp_path, "inside every well")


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
