import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from keenlift import template
from keenlift.sources import cell_list
from keenlift.stick import Stick, StickError, activ_box, apart, check, column_box, landing_points

KEPT_LAYERS = [template.ACTIV, template.GATPOLY, template.CONT, template.METAL1, template.PSD, template.NWELL,
               template.VIA1, template.METAL2]


def _load_pcells():
    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    python = root / "python"
    if not python.is_dir():
        raise StickError(f"the kit's KLayout python folder {python} is missing")
    os.environ.setdefault("KLAYOUT_PATH", str(root))
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    # The kit writes its preprocessed PCell modules under one fixed name in the temp folder,
    # so two drawings at once collide. Each process gets a temp folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="keenlift-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = None

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise StickError("the SG13_dev PCell library did not register")
    return library


def _um(layout, box):
    x1, y1, x2, y2 = box
    return db.Box(*(round(v / template.DBU) for v in (x1, y1, x2, y2)))


def _contacts_along(x1, x2, y1, y2):
    """Contacts of 0.16 um at 0.34 um pitch, centred in a box that is at least 0.30 um on each side."""
    count_x = max(1, int((x2 - x1 - 0.14 + 0.18) // 0.34))
    count_y = max(1, int((y2 - y1 - 0.14 + 0.18) // 0.34))
    span_x = count_x * 0.16 + (count_x - 1) * 0.18
    span_y = count_y * 0.16 + (count_y - 1) * 0.18
    start_x = (x1 + x2 - span_x) / 2
    start_y = (y1 + y2 - span_y) / 2
    boxes = []
    for i in range(count_x):
        for j in range(count_y):
            left = round(start_x + i * 0.34, 3)
            bottom = round(start_y + j * 0.34, 3)
            boxes.append((left, bottom, round(left + 0.16, 3), round(bottom + 0.16, 3)))
    return boxes


def _centre(box):
    x1, y1, x2, y2 = box
    return round((x1 + x2) / 2, 3), round((y1 + y2) / 2, 3)


def bands(stick):
    """(bottom, top) of the pSD that each row's band may run to a side edge, in nm."""
    height = round(template.ROW_HEIGHT / template.DBU)
    depth = round((template.ROW_HEIGHT - template.NWELL_BOTTOM) / template.DBU)
    margin = round(template.PSD_MARGIN / template.DBU)
    rows = []
    for row in range(stick.rows):
        # rows alternate, so an odd row has its VDD line at the bottom
        if row % 2 == 0:
            line = (row + 1) * height
            rows.append((line - depth, line - margin))
        else:
            line = row * height
            rows.append((line + margin, line + depth))
    return rows


def check_side_implants(stick, psd):
    """Refuse pSD that a legal neighbour's pSD could meet closer than pSD.b (0.31 um).

    Every cell keeps its pSD 0.155 um from its top and bottom edges, so rows stacked at any
    offset keep a full space. At a side edge a neighbour holds either band pSD running to the
    edge, or the pSD of a substrate tie kept 0.155 um inside it and 0.31 um below its band.
    A cell diagonally across a row line holds the same, so a corner where three cells meet
    stays legal without a pSD shape joining the other two.
    """
    space = 310
    margin = round(template.PSD_MARGIN / template.DBU)
    width = round(stick.width / template.DBU)
    height = round(stick.height / template.DBU)
    psd = psd.merged()

    def um(value):
        return round(value * template.DBU, 3)

    outside = psd - db.Region(db.Box(0, margin, width, height - margin))
    if not outside.is_empty():
        box = outside.bbox()
        raise StickError(f"{stick.name}: pSD at x {um(box.left)} to {um(box.right)}, y {um(box.bottom)} to "
                         f"{um(box.top)} lies past a side edge or within 0.155 um of the top or bottom edge")
    rows = bands(stick)
    for side, strip in (("left", db.Box(0, 0, space, height)), ("right", db.Box(width - space, 0, width, height))):
        for polygon in (psd & db.Region(strip)).each():
            box = polygon.bbox()
            span = f"y {um(box.bottom)} to {um(box.top)}"
            gap = box.left if side == "left" else width - box.right
            if gap == 0:
                if not any(low <= box.bottom and box.top <= high for low, high in rows):
                    raise StickError(f"{stick.name}: pSD at the {side} edge, {span}, leaves the band of its row "
                                     f"({', '.join(f'{um(low)} to {um(high)}' for low, high in rows)})")
                continue
            if gap < margin:
                raise StickError(f"{stick.name}: pSD at {span} stops {um(gap)} um inside the {side} edge; it "
                                 f"must run to the edge or keep 0.155 um from it (pSD.b)")
            for low, high in rows:
                if box.top > low - space and box.bottom < high + space:
                    raise StickError(f"{stick.name}: pSD at {span} near the {side} edge lies within 0.31 um of the "
                                     f"band from y {um(low)} to {um(high)}, where a neighbour's pSD runs to the "
                                     f"edge (pSD.b)")


def build(stick, out_dir):
    """Check the stick diagram, draw it and write OUT_DIR/NAME.gds. Nothing is written on an error."""
    check(stick)
    library = _load_pcells()
    width, height = stick.width, stick.height

    layout = db.Layout()
    layout.dbu = template.DBU
    layout.technology_name = "sg13g2"
    regions = {spec: db.Region() for spec in KEPT_LAYERS}
    marks = {template.METAL1_PIN: [], template.METAL1_TEXT: [], template.METAL2_PIN: [], template.METAL2_TEXT: []}

    def add(spec, box):
        regions[spec].insert(_um(layout, box))

    # DEVICES
    # Each device is flattened on its own, so that the narrower of two widths that share a
    # diffusion can lose its contacts there. They would sit 0.03 um off the wider device's.
    for strip in stick.strips:
        widths = strip.widths
        for index, gate in enumerate(strip.gates):
            size = widths[index]
            device = layout.create_cell(strip.kind, "SG13_dev", {
                "w": f"{size:.3f}u", "l": f"{strip.lengths[index]:.3f}u", "ng": "1"})
            if device is None:
                raise StickError(f"{stick.name}: the kit's {strip.kind} PCell could not be placed")
            along = round((strip.y if strip.rotated else strip.x) + strip.offset(index), 3)
            low, high = strip.across(index)
            if strip.rotated:
                # R90 turns the width towards -x, M45 towards +x
                side = db.Trans.M45 if strip.flipped else db.Trans.R90
                corner = low if strip.flipped else high
                origin = db.Trans(side, round((strip.x + corner) / template.DBU), round(along / template.DBU))
            else:
                # M0 turns the width towards -y
                side = db.Trans.M0 if strip.flipped else db.Trans.R0
                corner = high if strip.flipped else low
                origin = db.Trans(side, round(along / template.DBU), round((strip.y + corner) / template.DBU))

            shapes = {}
            for layer in layout.layer_indexes():
                info = layout.get_info(layer)
                spec = (info.layer, info.datatype)
                if spec in regions:
                    shapes[spec] = db.Region(device.begin_shapes_rec(layer)).transformed(origin)
            source = strip.offset(index)
            drain = round(source + strip.end + strip.lengths[index], 3)
            for neighbour, start in ((index - 1, source), (index + 1, drain)):
                if 0 <= neighbour < len(widths) and widths[neighbour] > size:
                    cut = db.Region(_um(layout, strip.box((start, start + strip.end), (low, high))))
                    for spec in (template.CONT, template.METAL1):
                        shapes[spec] -= cut
            for spec, region in shapes.items():
                regions[spec].insert(region)

    # BARE DIFFUSIONS
    # The PCell contacts both ends of each device; a bare diffusion loses its contacts and
    # their Metal1, so that a wire of another net may pass over it.
    for strip in stick.strips:
        for index in strip.bare:
            x1, y1, x2, y2 = column_box(strip, index)
            cut = db.Region(_um(layout, (x1 - 0.02, y1 - 0.02, x2 + 0.02, y2 + 0.02)))
            for spec in (template.CONT, template.METAL1):
                regions[spec] -= cut

    # RAIL STRAPS
    # Row cells strap their rail diffusions here; a cell with well pieces draws its own straps.
    for strip in stick.strips if not stick.wells else []:
        x1, y1, x2, y2 = activ_box(strip)
        for index, net in enumerate(strip.diffusions):
            left = strip.x + 0.07 + strip.offset(index)
            if net == "VSS":
                add(template.METAL1, (left, 0, left + 0.16, y1 + 0.1))
            elif net == "VDD":
                add(template.METAL1, (left, y2 - 0.1, left + 0.16, height))

    # GATE CONTACTS
    for contact in stick.poly:
        pad = (contact.x - 0.15, contact.y - 0.15, contact.x + 0.15, contact.y + 0.15)
        add(template.GATPOLY, pad)
        add(template.CONT, (contact.x - 0.08, contact.y - 0.08, contact.x + 0.08, contact.y + 0.08))
        add(template.METAL1, (contact.x - 0.13, contact.y - 0.13, contact.x + 0.13, contact.y + 0.13))
        joined = contact.on_wire
        for strip in stick.strips:
            for index, gate in enumerate(strip.gates):
                g1, h1, g2, h2 = strip.gate_box(index)
                if gate != contact.net:
                    continue
                if strip.rotated:
                    if h2 <= pad[1] or h1 >= pad[3]:
                        continue
                    wire = (g2, h1, pad[2], h2) if g2 <= pad[0] else (pad[0], h1, g1, h2)
                else:
                    if g2 <= pad[0] or g1 >= pad[2]:
                        continue
                    wire = (g1, h2, g2, pad[3]) if h2 <= pad[1] else (g1, pad[1], g2, h1)
                # A gate behind another device is joined by a drawn wire instead.
                if any(other is not strip and not apart(wire, activ_box(other), 0.0) for other in stick.strips):
                    continue
                add(template.GATPOLY, wire)
                joined = True
        if not joined:
            raise StickError(f"{stick.name}: poly contact of {contact.net} at ({contact.x}, {contact.y}) "
                             "lies over no gate of that net")
    for box in stick.poly_wires:
        add(template.GATPOLY, box)

    # TIES
    for tie in stick.ties:
        x1, y1, x2, y2 = tie.rect
        add(template.ACTIV, tie.rect)
        cover = None
        for box in _contacts_along(x1, x2, y1, y2):
            add(template.CONT, box)
            grown = (box[0] - 0.05, box[1] - 0.05, box[2] + 0.05, box[3] + 0.05)
            cover = grown if cover is None else (min(cover[0], grown[0]), min(cover[1], grown[1]),
                                                 max(cover[2], grown[2]), max(cover[3], grown[3]))
        add(template.METAL1, cover)
        if tie.rail:
            rail = min(stick.rails(tie.net), key=lambda level: abs(level - (y1 + y2) / 2))
            add(template.METAL1, (cover[0], min(rail, cover[1]), cover[2], max(rail, cover[3])))
        if tie.net == "VSS":
            margin = template.PSD_MARGIN
            implant = (max(x1 - 0.12, margin), max(y1 - 0.12, margin),
                       min(x2 + 0.12, width - margin), min(y2 + 0.12, height - margin))

            # compared in nm, because the sums above land off the grid in floating point
            left, bottom, right, top = (round(value / template.DBU) for value in implant)
            a1, b1, a2, b2 = (round(value / template.DBU) for value in tie.rect)
            if left > a1 - 30 or bottom > b1 - 30 or right < a2 + 30 or top < b2 + 30:
                raise StickError(f"{stick.name}: substrate tie {tie.rect} leaves no room for pSD.c1 (0.03 um) "
                                 "inside the cell's pSD margin (0.155 um, half of pSD.b)")
            if (right - left) * (top - bottom) < 250000:
                raise StickError(f"{stick.name}: pSD of substrate tie {tie.rect} is smaller than pSD.k (0.25 um2)")
            add(template.PSD, implant)

    # WELLS AND IMPLANTS
    if stick.wells:
        for well in stick.wells:
            add(template.NWELL, well.box)
        for box in stick.implants:
            add(template.PSD, box)
    else:
        add(template.NWELL, stick.band)
        if any(strip.kind == "pmos" for strip in stick.strips):
            add(template.PSD, (0, template.NWELL_BOTTOM, width, round(height - template.PSD_MARGIN, 3)))

    # RAILS
    half = template.RAIL_WIDTH / 2
    labels = []
    for number, level in enumerate(template.rail_heights(stick.rows)):
        labels.append(("VSS" if number % 2 == 0 else "VDD", width / 2, level))
        add(template.METAL1, (0, level - half, width, level + half))

    # METAL2
    for boxes in stick.metal2.values():
        for box in boxes:
            add(template.METAL2, box)
    for points in stick.vias.values():
        for x, y in points:
            add(template.VIA1, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    upper = [(net, *_centre(boxes[0])) for net, boxes in stick.metal2.items() if net == "VDDH"]

    # STRAPS AND PINS
    for boxes in list(stick.straps.values()) + list(stick.pins.values()):
        for box in boxes:
            add(template.METAL1, box)
    for net, boxes in stick.pins.items():
        labels.append((net, *next(point for box in boxes for point in landing_points(box, width, stick.rows))))

    # The whole Metal1 of a labelled net is pin, so that no OBS touches a pin of its own net.
    metal = regions[template.METAL1].merged()
    for net, x, y in labels:
        anchor = db.Point(round(x / template.DBU), round(y / template.DBU))
        for polygon in metal.each():
            if polygon.inside(anchor) or any(edge.contains(anchor) for edge in polygon.each_edge()):
                marks[template.METAL1_PIN].append(polygon)
        marks[template.METAL1_TEXT].append(db.Text(net, db.Trans(anchor.x, anchor.y)))
    upper_metal = regions[template.METAL2].merged()
    for net, x, y in upper:
        anchor = db.Point(round(x / template.DBU), round(y / template.DBU))
        for polygon in upper_metal.each():
            if polygon.inside(anchor):
                marks[template.METAL2_PIN].append(polygon)
        marks[template.METAL2_TEXT].append(db.Text(net, db.Trans(anchor.x, anchor.y)))

    check_side_implants(stick, regions[template.PSD])

    # WRITE
    output = db.Layout()
    output.dbu = template.DBU
    cell = output.create_cell(stick.name)
    for spec, region in regions.items():
        cell.shapes(output.layer(*spec)).insert(region.merged())
    for spec, shapes in marks.items():
        for shape in shapes:
            cell.shapes(output.layer(*spec)).insert(shape)
    cell.shapes(output.layer(*template.PR_BOUNDARY)).insert(_um(output, (0, 0, width, height)))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{stick.name}.gds"
    partial = out_dir / f".{stick.name}.gds.partial"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    output.write(str(partial), options)
    partial.replace(target)
    return target


def load_sticks(path):
    sticks = cell_list(path)
    if sticks is None or not all(isinstance(s, Stick) for s in sticks):
        raise StickError(f"{path}: CELLS must be a list of Stick diagrams")
    return sticks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the GDS of stick diagrams.")
    parser.add_argument("layouts", nargs="+", help="cells/NAME/layout.py files")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        for path in args.layouts:
            for stick in load_sticks(path):
                print(build(stick, args.out))
    except StickError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
