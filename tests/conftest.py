import math
import os
import re
from pathlib import Path

import pytest

from keenlift.celltable import number, power_scale
from keenlift.characterise import pdk_files, read_corners, spiceinit
from keenlift.liberty_reader import read_liberty
from keenlift.ngspice import SimulationError, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def kit_liberty():
    path = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / "sg13g2_stdcell_typ_1p20V_25C.lib")
    if not path.exists():
        pytest.fail(f"the kit Liberty {path} is missing")
    return path


def batch(folder, deck, name="check"):
    """Run one deck in batch mode and return its output; any ngspice error fails the test."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        output = run_deck(folder, name, deck)
    except SimulationError as error:
        pytest.fail(str(error))
    if re.search(r"error|aborted", output, re.IGNORECASE):
        pytest.fail(f"ngspice failed:\n{output[-2000:]}")
    return output


def built_views(root, cell):
    """The extracted netlist of a cell and the folder of built Liberty files."""
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    libraries = root / "build" / "views" / "lib"
    if not netlist.is_file() or not list(libraries.glob("*.lib")):
        pytest.fail("extracted netlist or Liberty missing; run make first")
    return netlist, libraries


# DECK FIGURES
# Echoed figures read "name = value"; meas pads the name and adds "at=", "from=" and the like.
# The value is taken from its own line only, so an empty one is not filled from the next.
FIGURE = re.compile(r"^(\w+)[ \t]*=[ \t]*(\S*)", re.MULTILINE)


def printed_figures(output):
    """Every value that a deck printed, as text, by lower-case name."""
    printed = {}
    for name, value in FIGURE.findall(output):
        printed.setdefault(name.lower(), []).append(value)
    return printed


def figure(printed, name):
    """The one finite number printed for a name; a missing, repeated or garbled one fails."""
    values = printed.get(name, [])
    if len(values) != 1:
        pytest.fail(f"the deck printed {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        pytest.fail(f"the deck printed {name} = {values[0]!r}")
    if not math.isfinite(value):
        pytest.fail(f"the deck printed {name} = {values[0]!r}")
    return value


def read_figures(output, names):
    printed = printed_figures(output)
    return {name: figure(printed, name) for name in names}


# KIT COMPARISON BENCHES

def locked_corner(name):
    corners = {entry.name: entry for entry in read_corners(ROOT / "signoff" / "lift.limits.toml")}
    return corners[name]


def models(folder, corner):
    """Model and temperature lines for a deck run in the folder, which gets its .spiceinit."""
    library, osdi = pdk_files()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    return [f".lib {library} mos_{corner.process}", f".temp {corner.temp:g}"]


def bench_deck(deck, cells, vdd, header=()):
    """A bench deck as signoff runs it, with the cells, models and vdd put after its title."""
    lines = deck.read_text().splitlines()
    return "\n".join([lines[0], *header, f".param vdd={vdd}", cells, *lines[1:]]) + "\n"


def kit_cell(name):
    # The kit's schematic netlist is used where signoff extracts the kit GDS, so the kit
    # figures here are not those of `signoff sim`. Leakage differs most. At the slow corner
    # the nand2's leakage ratio is 0.307 against the schematic and 0.403 extracted.
    path = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "spice" / "sg13g2_stdcell.spice")
    if not path.is_file():
        pytest.fail(f"the kit netlist {path} is missing")
    found = re.search(rf"^\.subckt {name} .*?^\.ends\b", path.read_text(), re.S | re.M | re.I)
    if found is None:
        pytest.fail(f"{path} holds no {name}")
    return found.group() + "\n"


def liberty_leakage(path, cell, states):
    """Mean of a cell's leakage_power values, in pW, which must be given for exactly the states."""
    library = read_liberty(path)
    groups = library.group("cell", cell).groups("leakage_power")
    assert sorted(group.attribute("when") for group in groups) == sorted(states)
    values = [number(group, "value") for group in groups]
    return sum(values) / len(values) * power_scale(library)


def stand_in(name, ports, delays, low="0", high="v(vdd)"):
    """A NAND of the pins in `delays`, or an inverter for one pin. `delays` maps each pin to
    (fall, rise) in ps, the time from the pin's VDD/2 crossing to the output's while the other
    pins are held high.

    Two matched lines delay each pin. The pin pulls down through the later line on its slower
    edge and the earlier one on its faster edge, so it takes AND of the two copies when the fall
    is slower and OR otherwise. The supply draws 1 nA, because a cell that draws nothing leaves
    the energy and leakage ratios dividing by zero, which ngspice reports as an error.
    """
    step = "(0.5 + 0.5*tanh((v({node}) - v(vdd)/2)/0.01))"
    lines = [f".subckt {name} {ports}"]
    pull_downs = []
    for pin, (fall, rise) in delays.items():
        lines += [f"t{pin}_fall {pin} vss {pin}_fall vss z0=50 td={fall}p",
                  f"r{pin}_fall {pin}_fall vss 50",
                  f"t{pin}_rise {pin} vss {pin}_rise vss z0=50 td={rise}p",
                  f"r{pin}_rise {pin}_rise vss 50"]
        fall_step, rise_step = step.format(node=f"{pin}_fall"), step.format(node=f"{pin}_rise")
        if fall >= rise:
            pull_downs.append(f"{fall_step}*{rise_step}")
        else:
            pull_downs.append(f"(1 - (1 - {fall_step})*(1 - {rise_step}))")
    state = f"(1 - {'*'.join(pull_downs)})"
    lines += [f"by y vss v = {low} + ({high} - {low})*{state}", "bsupply vdd vss i = 1n", ".ends"]
    return "\n".join(lines) + "\n"
