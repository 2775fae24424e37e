import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from keenlift import template
from keenlift.sources import cell_list
from keenlift.stick import Stick, StickError, activ_box, check, landing_points

KEPT_LAYERS = [template.ACTIV, template.GATPOLY, template.CONT, template.METAL1, template.PSD, template.NWELL]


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
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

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


def build(stick, out_dir):
    """Check the stick diagram, draw it and write OUT_DIR/NAME.gds. Nothing is written on an error."""
    check(stick)
    library = _load_pcells()
    width, height = stick.width, stick.height

    layout = db.Layout()
    layout.dbu = template.DBU
    layout.technology_name = "sg13g2"
    top = layout.create_cell(stick.name)
    regions = {spec: db.Region() for spec in KEPT_LAYERS}
    marks = {template.METAL1_PIN: [], template.METAL1_TEXT: []}

    def add(spec, box):
        regions[spec].insert(_um(layout, box))

    # DEVICES
    for strip in stick.strips:
        step = 0.38 + strip.l
        for index, gate in enumerate(strip.gates):
            device = layout.create_cell(strip.kind, "SG13_dev", {
                "w": f"{strip.w:.3f}u", "l": f"{strip.l:.3f}u", "ng": "1"})
            if device is None:
                raise StickError(f"{stick.name}: the kit's {strip.kind} PCell could not be placed")
            origin = db.Trans(round((strip.x + index * step) / template.DBU), round(strip.y / template.DBU))
            top.insert(db.CellInstArray(device.cell_index(), origin))
    top.flatten(-1, True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in regions:
            regions[(info.layer, info.datatype)].insert(top.shapes(index))
        top.shapes(index).clear()

    # RAIL STRAPS
    for strip in stick.strips:
        step = 0.38 + strip.l
        x1, y1, x2, y2 = activ_box(strip)
        for index, net in enumerate(strip.diffusions):
            left = strip.x + 0.07 + index * step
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
        joined = False
        for strip in stick.strips:
            step = 0.38 + strip.l
            x1, y1, x2, y2 = activ_box(strip)
            for index, gate in enumerate(strip.gates):
                left = strip.x + 0.34 + index * step
                if gate != contact.net or left + strip.l <= pad[0] or left >= pad[2]:
                    continue
                if y2 <= pad[1]:
                    add(template.GATPOLY, (left, y2, left + strip.l, pad[3]))
                else:
                    add(template.GATPOLY, (left, pad[1], left + strip.l, y1))
                joined = True
        if not joined:
            raise StickError(f"{stick.name}: poly contact of {contact.net} at ({contact.x}, {contact.y}) "
                             "lies over no gate of that net")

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
        if tie.net == "VSS":
            add(template.METAL1, (cover[0], 0, cover[2], cover[3]))
            implant = (max(x1 - 0.12, 0.155), max(y1 - 0.12, 0.155),
                       min(x2 + 0.12, width - 0.155), min(y2 + 0.12, height - 0.155))
            if implant[0] > x1 - 0.03 or implant[1] > y1 - 0.03 or \
                    (implant[2] - implant[0]) * (implant[3] - implant[1]) < 0.25:
                raise StickError(f"{stick.name}: substrate tie {tie.rect} leaves no room for its pSD")
            add(template.PSD, implant)
        else:
            add(template.METAL1, (cover[0], cover[1], cover[2], height))

    # WELLS AND IMPLANTS
    add(template.NWELL, (-template.NWELL_SIDE_OVERHANG, template.NWELL_BOTTOM,
                         width + template.NWELL_SIDE_OVERHANG, height))
    if any(strip.kind == "pmos" for strip in stick.strips):
        add(template.PSD, (0, template.NWELL_BOTTOM, width, height))

    # RAILS
    half = template.RAIL_WIDTH / 2
    labels = [("VSS", width / 2, 0), ("VDD", width / 2, height)]
    add(template.METAL1, (0, -half, width, half))
    add(template.METAL1, (0, height - half, width, height + half))

    # STRAPS AND PINS
    for boxes in list(stick.straps.values()) + list(stick.pins.values()):
        for box in boxes:
            add(template.METAL1, box)
    for net, boxes in stick.pins.items():
        labels.append((net, *next(point for box in boxes for point in landing_points(box, width))))

    # The whole Metal1 of a labelled net is pin, so that no OBS touches a pin of its own net.
    metal = regions[template.METAL1].merged()
    for net, x, y in labels:
        anchor = db.Point(round(x / template.DBU), round(y / template.DBU))
        for polygon in metal.each():
            if polygon.inside(anchor) or any(edge.contains(anchor) for edge in polygon.each_edge()):
                marks[template.METAL1_PIN].append(polygon)
        marks[template.METAL1_TEXT].append(db.Text(net, db.Trans(anchor.x, anchor.y)))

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
