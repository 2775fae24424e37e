import dataclasses
import itertools
import json
from pathlib import Path

import klayout.db as db
import pytest

from keenlift import template
from keenlift.arrange import ArrangeError, TOP, build, by_arrangement, in_rows, wide_rules, wide_spacing, widths
from keenlift.layout import build as draw, load_sticks

ROOT = Path(__file__).resolve().parents[1]
SHIFTER = "lift_shift_mirror_1"
ROW_CELLS = ["lift_inv_1", "lift_nand2_1", "lift_tie", "lift_tap", "lift_fill_1", "lift_fill_2", "lift_fill_4"]
FLIPS = ("", ":MY")


def layout_of(boxes, tmp_path, top=TOP):
    """A GDS with TOP holding (layer, box in um) shapes."""
    layout = db.Layout()
    layout.dbu = template.DBU
    cell = layout.create_cell(top)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "shapes.gds"
    layout.write(str(path))
    return path


def rules_broken(boxes, tmp_path):
    return sorted({violation.rule for violation in wide_spacing(layout_of(boxes, tmp_path))})


# LIMITS
# A Metal1 line 0.31 um wide and 1.01 um long is wide, with a run over 1.0 um beside a
# 0.16 um line; each case moves one figure to or past its limit.

METAL1, METAL2 = (8, 0), (10, 0)


def beside(space, width=0.31, run=1.01, layer=METAL1, thin=0.16, wide_left=True):
    wide = (0.0, 0.0, width, run)
    line = (width + space, 0.0, width + space + thin, run)
    if not wide_left:
        wide, line = (thin + space, 0.0, thin + space + width, run), (0.0, 0.0, thin, run)
    return [(layer, wide), (layer, line)]


@pytest.mark.parametrize("wide_left", [True, False])
def test_space_just_under_the_rule_fails(tmp_path, wide_left):
    assert rules_broken(beside(0.21, wide_left=wide_left), tmp_path) == ["M1.e"]


@pytest.mark.parametrize("wide_left", [True, False])
def test_space_at_the_rule_passes(tmp_path, wide_left):
    assert rules_broken(beside(0.22, wide_left=wide_left), tmp_path) == []


def test_line_at_the_width_is_not_wide(tmp_path):
    assert rules_broken(beside(0.21, width=0.30), tmp_path) == []


def test_run_at_the_limit_passes(tmp_path):
    assert rules_broken(beside(0.21, run=1.0), tmp_path) == []


def test_two_wide_lines_facing_fail(tmp_path):
    # the kit's deck reports nothing here
    assert rules_broken(beside(0.18, thin=0.32), tmp_path) == ["M1.e"]


def test_metal2_limits(tmp_path):
    assert rules_broken(beside(0.23, width=0.40, layer=METAL2), tmp_path) == ["M2.e"]
    assert rules_broken(beside(0.24, width=0.40, layer=METAL2), tmp_path) == []


def test_rule_values_from_the_kit():
    assert wide_rules()["M1.e"] == (0.22, 0.3, 1.0)
    assert wide_rules()["M2.e"] == (0.24, 0.39, 1.0)


# BAD INPUT

def test_missing_gds_fails(tmp_path):
    with pytest.raises(ArrangeError, match="cannot read"):
        wide_spacing(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(ArrangeError, match="cannot read"):
        wide_spacing(path)


def test_other_top_cell_fails(tmp_path):
    path = layout_of(beside(0.22), tmp_path, top="other")
    with pytest.raises(ArrangeError, match=f"no top cell {TOP}"):
        wide_spacing(path)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ArrangeError, match="no wide-line spacing values"):
        wide_spacing(layout_of(beside(0.22), tmp_path), pdk_root=tmp_path / "nokit")


@pytest.mark.parametrize("values", ["{not json", json.dumps({"drc_rules": {"M1_e": 0.22}}),
                                    json.dumps({"drc_rules": {"M1_e": "wide", "M1_e_w": 0.3, "M1_e_cr": 1.0}})])
def test_garbled_rule_values_fail(tmp_path, values):
    folder = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    folder.mkdir(parents=True)
    (folder / "sg13g2_tech_default.json").write_text(values)
    with pytest.raises(ArrangeError, match="no wide-line spacing values"):
        wide_rules(pdk_root=tmp_path / "kit")


# LIBRARY
# Every cell beside every other in each flip, a row cell beside a shifter in both of the
# shifter's rows, and every row cell over every other across a shared rail.

@pytest.fixture(scope="module")
def gds():
    folder = ROOT / "build" / "gds"
    for name in ROW_CELLS + [SHIFTER]:
        if not (folder / f"{name}.gds").is_file():
            pytest.fail(f"{folder / name}.gds is missing; run make first")
    return folder


def arrangements(sites):
    places = {}
    for first, second in itertools.product(ROW_CELLS + [SHIFTER], repeat=2):
        for flip, other in itertools.product(FLIPS, repeat=2):
            rows = [[first + flip, second + other]]
            if first == SHIFTER and second != SHIFTER:
                rows.append([sites[SHIFTER], second + other])
            elif second == SHIFTER and first != SHIFTER:
                rows.append([first + flip])
            places[f"{first}{flip} beside {second}{other}"] = rows
    for lower, upper in itertools.product(ROW_CELLS, repeat=2):
        for flip, other in itertools.product(FLIPS, repeat=2):
            places[f"{upper}{other} over {lower}{flip}"] = [[lower + flip], [upper + other]]
    return places


def test_library_pairs(gds, tmp_path):
    sites = widths(gds, ROW_CELLS + [SHIFTER])
    places = arrangements(sites)
    path, extents = build({name: in_rows(rows, sites) for name, rows in places.items()}, gds,
                          tmp_path / "pairs.gds")
    found = by_arrangement(wide_spacing(path), extents)
    assert {name: rules for name, rules in found.items() if rules} == {}
    assert len(extents) == len(places) == 8 * 8 * 4 + 7 * 7 * 4


def test_planted_wide_output_beside_its_mirror(gds, tmp_path):
    # planted: the Y column of an earlier lift_inv_1, 0.32 um wide and 0.09 um from the
    # right edge, faces its mirror image 0.18 um away over 1.13 um
    (stick,) = load_sticks(ROOT / "cells" / "inv" / "layout.py")
    pins = dict(stick.pins, Y=[(1.03, 0.905, 1.35, 2.035)] + list(stick.pins["Y"][1:]))
    folder = tmp_path / "gds"
    folder.mkdir()
    draw(dataclasses.replace(stick, pins=pins), folder)
    sites = widths(folder, ["lift_inv_1"])
    path, extents = build({"mirrored": in_rows([["lift_inv_1", "lift_inv_1:MY"]], sites),
                           "upright": in_rows([["lift_inv_1", "lift_inv_1"]], sites)}, folder, tmp_path / "out.gds")
    found = by_arrangement(wide_spacing(path), extents)
    assert found == {"mirrored": {"M1.e"}, "upright": set()}
