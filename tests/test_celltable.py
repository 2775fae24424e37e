import shutil
import subprocess
import sys

import pytest

from keenlift.celltable import (BEGIN, END, TableError, block, capacitance_scale, leakage, main, power_scale,
                                replace_block, sites, table)
from keenlift.liberty_reader import LibertyError, parse_liberty


@pytest.fixture
def tables(cases):
    return cases / "celltable"


def rows(text):
    return {line.split(" | ")[0].strip("| "): line.strip("|\n ").split(" | ") for line in text.splitlines()[2:]}


def cell_with(leakage_groups):
    text = ("library (t) {\n cell (c) {\n  area : 1;\n"
            + "".join(f"  leakage_power () {{\n{body}  }}\n" for body in leakage_groups)
            + " }\n}\n")
    return parse_liberty(text).group("cell", "c")


def group(value, when=None, supply=None):
    lines = f"   value : {value};\n"
    if when is not None:
        lines += f'   when : "{when}";\n'
    if supply is not None:
        lines += f'   related_pg_pin : "{supply}";\n'
    return lines


# TABLE
def test_case_table(tables):
    found = rows(table(tables / "cells.lib", tables / "lef"))
    assert found["lift_inv_1"] == ["lift_inv_1", "Y = !A", "3", "4.8384", "A 2.7", "13.5"]
    assert found["lift_tap"] == ["lift_tap", "none", "2", "3.2256", "none", "none"]
    assert found["lift_shift_mirror_1"] == ["lift_shift_mirror_1", "X = A, level shifter VDD to VDDH", "19 (2 rows)",
                                            "61.2864", "A 8", "730, sum of VDD and VDDH"]


def test_heading_names_site_and_largest_state(tables):
    heading = table(tables / "cells.lib", tables / "lef").splitlines()[0]
    assert "Sites (0.48 by 3.36 um)" in heading
    assert "Leakage, largest input state (pW)" in heading


def test_or_bar_escaped(tables, tmp_path):
    text = (tables / "cells.lib").read_text().replace('function : "!A";', 'function : "!(A | A)";')
    (tmp_path / "cells.lib").write_text(text)
    assert "| lift_inv_1 | Y = !(A \\| A) | 3 |" in table(tmp_path / "cells.lib", tables / "lef")


@pytest.mark.parametrize("low, high", [("!A", "A"), ("A", "!A")])
def test_leakage_takes_largest_summed_state(low, high):
    cell = cell_with([group(5, low, "VDD"), group(1, low, "VDDH"), group(2, high, "VDD"), group(7, high, "VDDH")])
    assert leakage(cell, 1.0) == (9.0, ["VDD", "VDDH"])


def test_leakage_of_one_supply_per_state():
    assert leakage(cell_with([group(4, "!A"), group(3, "A")]), 1.0) == (4.0, [])
    assert leakage(cell_with([group(3, "!A"), group(4, "A")]), 1e3) == (4000.0, [])


def test_leakage_without_state_adds_to_every_state():
    cell = cell_with([group(2, "!A", "VDD"), group(6, "A", "VDD"), group(10, None, "VDDH")])
    assert leakage(cell, 1.0) == (16.0, ["VDD", "VDDH"])


def test_leakage_missing_state_on_one_supply_fails():
    cell = cell_with([group(2, "!A", "VDD"), group(6, "A", "VDD"), group(10, "A", "VDDH")])
    with pytest.raises(LibertyError, match="no leakage for state !A of VDDH"):
        leakage(cell, 1.0)


def test_leakage_given_twice_fails():
    with pytest.raises(LibertyError, match="twice"):
        leakage(cell_with([group(2, "A", "VDD"), group(3, "A", "VDD")]), 1.0)


def test_garbled_leakage_fails():
    with pytest.raises(LibertyError, match="not a number"):
        leakage(cell_with([group("1.2.3", "A")]), 1.0)


def test_capacitance_in_ff():
    library = parse_liberty("library (t) {\n capacitive_load_unit (1, ff);\n}\n")
    assert capacitance_scale(library) == 1.0
    with pytest.raises(LibertyError, match="not understood"):
        capacitance_scale(parse_liberty("library (t) {\n capacitive_load_unit (1, nokit);\n}\n"))


def test_leakage_unit():
    assert power_scale(parse_liberty('library (t) {\n leakage_power_unit : "10nW";\n}\n')) == 1e4
    with pytest.raises(LibertyError, match="not understood"):
        power_scale(parse_liberty('library (t) {\n leakage_power_unit : "1 pW";\n}\n'))


