import dataclasses

import klayout.db as db
import pytest

from keenlift import template
from keenlift.layout import build, load_sticks
from keenlift.stick import PolyContact, Stick, StickError, Strip, Tie, check, landing_points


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
