import pytest

from keenlift.library import CELLS
from keenlift.liberty_reader import LibertyError, parse_liberty, read_liberty

# The committed Liberty files as a user's flow reads them: power-down functions, dont_use,
# and a shifter's energy and leakage per power pin.

CORNERS = ("typ_0p60V_25C", "slow_0p54V_m40C")
DONT_USE = ("lift_shift_mirror_1", "lift_tap", "lift_tie", "lift_fill_1", "lift_fill_2", "lift_fill_4")
DONT_TOUCH = ("lift_tap", "lift_fill_1", "lift_fill_2", "lift_fill_4")


def expected_power_down(cell):
    spec = CELLS[cell]
    return " + ".join([f"!{name}" for name in spec.power_pins()] + [spec.ground_pin()])


def check_library(library):
    """Problems of one library, as text; an empty list when it is as a user's flow needs."""
    problems = []
    for cell in library.groups("cell"):
        name = cell.args[0]
        if name not in CELLS:
            problems.append(f"{name} is not a cell of the library")
            continue
        spec = CELLS[name]
        if name in DONT_USE and cell.attribute("dont_use", None) != "true":
            problems.append(f"{name} is not dont_use")
        if name in DONT_TOUCH and cell.attribute("dont_touch", None) != "true":
            problems.append(f"{name} is not dont_touch")
        for output in spec.outputs():
            function = cell.group("pin", output).attribute("power_down_function", None)
            if function != expected_power_down(name):
                problems.append(f"{name}/{output}: power_down_function {function!r}")
        powers = spec.power_pins()
        if len(powers) > 1:
            for output in spec.outputs():
                pins = [group.attribute("related_pg_pin", None)
                        for group in cell.group("pin", output).groups("internal_power")]
                if sorted(pins, key=str) != sorted(powers):
                    problems.append(f"{name}/{output}: internal_power for {pins}, not {powers}")
            states = {}
            for group in cell.groups("leakage_power"):
                states.setdefault(group.attribute("when"), []).append(group.attribute("related_pg_pin", None))
            if not states or any(sorted(pins, key=str) != sorted(powers) for pins in states.values()):
                problems.append(f"{name}: leakage_power by state and pin {states}, not one per {powers}")
    return problems


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_serves_a_power_aware_flow(root, corner):
    library = read_liberty(root / "views" / "lib" / f"lift_{corner}.lib")
    assert check_library(library) == []
    names = {cell.args[0] for cell in library.groups("cell")}
    assert names == set(CELLS)


def shifter_text(root, old, new):
    text = (root / "views" / "lib" / "lift_typ_0p60V_25C.lib").read_text()
    assert old in text
    return parse_liberty(text.replace(old, new, 1))


def test_missing_power_down_function_shows(root):
    library = shifter_text(root, '      power_down_function : "!VDD + !VDDH + VSS";\n', "")
    assert check_library(library) == ["lift_shift_mirror_1/X: power_down_function None"]


def test_power_down_function_without_vddh_shows(root):
    library = shifter_text(root, '"!VDD + !VDDH + VSS"', '"!VDD + VSS"')
    assert check_library(library) == ["lift_shift_mirror_1/X: power_down_function '!VDD + VSS'"]


def test_missing_dont_use_shows(root):
    library = shifter_text(root, "    dont_use : true;\n    is_level_shifter", "    is_level_shifter")
    assert check_library(library) == ["lift_shift_mirror_1 is not dont_use"]


def test_fill_without_dont_touch_shows(root):
    text = (root / "views" / "lib" / "lift_typ_0p60V_25C.lib").read_text()
    old = "  cell (lift_fill_2) {\n    area : 3.2256;\n    dont_touch : true;\n"
    assert old in text
    library = parse_liberty(text.replace(old, "  cell (lift_fill_2) {\n    area : 3.2256;\n", 1))
    assert check_library(library) == ["lift_fill_2 is not dont_touch"]


def test_energy_of_one_power_pin_only_shows(root):
    library = shifter_text(root, '        related_pg_pin : "VDDH";', '        related_pg_pin : "VDD";')
    assert len(check_library(library)) == 1
    assert "internal_power for ['VDD', 'VDD']" in check_library(library)[0]


def test_garbled_liberty_fails(root):
    with pytest.raises(LibertyError):
        shifter_text(root, "    dont_use : true;\n", "    dont_use : true\n")


def test_leakage_of_one_power_pin_only_shows(root):
    library = shifter_text(root, '      related_pg_pin : "VDDH";', '      related_pg_pin : "VDD";')
    problems = check_library(library)
    assert len(problems) == 1 and problems[0].startswith("lift_shift_mirror_1: leakage_power")
