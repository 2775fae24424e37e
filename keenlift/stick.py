from dataclasses import dataclass, field

from keenlift import template

KINDS = ("nmos", "pmos")
RAIL_NETS = {"nmos": "VSS", "pmos": "VDD"}


class StickError(ValueError):
    pass


@dataclass
class Strip:
    """One diffusion strip: nets alternate diffusion, gate, diffusion, ..."""

    kind: str
    x: float  # left edge of Activ
    y: float  # bottom edge of Activ
    w: float
    nets: list
    l: float = 0.13

    @property
    def gates(self):
        return self.nets[1::2]

    @property
    def diffusions(self):
        return self.nets[0::2]


@dataclass
class PolyContact:
    net: str
    x: float  # contact centre
    y: float


@dataclass
class Tie:
    net: str  # VDD ties the NWell, VSS the substrate
    rect: tuple  # Activ box


@dataclass
class Stick:
    name: str
    sites: int
    strips: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    straps: dict = field(default_factory=dict)  # net -> Metal1 boxes
    pins: dict = field(default_factory=dict)  # net -> Metal1 boxes, drawn and marked as pin

    @property
    def width(self):
        return round(self.sites * template.SITE_WIDTH, 3)

    @property
    def height(self):
        return template.ROW_HEIGHT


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
    gates = len(strip.gates)
    length = 0.68 + strip.l + (gates - 1) * (0.38 + strip.l)
    return strip.x, strip.y, round(strip.x + length, 3), round(strip.y + strip.w, 3)


def landing_points(box, width):
    """Via1 landing points (column, track) that a Metal1 box covers with enclosure."""
    x1, y1, x2, y2 = box
    points = []
    for x in template.columns(width):
        for y in template.signal_tracks():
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
    width, height = stick.width, stick.height
    nwell = template.NWELL_BOTTOM

    # DEVICES
    for index, strip in enumerate(stick.strips):
        what = f"{stick.name}: strip {index}"
        if not isinstance(strip, Strip):
            raise StickError(f"{what}: not a Strip: {strip!r}")
        if strip.kind not in KINDS:
            raise StickError(f"{what}: kind {strip.kind!r} is not one of {KINDS}")
        for name in ("x", "y", "w", "l"):
            _number(getattr(strip, name), f"{what}.{name}")
        if not isinstance(strip.nets, (list, tuple)) or len(strip.nets) < 3 or len(strip.nets) % 2 == 0:
            raise StickError(f"{what}: nets must alternate diffusion and gate, starting and ending on diffusion")
        for net in strip.nets:
            _net(net, what)
        if strip.w < 0.15 or strip.l < 0.13:
            raise StickError(f"{what}: w {strip.w} or l {strip.l} below the device minimum")
        x1, y1, x2, y2 = activ_box(strip)
        # The PCell draws NWell 0.31 um around a PMOS, which must stay inside the band's side overhang.
        if strip.kind == "nmos":
            low, high, side = 0.105, nwell - 0.31, 0.105
        else:
            low, high, side = nwell + 0.31, height - 0.30, round(0.31 - template.NWELL_SIDE_OVERHANG, 3)
        if x1 < side - 1e-9 or x2 > width - side + 1e-9 or y1 < low - 1e-9 or y2 > high + 1e-9:
            raise StickError(
                f"{what}: {strip.kind} Activ ({x1}, {y1}, {x2}, {y2}) lies outside its row region "
                f"x {side}..{width - side:.3f}, y {low:.3f}..{high:.3f}")

    for index, contact in enumerate(stick.poly):
        what = f"{stick.name}: poly contact {index}"
        if not isinstance(contact, PolyContact):
            raise StickError(f"{what}: not a PolyContact: {contact!r}")
        _net(contact.net, what)
        x, y = _number(contact.x, what), _number(contact.y, what)
        if not (0.25 <= x <= width - 0.25 and 0.25 <= y <= height - 0.25):
            raise StickError(f"{what}: ({x}, {y}) lies outside the cell")

    for index, tie in enumerate(stick.ties):
        what = f"{stick.name}: tie {index}"
        if not isinstance(tie, Tie) or tie.net not in ("VDD", "VSS"):
            raise StickError(f"{what}: a tie goes to VDD or VSS, got {tie!r}")
        x1, y1, x2, y2 = _box(tie.rect, what)
        if x1 < 0.105 or x2 > width - 0.105 or y1 < 0.105 or y2 > height - 0.105:
            raise StickError(f"{what}: Activ {tie.rect} lies outside the cell")

    # METAL
    for group in ("straps", "pins"):
        shapes = getattr(stick, group)
        if not isinstance(shapes, dict):
            raise StickError(f"{stick.name}: {group} must map nets to boxes")
        for net, boxes in shapes.items():
            _net(net, f"{stick.name}: {group}")
            if not isinstance(boxes, (list, tuple)) or not boxes:
                raise StickError(f"{stick.name}: {group} of {net} must be a list of boxes")
            for box in boxes:
                x1, y1, x2, y2 = _box(box, f"{stick.name}: {group} of {net}")
                if x1 < 0.09 - 1e-9 or x2 > width - 0.09 + 1e-9 or y1 < 0 or y2 > height:
                    raise StickError(f"{stick.name}: {group} box {box} of {net} reaches the cell edge")

    for net, boxes in stick.pins.items():
        if net in ("VDD", "VSS"):
            raise StickError(f"{stick.name}: the rails are drawn by the template, not as pins of the stick")
        if not any(landing_points(box, width) for box in boxes):
            raise StickError(f"{stick.name}: pin {net} covers no Via1 landing on the track grid")


def column_box(strip, index):
    """Metal1 of the contacted diffusion INDEX of a strip, as the kit's PCell draws it."""
    left = round(strip.x + 0.07 + index * (0.38 + strip.l), 3)
    return left, strip.y, round(left + 0.16, 3), round(strip.y + strip.w, 3)
