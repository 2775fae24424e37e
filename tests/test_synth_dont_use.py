import json
import os
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

import pytest

from keenlift.liberty_reader import parse_liberty

SHIFTER = "lift_shift_mirror_1"
TAP = "lift_tap"
LIBERTY = Path("views") / "lib" / "lift_typ_0p60V_25C.lib"


# LIBERTY VARIANTS
def set_dont_use(text, wanted, source="liberty"):
    library = parse_liberty(text, source)
    lines = text.split("\n")
    removed, added = set(), set()
    for name, use in wanted.items():
        cell = library.group("cell", name)
        found = cell.attributes_named("dont_use")
        if use and not found:
            added.add(cell.line)
        if not use:
            for attribute in found:
                if lines[attribute.line - 1].strip() != f"dont_use : {attribute.value};":
                    pytest.fail(f"{source}:{attribute.line}: dont_use of {name} shares its line")
                removed.add(attribute.line)

    edited = []
    for number, line in enumerate(lines, 1):
        if number not in removed:
            edited.append(line)
        if number in added:
            edited.append("    dont_use : true;")
    return "\n".join(edited)


def with_stand_ins(text, cases):
    end = text.rindex("}")
    return text[:end] + (cases / "stand_in_cells.lib").read_text() + text[end:]


def cell_names(text):
    return [cell.args[0] for cell in parse_liberty(text).groups("cell")]


# MAPPING
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def map_design(liberty, design, folder):
    netlist = folder / "mapped.json"
    script = "; ".join([f"read_liberty -lib {liberty}", f"read_verilog {design}", "synth -top top",
                        f"dfflibmap -liberty {liberty}", "insbuf", f"abc -liberty {liberty}", "opt_clean",
                        f"write_json {netlist}"])

    # ABC can hang under a long TMPDIR, so it gets a short one of its own.
    scratch = tempfile.mkdtemp(prefix="abc", dir="/tmp")
    try:
        result = subprocess.run([tool("yosys"), "-q", "-p", script], cwd=folder, capture_output=True, text=True,
                                timeout=300, env={**os.environ, "TMPDIR": scratch})
    except subprocess.TimeoutExpired:
        pytest.fail("yosys did not finish in 300 s")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if result.returncode != 0 or not netlist.exists():
        pytest.fail(f"yosys failed ({result.returncode}):\n{result.stdout[-3000:]}{result.stderr[-3000:]}")

    modules = json.loads(netlist.read_text())["modules"]
    if "top" not in modules:
        pytest.fail("the mapped netlist holds no module top")
    return Counter(cell["type"] for cell in modules["top"]["cells"].values())


def mapped(text, cases, folder):
    liberty = folder / "mapped.lib"
    liberty.write_text(with_stand_ins(text, cases))
    cells = map_design(liberty, cases / "synth_buffer.v", folder)
    unknown = sorted(set(cells) - set(cell_names(liberty.read_text())))
    assert not unknown, f"cells outside the Liberty: {unknown}"
    assert sum(cells.values()) == 2, cells
    return cells


@pytest.fixture
def liberty_text(root):
    path = root / LIBERTY
    if not path.exists():
        pytest.fail(f"{path} is missing")
    return path.read_text()


# HAZARD
def test_shifter_is_taken_as_a_buffer_without_dont_use(liberty_text, cases, tmp_path):
    wanted = {name: name != SHIFTER for name in cell_names(liberty_text)}
    cells = mapped(set_dont_use(liberty_text, wanted), cases, tmp_path)
    assert cells[SHIFTER] == 1, cells


# LIBERTY
def test_committed_liberty_keeps_shifter_and_tap_out(liberty_text, cases, tmp_path):
    cells = mapped(liberty_text, cases, tmp_path)
    assert SHIFTER not in cells and TAP not in cells, cells


def test_dont_use_keeps_shifter_out(liberty_text, cases, tmp_path):
    cells = mapped(set_dont_use(liberty_text, {SHIFTER: True}), cases, tmp_path)
    assert SHIFTER not in cells and TAP not in cells, cells


# FAILURES
def test_dont_use_edits():
    text = "library (l) {\n  cell (a) {\n    dont_use : true;\n  }\n  cell (b) {\n  }\n}\n"
    assert set_dont_use(text, {"a": False, "b": True}) == (
        "library (l) {\n  cell (a) {\n  }\n  cell (b) {\n    dont_use : true;\n  }\n}\n")
    assert set_dont_use(text, {"a": True, "b": False}) == text
    with pytest.raises(pytest.fail.Exception, match="shares its line"):
        set_dont_use("library (l) {\n  cell (a) { dont_use : true; }\n}\n", {"a": False})


def test_missing_and_garbled_liberty_fail(cases, tmp_path):
    with pytest.raises(pytest.fail.Exception, match="yosys failed"):
        map_design(tmp_path / "nokit.lib", cases / "synth_buffer.v", tmp_path)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((cases / "missing_brace.lib").read_text())
    with pytest.raises(pytest.fail.Exception, match="yosys failed"):
        map_design(garbled, cases / "synth_buffer.v", tmp_path)


def test_missing_tool_fails():
    with pytest.raises(pytest.fail.Exception, match="nokit-yosys is not on PATH"):
        tool("nokit-yosys")
