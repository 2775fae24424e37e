from dataclasses import dataclass, field

from keenlift import template

KINDS = ("nmos", "pmos")
RAIL_NETS = {"nmos": "VSS", "pmos": "VDD"}
TIE_NETS = ("VDD", "VSS", "VDDH")
DOGBONE_WIDTH = 0.30  # the PCell widens a narrower device to this at its contacts
MIXED_SHARED = 0.41  # between gates of two widths, so that the narrow gate's end cap keeps Gat.d


class StickError(ValueError):
    pass


@dataclass
class Strip:
    """One diffusion strip: nets alternate diffusion, gate, diffusion, ...

    A rotated strip runs upwards, with its gates across the cell.
    """

    kind: str
    x: float  # left edge of Activ
    y: float  # bottom edge of Activ
    w: float  # or one width per gate
    nets: list
    l: float = 0.13  # or one length per gate
    rotated: bool = False
    bare: tuple = ()  # indices of inner diffusions drawn without contacts, such as a series node
    flipped: bool = False  # a narrower gate sits at the left (rotated) or top edge instead

    @property
    def gates(self):
        return self.nets[1::2]

    @property
    def diffusions(self):
        return self.nets[0::2]

    @property
    def widths(self):
        if isinstance(self.w, (tuple, list)):
            return tuple(self.w)
        return (self.w,) * len(self.gates)

    @property
    def span(self):
        """Activ extent across the strip."""
        return max(max(self.widths), DOGBONE_WIDTH)

    @property
    def end(self):
        """Contacted diffusion at either end, up to the gate."""
        return 0.37 if min(self.widths) < DOGBONE_WIDTH else 0.34

    @property
    def lengths(self):
        if isinstance(self.l, (tuple, list)):
            return tuple(self.l)
        return (self.l,) * len(self.gates)

    @property
    def shared(self):
        """Diffusion between two gates."""
        return round(2 * self.end - DOGBONE_WIDTH, 3)

    def junction(self, index):
        """Diffusion between gate INDEX - 1 and gate INDEX, or after the last gate."""
        widths = self.widths
        if 0 < index < len(widths) and widths[index - 1] != widths[index]:
            return MIXED_SHARED
        return self.shared

    def offset(self, index):
        """Start of device INDEX along the strip; INDEX equal to the gate count gives the last diffusion."""
        return round(sum(self.lengths[k] + self.junction(k + 1) for k in range(index)), 3)

    @property
    def length(self):
        return round(self.offset(len(self.gates)) - self.shared + 2 * self.end, 3)

    def across(self, index):
        """Extent of device INDEX across the strip, measured from x (rotated) or y."""
        extent = max(self.widths[index], DOGBONE_WIDTH)
        low = self.rotated == self.flipped
        return (0.0, extent) if low else (round(self.span - extent, 3), self.span)

    def box(self, along, across):
        """A box given in the strip's own frame, in cell coordinates."""
        (a1, a2), (c1, c2) = along, across
        if self.rotated:
            return (round(self.x + c1, 3), round(self.y + a1, 3), round(self.x + c2, 3), round(self.y + a2, 3))
        return (round(self.x + a1, 3), round(self.y + c1, 3), round(self.x + a2, 3), round(self.y + c2, 3))

    def gate_box(self, index):
        start = self.end + self.offset(index)
        return self.box((start, start + self.lengths[index]), self.across(index))


@dataclass
class Well:
    net: str  # VDD for a piece of the row band, VDDH for an island
    box: tuple


@dataclass
class PolyContact:
    net: str
    x: float  # contact centre
    y: float
    on_wire: bool = False  # sits on a drawn poly wire instead of beside a gate


@dataclass
class Tie:
    net: str  # VDD or VDDH ties an NWell, VSS the substrate
    rect: tuple  # Activ box
    rail: bool = True  # strapped to the nearest rail of its net