# FAILURES
def test_cell_with_pins_but_no_leakage_fails(tables, tmp_path):
    text = (tables / "cells.lib").read_text().replace("    cell_leakage_power : 13.5;\n", "")
    start = text.index("    leakage_power () {\n      value : 6;")
    end = text.index("    pin (A)", start)
    (tmp_path / "cells.lib").write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="cell \\(lift_inv_1\\) has signal pins but no leakage"):
        table(tmp_path / "cells.lib", tables / "lef")


def test_missing_liberty_fails(tables, tmp_path):
    with pytest.raises(TableError, match="Liberty file is missing"):
        table(tmp_path / "none.lib", tables / "lef")


def test_cell_without_area_fails(tables):
    with pytest.raises(LibertyError, match="cell \\(lift_tap\\) has no area"):
        table(tables / "no_area.lib", tables / "lef")


def test_garbled_capacitance_fails(tables):
    with pytest.raises(LibertyError, match="capacitance of pin \\(A\\) is '0.00z7', not a number"):
        table(tables / "garbled_capacitance.lib", tables / "lef")


def test_missing_lef_fails(tables, tmp_path):
    shutil.copytree(tables / "lef", tmp_path / "lef")
    (tmp_path / "lef" / "lift_tap.lef").unlink()
    with pytest.raises(TableError, match="lift_tap.lef: cannot read"):
        table(tables / "cells.lib", tmp_path / "lef")


def test_width_one_grid_past_a_site_fails(tables, tmp_path):
    shutil.copytree(tables / "lef", tmp_path / "lef")
    path = tmp_path / "lef" / "lift_inv_1.lef"
    path.write_text(path.read_text().replace("SIZE 1.44", "SIZE 1.445"))
    with pytest.raises(TableError, match="not whole sites"):
        sites(tmp_path / "lef", "lift_inv_1")
    path.write_text(path.read_text().replace("SIZE 1.445", "SIZE 1.4401"))
    with pytest.raises(TableError, match="off the 1 nm grid"):
        sites(tmp_path / "lef", "lift_inv_1")
    path.write_text(path.read_text().replace("SIZE 1.4401", "SIZE 1.92"))
    assert sites(tmp_path / "lef", "lift_inv_1")[0] == "4"


def test_lef_of_another_macro_fails(tables, tmp_path):
    shutil.copytree(tables / "lef", tmp_path / "lef")
    path = tmp_path / "lef" / "lift_inv_1.lef"
    path.write_text(path.read_text().replace("lift_inv_1", "lift_inv_2"))
    with pytest.raises(TableError, match="no MACRO lift_inv_1 block"):
        sites(tmp_path / "lef", "lift_inv_1")


# README BLOCK
def test_block_replaced_between_markers_only(tables):
    text = (tables / "readme.md").read_text()
    new = f"{BEGIN} from x.lib, do not edit -->\n| new |\n{END}\n"
    updated = replace_block(text, new)
    head, tail = text.split(BEGIN)[0], text.split(END + "\n")[1]
    assert updated == head + new + tail
    assert "old row" not in updated and "Text below the table." in updated


@pytest.mark.parametrize("text, problem", [
    ("# Library\n\nno table here\n", "found 0 and 0"),
    (f"{BEGIN} from x -->\n| a |\n", "found 1 and 0"),
    (f"{END}\n{BEGIN} from x -->\n", "comes before"),
    (f"{BEGIN} -->\n{END}\n{BEGIN} -->\n{END}\n", "found 2 and 2"),
])
def test_bad_markers_fail(text, problem):
    with pytest.raises(TableError, match=problem):
        replace_block(text, "new\n")


def test_command_writes_then_checks(tables, tmp_path, capsys):
    readme = tmp_path / "README.md"
    shutil.copy(tables / "readme.md", readme)
    arguments = ["--lib", str(tables / "cells.lib"), "--lef", str(tables / "lef"), "--readme", str(readme)]
    with pytest.raises(SystemExit, match="differs"):
        main(arguments + ["--check"])
    main(arguments)
    assert "| lift_tap | none | 2 |" in readme.read_text()
    main(arguments + ["--check"])


def test_command_fails_without_markers(tables, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Library\n")
    with pytest.raises(SystemExit, match="celltable: .*exactly one line"):
        main(["--lib", str(tables / "cells.lib"), "--lef", str(tables / "lef"), "--readme", str(readme)])


def test_committed_readme_matches_views(root):
    result = subprocess.run([sys.executable, "-m", "keenlift.celltable", "--check"], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_block_names_its_source(tables):
    assert block(tables / "cells.lib", tables / "lef").splitlines()[0] == (
        f"{BEGIN} from {tables / 'cells.lib'}, do not edit -->")
