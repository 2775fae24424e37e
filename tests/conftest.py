import math
import os
import re
from pathlib import Path

import pytest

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
