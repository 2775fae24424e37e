import shutil
from pathlib import Path

import klayout.db as db
import pytest

from keenlift import template
from keenlift.arrange import (ArrangeError, Placed, Violation, build, by_arrangement, in_rows, read_report,
                              run_decks, widths)

SHIFTER = "lift_shift_mirror_1"
CELLS = [SHIFTER, "lift_tap", "lift_inv_1", "lift_nand2_1", "lift_fill_1", "lift_fill_2", "lift_fill_4"]

# PLACES
# Rows from the bottom, the odd ones flipped. The shifter is listed in row 0 and the row above
# skips its 19 sites. It has its VDDL band at the left end in R0 and at the right end in MY.
PLACES = {
    "between ends without a band": [
        ["lift_tap", SHIFTER, "lift_fill_1", f"{SHIFTER}:MY", "lift_tap"],
        ["lift_tap", 19, "lift_fill_1", 19, "lift_tap"],
    ],
    "between VDDL ends": [
        ["lift_tap", f"{SHIFTER}:MY", "lift_fill_1", SHIFTER, "lift_tap"],
        ["lift_tap", 19, "lift_fill_1", 19, "lift_tap"],
    ],
    "between a VDDL end and an end without a band": [
        ["lift_tap", SHIFTER, "lift_fill_1", SHIFTER, "lift_tap"],
        ["lift_tap", 19, "lift_fill_1", 19, "lift_tap"],
    ],
    "at row ends": [
        ["lift_fill_1", "lift_tap", "lift_inv_1", "lift_fill_1"],
        ["lift_fill_2", "lift_tap", "lift_nand2_1", "lift_fill_2"],
        ["lift_fill_4", "lift_tap", "lift_inv_1", "lift_fill_4"],
    ],
    "beside an end without a band": [
        ["lift_tap", SHIFTER, "lift_fill_1", "lift_inv_1", "lift_tap"],
        ["lift_tap", 19, "lift_fill_1", "lift_nand2_1", "lift_tap"],
    ],
    "at a row end beside an end without a band": [
        ["lift_tap", SHIFTER, "lift_fill_1"],
        ["lift_tap", 19, "lift_fill_1"],
    ],
    # planted: the gap that a fill closes, left open
    "one-site gap between inverters": [
        ["lift_tap", "lift_inv_1", 1, "lift_inv_1", "lift_tap"],
        ["lift_tap", "lift_inv_1", "lift_nand2_1", "lift_tap"],
    ],
}
EXPECTED = {name: set() for name in PLACES} | {"one-site gap between inverters": {"NW.b"}}


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    gds = Path(__file__).resolve().parents[1] / "build" / "gds"
    folder = tmp_path_factory.mktemp("fill_places")
    try:
        sites = widths(gds, CELLS)
        path, extents = build({name: in_rows(rows, sites) for name, rows in PLACES.items()}, gds,
                              folder / "places.gds")
        return by_arrangement(run_decks(path, folder), extents)
    except ArrangeError as error:
        pytest.fail(str(error))


@pytest.mark.parametrize("place", PLACES)
def test_place(found, place):
    assert found[place] == EXPECTED[place]


def test_nothing_between_places(found):
    assert found.get(None, set()) == set()


# BUILDER

@pytest.fixture
def gds(tmp_path, root):
    folder = tmp_path / "gds"
    folder.mkdir()
    for name in ("lift_inv_1", "lift_fill_1", SHIFTER):
        source = root / "build" / "gds" / f"{name}.gds"
        if not source.is_file():
            pytest.fail(f"{source} is missing; run make first")
        shutil.copy(source, folder)
    return folder