@dataclass
class Stick:
    name: str
    sites: int
    strips: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    straps: dict = field(default_factory=dict)  # net -> Metal1 boxes
    pins: dict = field(default_factory=dict)  # net -> Metal1 boxes, drawn and marked as pin
    rows: int = 1
    wells: list = field(default_factory=list)  # Well pieces; none means the row's own band
    poly_wires: list = field(default_factory=list)  # GatPoly boxes
    implants: list = field(default_factory=list)  # pSD boxes over PMOS of the wells
    metal2: dict = field(default_factory=dict)  # net -> Metal2 boxes; only VDDH is a pin there
    vias: dict = field(default_factory=dict)  # net -> Via1 centres

    @property
    def width(self):
        return round(self.sites * template.SITE_WIDTH, 3)

    @property
    def height(self):
        return round(self.rows * template.ROW_HEIGHT, 3)

    @property
    def band(self):
        """NWell band that the template draws in a row cell."""
        overhang = template.NWELL_SIDE_OVERHANG
        return (-overhang, template.NWELL_BOTTOM, round(self.width + overhang, 3), self.height)

    def rails(self, net):
        """Heights of the rails of a net."""
        heights = template.rail_heights(self.rows)
        return heights[0::2] if net == "VSS" else heights[1::2]


# CHECKS

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StickError(f"{what}: expected a number, got {value!r}")
    return float(value)


def _box(value, what):
    if not isinstance(value, (tuple, list)) or len(value) != 4:
        raise StickError(f"{what}: expected a box (x1, y1, x2, y2), got {value!r}")
    x1, y1, x2, y2 = (_number(v, what) for v in value)
    if x2 <= x1 or y2 <= y1:
        raise StickError(f"{what}: empty or inverted box {value!r}")
    return x1, y1, x2, y2


def _net(value, what):
    if not isinstance(value, str) or not value or not value.replace("_", "").isalnum():
        raise StickError(f"{what}: bad net name {value!r}")
    return value


def activ_box(strip):
    return strip.box((0.0, strip.length), (0.0, strip.span))


def inside(box, outer, margin=0.0):
    x1, y1, x2, y2 = box
    a1, b1, a2, b2 = outer
    return x1 >= a1 + margin - 1e-9 and y1 >= b1 + margin - 1e-9 and \
        x2 <= a2 - margin + 1e-9 and y2 <= b2 - margin + 1e-9


def apart(box, other, margin):
    x1, y1, x2, y2 = box
    a1, b1, a2, b2 = other
    return x2 + margin <= a1 + 1e-9 or a2 + margin <= x1 + 1e-9 or \
        y2 + margin <= b1 + 1e-9 or b2 + margin <= y1 + 1e-9


def landing_points(box, width, rows=1):
    """Via1 landing points (column, track) that a Metal1 box covers with enclosure."""
    x1, y1, x2, y2 = box
    points = []
    for x in template.columns(width):
        for y in template.signal_tracks(rows):
            # Via1 0.19 um, 0.01 um side and 0.05 um end enclosure in either direction
            for half_x, half_y in ((0.105, 0.145), (0.145, 0.105)):
                if x1 <= x - half_x + 1e-9 and x + half_x <= x2 + 1e-9 and \
                        y1 <= y - half_y + 1e-9 and y + half_y <= y2 + 1e-9:
                    points.append((x, y))
                    break
    return points


