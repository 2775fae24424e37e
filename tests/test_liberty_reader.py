import pytest

from keenlift.liberty_reader import LibertyError, parse_liberty, read_liberty, read_table


def table_text(rows, columns=3):
    lines = ", \\\n".join(f'"{row}"' for row in rows)
    return ("library (small) {\n cell (c) {\n  pin (Y) {\n   timing () {\n"
            "    cell_rise (delay) {\n"
            f'     index_1 ("{", ".join(str(point) for point in range(1, len(rows) + 1))}");\n'
            f'     index_2 ("{", ".join(str(point) for point in range(1, columns + 1))}");\n'
            f"     values ( \\\n{lines} );\n"
            "    }\n   }\n  }\n }\n}\n")


def timing_of(library, cell=None):
    return library.group("cell", cell).group("pin", "Y").group("timing")


def test_case_library_reads(cases):
    library = read_liberty(cases / "inv_typ.lib")
    assert (library.name, library.args) == ("library", ["inv_typ"])
    assert library.attribute("time_unit") == "1ns"
    assert library.attribute("nom_voltage") == "0.60"
    assert library.attribute("capacitive_load_unit") == ["1", "pf"]
    assert [cell.args[0] for cell in library.groups("cell")] == ["lift_inv_1", "lift_tap"]

    cell = library.group("cell", "lift_inv_1")
    assert [pin.args[0] for pin in cell.groups("pg_pin")] == ["VDD", "VSS"]
    output = cell.group("pin", "Y")
    assert [attribute.name for attribute in output.attributes] == [
        "direction", "function", "related_power_pin", "related_ground_pin"]
    assert output.attribute("function") == "!A"
    assert [group.name for group in output.group("timing").subgroups] == [
        "cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def test_table_reads_rows_along_index_1(cases):
    timing = timing_of(read_liberty(cases / "inv_typ.lib"), "lift_inv_1")
    rise = read_table(timing, "cell_rise")
    assert rise.index_1 == [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]
    assert rise.index_2[-1] == 0.064
    assert (rise.entry(0, 0), rise.entry(0, 6), rise.entry(6, 0), rise.entry(3, 3)) == (0.1, 0.106, 0.16, 0.133)
    assert read_table(timing, "cell_fall").entry(3, 3) == 0.233


def test_index_from_template():
    library = parse_liberty(
        'library (t) {\n lu_table_template (delay_2x2) {\n  index_1 ("1, 2");\n  index_2 ("3, 4");\n }\n'
        ' cell (c) {\n  pin (Y) {\n   timing () {\n    cell_rise (delay_2x2) {\n'
        '     values ("0.1, 0.2", "0.3, 0.4");\n    }\n   }\n  }\n }\n}\n')
    table = read_table(timing_of(library), "cell_rise")
    assert (table.index_1, table.index_2, table.entry(1, 0)) == ([1.0, 2.0], [3.0, 4.0], 0.3)


def test_repeated_attributes_kept_in_order():
    library = parse_liberty("library (t) {\n wire_load (w) {\n  fanout_length (1, 6.43);\n"
                            "  fanout_length (5, 38.56);\n  slope : 7.387;\n }\n}\n")
    load = library.group("wire_load", "w")
    assert [attribute.values for attribute in load.attributes_named("fanout_length")] == [["1", "6.43"], ["5", "38.56"]]
    assert load.attribute("slope") == "7.387"
    with pytest.raises(LibertyError, match="2 times"):
        load.attribute("fanout_length")
    with pytest.raises(LibertyError, match="has no area"):
        load.attribute("area")


def test_garbled_number_fails(cases):
    library = read_liberty(cases / "garbled_number.lib")
    with pytest.raises(LibertyError, match="'0.1l1' is not a number") as error:
        read_table(timing_of(library), "cell_rise")
    assert error.value.line == 14


def test_missing_brace_fails(cases):
    with pytest.raises(LibertyError, match="a } is missing") as error:
        read_liberty(cases / "missing_brace.lib")
    assert error.value.line == 11
    with pytest.raises(LibertyError, match="is not closed"):
        parse_liberty("library (t) {\n cell (c) {\n  area : 1;\n}\n")
    with pytest.raises(LibertyError, match="an extra }") as error:
        parse_liberty("library (t) {\n}\n}\n")
    assert error.value.line == 3


def test_missing_semicolon_fails():
    with pytest.raises(LibertyError, match="missing ; after area : 1") as error:
        parse_liberty("library (t) {\n area : 1\n slope : 2;\n}\n")
    assert error.value.line == 2
    with pytest.raises(LibertyError, match="missing ;"):
        parse_liberty("library (t) {\n capacitive_load_unit (1, pf)\n}\n")


@pytest.mark.parametrize("text, problem", [
    ("library (t) {\n /* open\n}\n", "comment is not closed"),
    ('library (t) {\n a : "open;\n}\n', "string is not closed"),
    ("library (t) {\n a : 1; \\ b : 2;\n}\n", "must end its line"),
    ("library (t) {\n a : : 1;\n}\n", "a value must follow"),
    ("library (t) {\n a (1 2);\n}\n", "missing , or \\)"),
    ("area : 1;\n", "must begin with a library"),
])
def test_malformed_text_fails(text, problem):
    with pytest.raises(LibertyError, match=problem) as error:
        parse_liberty(text)
    assert error.value.line == (1 if text.startswith("area") else 2)


def test_row_lengths_must_match_the_index():
    read_table(timing_of(parse_liberty(table_text(["1, 2, 3", "4, 5, 6"]))), "cell_rise")
    with pytest.raises(LibertyError, match="has 2 values for 3 points") as error:
        read_table(timing_of(parse_liberty(table_text(["1, 2, 3", "4, 5"]))), "cell_rise")
    assert error.value.line == 10
    with pytest.raises(LibertyError, match="has 2 rows for 3 points"):
        read_table(timing_of(parse_liberty(table_text(["1, 2, 3", "4, 5, 6"]).replace('"1, 2")', '"1, 2, 3")'))),
                   "cell_rise")
    with pytest.raises(LibertyError, match="not a number"):
        read_table(timing_of(parse_liberty(table_text(["1, 2, 3,", "4, 5, 6"]))), "cell_rise")


def test_index_must_rise_strictly():
    text = table_text(["1, 2, 3", "4, 5, 6"])
    read_table(timing_of(parse_liberty(text.replace('"1, 2, 3")', '"1, 2, 2.001")'))), "cell_rise")
    with pytest.raises(LibertyError, match="does not rise strictly"):
        read_table(timing_of(parse_liberty(text.replace('"1, 2, 3")', '"1, 2, 2")'))), "cell_rise")


def test_empty_and_missing_files_fail(tmp_path):
    (tmp_path / "empty.lib").write_text("")
    (tmp_path / "comment.lib").write_text("/* nothing */\n")
    for name in ("empty.lib", "comment.lib"):
        with pytest.raises(LibertyError, match="no library"):
            read_liberty(tmp_path / name)
    with pytest.raises(LibertyError, match="cannot read"):
        read_liberty(tmp_path / "nokit.lib")


def test_kit_liberty_reads(kit_liberty):
    library = read_liberty(kit_liberty)
    assert library.args == ["sg13g2_stdcell_typ_1p20V_25C"]
    inverter = library.group("cell", "sg13g2_inv_1")
    assert read_table(inverter.group("pin", "Y").group("timing"), "cell_rise").entry(0, 0) == 0.0205647

    gate = library.group("cell", "sg13g2_lgcp_1").group("statetable")
    assert gate.args == ["CLK GATE", "int_GATE"]
    assert "\\" not in gate.attribute("table") and gate.attribute("table").count(":") == 6
