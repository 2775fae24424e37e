from dataclasses import dataclass

NAME = "lift_shift_mirror_1"
PORTS = ("A", "X", "VDD", "VDDH", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # n or p
    drain: str
    gate: str
    source: str
    body: str


# TOPOLOGY
# Device names follow Fig. 2 and Table 1 of the paper. The paper's nodes A and B are
# NODE_A and NODE_B here, because A is the input pin.
DEVICES = (
    Device("mn5", "n", "IN_NOT", "A", "VSS", "VSS"),  # input inverter
    Device("mp6", "p", "IN_NOT", "A", "VDD", "VDD"),
    Device("mp1", "p", "P", "P", "VDDH", "VDDH"),  # mirror input
    Device("mp3", "p", "NODE_B", "NODE_A", "P", "VDDH"),  # feedback
    Device("mn1", "n", "NODE_B", "A", "VSS", "VSS"),
    Device("mp2", "p", "NODE_A", "P", "VDDH", "VDDH"),  # mirror output
    Device("mn2", "n", "NODE_A", "IN_NOT", "VSS", "VSS"),
    Device("mn3", "n", "ZB", "NODE_A", "VSS", "VSS"),  # second stage
    Device("mn4", "n", "Z", "NODE_B", "VSS", "VSS"),
    Device("mp4", "p", "ZB", "Z", "VDDH", "VDDH"),
    Device("mp5", "p", "Z", "ZB", "VDDH", "VDDH"),
    Device("mn6", "n", "X", "ZB", "VSS", "VSS"),  # output inverter
    Device("mp7", "p", "X", "ZB", "VDDH", "VDDH"),
)

# SIZES
# Width and length in nm, from cells/shift_mirror/sizing.py; the reasons are in doc/shifter.rst.
SIZES = {
    "mn5": (300, 500),
    "mp6": (1000, 300),
    "mp1": (1000, 2000),
    "mp3": (500, 130),
    "mn1": (1000, 300),
    "mp2": (2000, 2000),
    "mn2": (1000, 300),
    "mn3": (500, 300),
    "mn4": (500, 300),
    "mp4": (150, 1000),
    "mp5": (150, 1000),
    "mn6": (500, 130),
    "mp7": (800, 130),
}

def microns(nm):
    return f"{nm / 1000:g}u"


def subcircuit(sizes=SIZES, name=NAME):
    """The schematic as SPICE text with the given sizes, for the sizing runs."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device in DEVICES:
        width, length = sizes[device.name]
        model = "sg13_lv_nmos" if device.kind == "n" else "sg13_lv_pmos"
        lines.append(
            f"x{device.name} {device.drain} {device.gate} {device.source} {device.body} {model} "
            f"w={microns(width)} l={microns(length)} ng=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