def test_missing_gds_fails(gds, tmp_path):
    (gds / "lift_fill_1.gds").unlink()
    with pytest.raises(ArrangeError, match="lift_fill_1.gds is missing"):
        build({"one": [Placed("lift_inv_1", 0, 0), Placed("lift_fill_1", 3, 0)]}, gds, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_garbled_gds_fails(gds, tmp_path):
    (gds / "lift_fill_1.gds").write_text("not a layout\n")
    with pytest.raises(ArrangeError, match="cannot read"):
        widths(gds, ["lift_fill_1"])


def test_overlap_fails(gds, tmp_path):
    with pytest.raises(ArrangeError, match="overlaps"):
        build({"one": [Placed("lift_inv_1", 0, 0), Placed("lift_fill_1", 2, 0)]}, gds, tmp_path / "out.gds")


def test_abutted_cells_pass(gds, tmp_path):
    path, extents = build({"one": [Placed("lift_inv_1", 0, 0), Placed("lift_fill_1", 3, 0)]}, gds,
                          tmp_path / "out.gds")
    assert extents == {"one": (0.0, 0.0, 1.92, 3.36)}


def test_double_height_on_odd_row_fails(gds, tmp_path):
    with pytest.raises(ArrangeError, match="even row"):
        build({"one": [Placed(SHIFTER, 0, 1)]}, gds, tmp_path / "out.gds")


def test_unknown_width_fails():
    with pytest.raises(ArrangeError, match="width of lift_fill_8"):
        in_rows([["lift_fill_8"]], {"lift_fill_1": 1})


def test_flips(gds, tmp_path):
    sites = widths(gds, ["lift_inv_1", "lift_fill_1"])
    placed = in_rows([["lift_fill_1", "lift_inv_1:MY"], [1, "lift_inv_1"]], sites)
    assert placed == [Placed("lift_fill_1", 0, 0), Placed("lift_inv_1", 1, 0, True), Placed("lift_inv_1", 1, 1)]
    path, _ = build({"one": placed}, gds, tmp_path / "out.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("arrangements")
    labels = set()
    iterator = top.begin_shapes_rec(layout.layer(*template.METAL1_TEXT))
    while not iterator.at_end():
        text = iterator.shape().text.transformed(iterator.trans())
        labels.add((text.string, text.x, text.y))
        iterator.next()
    # the lower inverter is mirrored about x = 0.72 + 0.48, the upper one flipped onto the shared VDD rail
    assert ("VDD", 1200, 3360) in labels and ("VSS", 1200, 0) in labels and ("VSS", 1200, 6720) in labels
    lower = {(name, x) for name, x, y in labels if name in ("A", "Y") and y < 3360}
    upper = {(name, x) for name, x, y in labels if name in ("A", "Y") and y > 3360}
    assert {x for _, x in lower} == {2 * 480 + 1440 - x for _, x in upper}


# REPORTS

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>NW.b</name></category>
  <category><name>LU.a</name></category>
 </categories>
 <top-cell>arrangements</top-cell>
 <items>
  <item><category>'NW.b'</category><cell>arrangements</cell>
   <values><value>polygon: (1.5,1.49;1.84,1.49;1.84,3.36;1.5,3.36)</value></values></item>
 </items>
</report-database>
"""


def test_report_read(tmp_path):
    path = tmp_path / "main.lyrdb"
    path.write_text(REPORT)
    rules, violations = read_report(path, "arrangements")
    assert rules == {"NW.b", "LU.a"}
    assert violations == [Violation("NW.b", (1.5, 1.49, 1.84, 3.36))]


@pytest.mark.parametrize("text, match", [
    (None, "no readable report"),
    (REPORT[:200], "no readable report"),
    (REPORT.replace("<top-cell>arrangements", "<top-cell>other"), "no report on arrangements"),
    (REPORT.replace("polygon: (1.5,1.49;1.84,1.49;1.84,3.36;1.5,3.36)", "polygon: ()"), "has no place"),
])
def test_bad_report_fails(tmp_path, text, match):
    path = tmp_path / "main.lyrdb"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ArrangeError, match=match):
        read_report(path, "arrangements")


def test_missing_deck_fails(gds, tmp_path):
    path, _ = build({"one": [Placed("lift_fill_1", 0, 0)]}, gds, tmp_path / "out.gds")
    with pytest.raises(ArrangeError, match="deck .* is missing"):
        run_decks(path, tmp_path / "drc", pdk_root=tmp_path / "nokit")


def test_violation_outside_every_place():
    extents = {"one": (0.0, 0.0, 1.92, 3.36), "two": (21.92, 0.0, 23.84, 3.36)}
    violations = [Violation("NW.b", (1.5, 1.49, 1.84, 3.36)), Violation("M1.b", (10.0, 1.0, 10.2, 1.2))]
    assert by_arrangement(violations, extents) == {"one": {"NW.b"}, "two": set(), None: {"M1.b"}}
