import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db

from keenlift import template

SPACING = 20.0  # um between arrangements, so that no tie serves a neighbour under LU.b
TOP = "arrangements"

# The options of signoff's own runs, flat and on one thread.
SWITCHES = {"thr": "1", "threads": "1", "run_mode": "flat", "log": os.devnull, "no_recommended": "false"}
DECKS = {
    "main": ("ihp-sg13g2.drc", {"NW.b", "NW.b1", "Act.b", "M1.b", "LU.b"}),
    "maximal": ("rule_decks/sg13g2_maximal.drc", {"NW.a", "NW.c", "NW.d", "pSD.b", "LU.a"}),
}
# Rules on the space beside a wide line, by their keys in the kit's rule values
WIDE_RULES = {
    "M1.e": ((8, 0), "M1_e"),
    "M2.e": ((10, 0), "Mn_e"),
    "M3.e": ((30, 0), "Mn_e"),
    "M4.e": ((50, 0), "Mn_e"),
    "M5.e": ((67, 0), "Mn_e"),
}
FINISHED = re.compile(r"(tables '[\w ]+'|maximum ruleSet) completed")
POINT = re.compile(r"(?<=[(;/])(-?\d[\d.e+-]*),(-?\d[\d.e+-]*)")


class ArrangeError(Exception):
    pass


@dataclass(frozen=True)
class Placed:
    cell: str
    site: int  # left edge, in sites from the arrangement's origin
    row: int  # odd rows are flipped, with VDD at the bottom
    mirrored: bool = False  # flipped about the vertical axis (FN in an even row)


@dataclass(frozen=True)
class Violation:
    rule: str
    box: tuple  # um, in the top cell


# ARRANGEMENTS

def _read_cell(folder, name):
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise ArrangeError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ArrangeError(f"{path}: cannot read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise ArrangeError(f"{path}: expected one top cell {name}, found {[cell.name for cell in tops]}")
    boundary = tops[0].bbox_per_layer(layout.layer(*template.PR_BOUNDARY))
    if boundary.empty() or boundary.left != 0 or boundary.bottom != 0:
        raise ArrangeError(f"{path}: no PR boundary from the origin")
    return layout, boundary


def build(arrangements, gds, out):
    """Write OUT with every arrangement side by side in one top cell.

    ARRANGEMENTS maps a name to a list of Placed cells. Returns the path and each
    arrangement's extent in um.
    """
    site_width = round(template.SITE_WIDTH / template.DBU)
    row_height = round(template.ROW_HEIGHT / template.DBU)
    spacing = round(SPACING / template.DBU)
    layout = db.Layout()
    layout.dbu = template.DBU
    top = layout.create_cell(TOP)
    cells, extents, origin = {}, {}, 0

    for name, placements in arrangements.items():
        boxes = []
        for placed in placements:
            if placed.cell not in cells:
                source, boundary = _read_cell(gds, placed.cell)
                target = layout.create_cell(placed.cell)
                target.copy_tree(source.top_cell())
                cells[placed.cell] = (target, boundary)
            cell, boundary = cells[placed.cell]
            if isinstance(placed.site, bool) or not isinstance(placed.site, int) or placed.site < 0 or \
                    isinstance(placed.row, bool) or not isinstance(placed.row, int) or placed.row < 0:
                raise ArrangeError(f"{name}: {placed} must sit on a whole site and row from 0")
            if boundary.width() % site_width or boundary.height() % row_height:
                raise ArrangeError(f"{name}: {placed.cell} is not a whole number of sites and rows")
            rows = boundary.height() // row_height
            if rows > 1 and placed.row % 2:
                raise ArrangeError(f"{name}: {placed.cell} spans {rows} rows and must start on an even row")
            x, y = origin + placed.site * site_width, placed.row * row_height
            box = db.Box(x, y, x + boundary.width(), y + boundary.height())
            clash = next((other for other in boxes if other.overlaps(box)), None)
            if clash is not None:
                raise ArrangeError(f"{name}: {placed.cell} at site {placed.site}, row {placed.row} overlaps "
                                   f"another cell")
            boxes.append(box)
            flipped = placed.row % 2 == 1
            if flipped and placed.mirrored:
                trans = db.Trans(db.Trans.R180, x + boundary.width(), y + boundary.height())
            elif flipped:
                trans = db.Trans(db.Trans.M0, x, y + boundary.height())
            elif placed.mirrored:
                trans = db.Trans(db.Trans.M90, x + boundary.width(), y)
            else:
                trans = db.Trans(x, y)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
        if not boxes:
            raise ArrangeError(f"{name}: no cell")
        extent = boxes[0]
        for box in boxes[1:]:
            extent += box
        extents[name] = tuple(round(value * template.DBU, 3) for value in (extent.left, extent.bottom,
                                                                           extent.right, extent.top))
        origin = extent.right + spacing

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)
    return out, extents