def check(stick):
    """Raise StickError on garbled data, a device outside its row or a pin off the grid."""
    if not isinstance(stick, Stick):
        raise StickError(f"not a stick diagram: {stick!r}")
    if not isinstance(stick.name, str) or not stick.name.startswith("lift_"):
        raise StickError(f"cell name {stick.name!r} must start with lift_")
    if not isinstance(stick.sites, int) or isinstance(stick.sites, bool) or stick.sites < 1:
        raise StickError(f"{stick.name}: sites must be a positive whole number, got {stick.sites!r}")
    if stick.rows not in (1, 2):
        raise StickError(f"{stick.name}: rows must be 1 or 2, got {stick.rows!r}")
    width, height = stick.width, stick.height
    cell = (0.0, 0.0, width, height)
    nwell = template.NWELL_BOTTOM

    # WELLS
    if stick.rows == 2 and not stick.wells:
        raise StickError(f"{stick.name}: a double-height cell draws its wells as pieces")
    for index, well in enumerate(stick.wells):
        what = f"{stick.name}: well {index}"
        if not isinstance(well, Well) or well.net not in ("VDD", "VDDH"):
            raise StickError(f"{what}: a well piece is on VDD or VDDH, got {well!r}")
        x1, y1, x2, y2 = _box(well.box, what)
        if x2 - x1 < 0.62 - 1e-9 or y2 - y1 < 0.62 - 1e-9:
            raise StickError(f"{what}: {well.box} is narrower than NW.a (0.62 um)")
    for first, second in ((a, b) for n, a in enumerate(stick.wells) for b in stick.wells[n + 1:]):
        if first.net != second.net and not apart(first.box, second.box, 1.80):
            raise StickError(f"{stick.name}: wells {first.box} and {second.box} on {first.net} and "
                             f"{second.net} lie closer than NW.b1 (1.80 um)")
    for well in stick.wells:
        if well.net == "VDDH":
            x1, y1, x2, y2 = well.box
            if x1 < 1.87 - 1e-9 or x2 > width - 1.87 + 1e-9:
                raise StickError(f"{stick.name}: island {well.box} lies within 1.87 um of a side edge "
                                 f"(NW.b1 to a neighbour's band)")
            if y1 < 0.94 - 1e-9 or y2 > height - 0.94 + 1e-9:
                raise StickError(f"{stick.name}: island {well.box} lies within 0.94 um of the top or bottom edge "
                                 f"(NW.b1 to a stacked island)")

    # DEVICES
    for index, strip in enumerate(stick.strips):
        what = f"{stick.name}: strip {index}"
        if not isinstance(strip, Strip):
            raise StickError(f"{what}: not a Strip: {strip!r}")
        if strip.kind not in KINDS:
            raise StickError(f"{what}: kind {strip.kind!r} is not one of {KINDS}")
        for name in ("x", "y"):
            _number(getattr(strip, name), f"{what}.{name}")
        if not isinstance(strip.nets, (list, tuple)) or len(strip.nets) < 3 or len(strip.nets) % 2 == 0:
            raise StickError(f"{what}: nets must alternate diffusion and gate, starting and ending on diffusion")
        for net in strip.nets:
            _net(net, what)
        if isinstance(strip.l, (tuple, list)) and len(strip.l) != len(strip.gates):
            raise StickError(f"{what}: {len(strip.l)} gate lengths for {len(strip.gates)} gates")
        if isinstance(strip.w, (tuple, list)) and len(strip.w) != len(strip.gates):
            raise StickError(f"{what}: {len(strip.w)} gate widths for {len(strip.gates)} gates")
        for length in strip.lengths:
            _number(length, f"{what}.l")
        for size in strip.widths:
            _number(size, f"{what}.w")
        if min(strip.widths) < 0.15:
            raise StickError(f"{what}: w {strip.w} um is below the device minimum of Act.a (0.15 um)")
        if len(set(strip.widths)) > 1 and min(strip.widths) < DOGBONE_WIDTH:
            raise StickError(f"{what}: a strip of several widths cannot hold a device narrower than "
                             f"{DOGBONE_WIDTH} um, whose PCell draws a dogbone")
        if min(strip.lengths) < 0.13:
            raise StickError(f"{what}: l {strip.l} um is below the device minimum of Gat.a (0.13 um)")
        if not isinstance(strip.bare, (tuple, list)):
            raise StickError(f"{what}: bare must list diffusion indices, got {strip.bare!r}")
        for index in strip.bare:
            if isinstance(index, bool) or not isinstance(index, int) or not 0 < index < len(strip.diffusions) - 1:
                raise StickError(f"{what}: bare diffusion {index!r} is not an inner diffusion of the strip")
            if strip.diffusions[index] in RAIL_NETS.values():
                raise StickError(f"{what}: bare diffusion {index} is on the rail net {strip.diffusions[index]}")
        if strip.rotated and not stick.wells:
            raise StickError(f"{what}: rotated devices are drawn in cells with well pieces only")
        box = activ_box(strip)
        if stick.wells:
            _placed_in_pieces(stick, strip, box, what)
        else:
            # The PCell draws NWell 0.31 um around a PMOS, which must stay inside the band's side overhang.
            x1, y1, x2, y2 = box
            if strip.kind == "nmos":
                low, high, side = 0.105, nwell - 0.31, 0.105
            else:
                low, high, side = nwell + 0.31, height - 0.30, round(0.31 - template.NWELL_SIDE_OVERHANG, 3)
            if x1 < side - 1e-9 or x2 > width - side + 1e-9 or y1 < low - 1e-9 or y2 > high + 1e-9:
                raise StickError(
                    f"{what}: {strip.kind} Activ ({x1}, {y1}, {x2}, {y2}) lies outside its row region "
                    f"x {side}..{width - side:.3f}, y {low:.3f}..{high:.3f}")
        poly = gate_poly_box(strip)
        if not inside(poly, cell, 0.09):
            raise StickError(f"{what}: GatPoly {poly} of the gates lies within 0.09 um of the cell edge "
                             f"(half of Gat.b)")

    for index, contact in enumerate(stick.poly):
        what = f"{stick.name}: poly contact {index}"
        if not isinstance(contact, PolyContact):
            raise StickError(f"{what}: not a PolyContact: {contact!r}")
        _net(contact.net, what)
        x, y = _number(contact.x, what), _number(contact.y, what)
        if not inside((x, y, x, y), cell, 0.25):
            raise StickError(f"{what}: ({x}, {y}) lies within 0.25 um of the cell edge")

    # A row cell has the template's band, a cell with well pieces faces its neighbours' bands.
    wells = stick.wells or [Well("VDD", stick.band)]
    neighbours = neighbour_bands(stick) if stick.wells else []
    for index, tie in enumerate(stick.ties):
        what = f"{stick.name}: tie {index}"
        if not isinstance(tie, Tie) or tie.net not in TIE_NETS:
            raise StickError(f"{what}: a tie goes to one of {', '.join(TIE_NETS)}, got {tie!r}")
        x1, y1, x2, y2 = _box(tie.rect, what)
        if not inside(tie.rect, cell, 0.105):
            raise StickError(f"{what}: Activ {tie.rect} lies within 0.105 um of the cell edge (half of Act.b)")
        if x2 - x1 < 0.30 - 1e-9 or y2 - y1 < 0.30 - 1e-9:
            raise StickError(f"{what}: Activ {tie.rect} is narrower than 0.30 um and cannot hold its 0.16 um "
                             f"contact with Cnt.c (0.07 um)")
        if tie.net == "VDDH" and tie.rail:
            raise StickError(f"{what}: VDDH has no rail to strap a tie to")
        if tie.net != "VSS":
            if not any(well.net == tie.net and inside(tie.rect, well.box, 0.24) for well in wells):
                raise StickError(f"{what}: a {tie.net} tie must lie 0.24 um inside an NWell of {tie.net} (NW.e)")
            continue
        for other in [well.box for well in wells] + neighbours:
            if not apart(tie.rect, other, 0.24):
                raise StickError(f"{what}: a substrate tie must keep 0.24 um from the NWell {other} (NW.f)")

    # METAL
    for group in ("straps", "pins", "metal2"):
        side, rule = (0.105, "M2.b") if group == "metal2" else (0.09, "M1.b")
        shapes = getattr(stick, group)
        if not isinstance(shapes, dict):
            raise StickError(f"{stick.name}: {group} must map nets to boxes")
        for net, boxes in shapes.items():
            _net(net, f"{stick.name}: {group}")
            if not isinstance(boxes, (list, tuple)) or not boxes:
                raise StickError(f"{stick.name}: {group} of {net} must be a list of boxes")
            for box in boxes:
                x1, y1, x2, y2 = _box(box, f"{stick.name}: {group} of {net}")
                if x1 < side - 1e-9 or x2 > width - side + 1e-9:
                    raise StickError(f"{stick.name}: {group} box {box} of {net} lies within {side} um of a side "
                                     f"edge (half of {rule})")
                if y1 < 0 or y2 > height:
                    raise StickError(f"{stick.name}: {group} box {box} of {net} lies outside the cell")
    for box in list(stick.poly_wires) + list(stick.implants):
        _box(box, f"{stick.name}: poly wire or implant")
    if not isinstance(stick.vias, dict):
        raise StickError(f"{stick.name}: vias must map nets to centres")
    for net, points in stick.vias.items():
        if net not in stick.metal2:
            raise StickError(f"{stick.name}: Via1 of {net} has no Metal2 of that net")
        for point in points:
            if not isinstance(point, (tuple, list)) or len(point) != 2:
                raise StickError(f"{stick.name}: Via1 centre {point!r} of {net} is not a point")
            x, y = (_number(value, f"{stick.name}: Via1 of {net}") for value in point)
            if not any(inside((x - 0.145, y - 0.145, x + 0.145, y + 0.145), box) or
                       inside((x - 0.1, y - 0.145, x + 0.1, y + 0.145), box) for box in stick.metal2[net]):
                raise StickError(f"{stick.name}: Via1 at ({x}, {y}) lies outside the Metal2 of {net}")

    for net, boxes in stick.pins.items():
        if net in ("VDD", "VSS"):
            raise StickError(f"{stick.name}: the rails are drawn by the template, not as pins of the stick")
        if not any(landing_points(box, width, stick.rows) for box in boxes):
            raise StickError(f"{stick.name}: pin {net} covers no Via1 landing on the track grid")