def widths(gds, names):
    """Width in sites of each named cell, from its GDS."""
    site_width = round(template.SITE_WIDTH / template.DBU)
    return {name: _read_cell(gds, name)[1].width() // site_width for name in names}


def in_rows(rows, sites):
    """Placed cells from rows of names laid left to right, with SITES giving their widths.

    A name ending in :MY is mirrored, and an int skips that many sites.
    """
    placed = []
    for row, names in enumerate(rows):
        site = 0
        for entry in names:
            if isinstance(entry, int) and not isinstance(entry, bool):
                site += entry
                continue
            cell, _, flip = entry.partition(":")
            if flip not in ("", "MY"):
                raise ArrangeError(f"{entry}: the only flip within a row is MY")
            if cell not in sites:
                raise ArrangeError(f"{entry}: the width of {cell} is not known")
            placed.append(Placed(cell, site, row, flip == "MY"))
            site += sites[cell]
    return placed


# DRC

def _kit_drc(pdk_root):
    return Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / \
        "tech" / "drc"


def read_report(path, top):
    """(declared rules, violations) of a KLayout report database on TOP."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ArrangeError(f"{path}: no readable report: {error}") from None
    if root.findtext("top-cell") != top or root.find("items") is None:
        raise ArrangeError(f"{path}: no report on {top}")
    rules = {entry.findtext("name") for entry in root.iterfind(".//categories/category")}
    found = []
    for item in root.iterfind("items/item"):
        rule = item.findtext("category", "").strip("'\"")
        shapes = " ".join(value.text or "" for value in item.iterfind("values/value"))
        points = [(float(x), float(y)) for x, y in POINT.findall(shapes)]
        if not points:
            raise ArrangeError(f"{path}: a violation of {rule} has no place")
        xs, ys = zip(*points)
        found.append(Violation(rule, (min(xs), min(ys), max(xs), max(ys))))
    return rules, found


def run_decks(gds, folder, pdk_root=None):
    """Violations of the kit's main and maximal decks on the top cell of GDS.

    A deck that stops early, leaves no report or did not run its rules raises ArrangeError.
    """
    root = _kit_drc(pdk_root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    violations = []
    for name, (deck, expected) in DECKS.items():
        report = folder / f"{name}.lyrdb"
        report.unlink(missing_ok=True)
        if not (root / deck).is_file():
            raise ArrangeError(f"the kit's deck {root / deck} is missing")
        values = {"input": Path(gds).resolve(), "report": report.resolve(), "top_cell": TOP, "topcell": TOP,
                  **SWITCHES}
        command = ["klayout", "-b", "-r", str(root / deck),
                   *(word for key, value in values.items() for word in ("-rd", f"{key}={value}"))]
        (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600,
                                    env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            raise ArrangeError("klayout is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise ArrangeError(f"{deck} did not finish in 600 s") from None
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not FINISHED.search(result.stdout):
            raise ArrangeError(f"{deck} stopped early (exit {result.returncode}); see {folder / name}.log")
        rules, found = read_report(report, TOP)
        if expected - rules:
            raise ArrangeError(f"{deck} did not run {', '.join(sorted(expected - rules))}")
        violations += found
    return violations


def wide_rules(pdk_root=None):
    """(space, width, run) in um of each rule in WIDE_RULES, from the kit's rule values."""
    path = _kit_drc(pdk_root) / "rule_decks" / "sg13g2_tech_default.json"
    try:
        values = json.loads(path.read_text())["drc_rules"]
        return {rule: tuple(float(values[f"{key}{suffix}"]) for suffix in ("", "_w", "_cr"))
                for rule, (_, key) in WIDE_RULES.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ArrangeError(f"{path}: no wide-line spacing values: {error!r}") from None


def wide_spacing(gds, top=TOP, pdk_root=None):
    """Violations of the space beside a wide line (M1.e, Mn.e) on the top cell of GDS.

    The kit's deck measures these rules with a shielded separation, in which two wide lines
    facing each other closer than the rule are not reported. Every facing pair is measured
    here instead.
    """
    rules = wide_rules(pdk_root)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ArrangeError(f"{gds}: cannot read: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise ArrangeError(f"{gds}: no top cell {top}")

    violations = []
    for rule, (layer, _) in WIDE_RULES.items():
        space, width, run = (round(value / layout.dbu) for value in rules[rule])
        index = layout.find_layer(*layer)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index))
        metal.merge()
        wide = metal.sized(-width // 2).sized(width // 2)
        pairs = metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run + 1, None, False)
        for pair in pairs.each():
            box = pair.bbox()
            violations.append(Violation(rule, tuple(round(value * layout.dbu, 3) for value in
                                                    (box.left, box.bottom, box.right, box.top))))
    return violations


def by_arrangement(violations, extents, margin=1.0):
    """Rules broken in each arrangement; a violation outside every one goes under None."""
    found = {name: set() for name in extents}
    for violation in violations:
        x1, y1, x2, y2 = violation.box
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        owner = next((name for name, (a1, b1, a2, b2) in extents.items()
                      if a1 - margin <= x <= a2 + margin and b1 - margin <= y <= b2 + margin), None)
        found.setdefault(owner, set()).add(violation.rule)
    return found