def _placed_in_pieces(stick, strip, box, what):
    """A device of a cell with well pieces: PMOS inside a piece, NMOS clear of every NWell."""
    width, height = stick.width, stick.height
    if strip.kind == "pmos":
        if not any(inside(box, well.box, 0.31) for well in stick.wells):
            raise StickError(f"{what}: pmos Activ {box} lies less than 0.31 um inside every well piece")
        return
    if not inside(box, (0.105, 0.105, width - 0.105, height - 0.105)):
        raise StickError(f"{what}: nmos Activ {box} lies outside the cell's 0.105 um margin")
    for other in [well.box for well in stick.wells] + neighbour_bands(stick):
        if not apart(box, other, 0.31):
            raise StickError(f"{what}: nmos Activ {box} lies within 0.31 um of the NWell {other}")


def neighbour_bands(stick):
    """Overhangs of the bands of row cells abutting either side edge of a cell with well pieces."""
    width, height = stick.width, stick.height

    # A single-row neighbour's band runs to the top of the row; a double row's bands meet
    # at the shared VDD rail and end NWELL_BOTTOM below the top.
    top = height if stick.rows == 1 else round(height - template.NWELL_BOTTOM, 3)
    band = (template.NWELL_BOTTOM, top)
    overhang = template.NWELL_SIDE_OVERHANG
    return [(-overhang, band[0], overhang, band[1]),
            (round(width - overhang, 3), band[0], round(width + overhang, 3), band[1])]


def gate_poly_box(strip):
    """GatPoly of the gates of a strip, with the PCell's end caps of 0.18 um past the channel."""
    boxes = []
    for index, width in enumerate(strip.widths):
        low, high = strip.across(index)
        margin = (high - low - width) / 2  # a dogbone's channel is narrower than its Activ
        start = strip.end + strip.offset(index)
        boxes.append(strip.box((start, start + strip.lengths[index]), (low + margin - 0.18, high - margin + 0.18)))
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def column_box(strip, index):
    """Metal1 of the contacted diffusion INDEX of a strip, as the kit's PCell draws it.

    Where two gates of different widths share a diffusion, the wider device's contacts are
    the ones drawn.
    """
    widths = strip.widths
    device = min(index, len(widths) - 1)
    start = 0.07 + strip.offset(index)
    if 0 < index < len(widths) and widths[index - 1] > widths[index]:
        device = index - 1
        start = strip.offset(device) + strip.end + strip.lengths[device] + 0.11
    low, high = strip.across(device)
    across = (low + 0.02, low + 0.28) if widths[device] < DOGBONE_WIDTH else (low, low + widths[device])
    return strip.box((round(start, 3), round(start + 0.16, 3)), across)
