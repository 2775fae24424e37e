from keenlift.library import CELLS


def test_shifter_entry():
    cell = CELLS["lift_shift_mirror_1"]
    assert cell.family == "shift_mirror"
    assert cell.pins == {"A": "INPUT", "X": "OUTPUT"}
    assert cell.functions == {"X": "A"}
    assert cell.supplies == {"VDD": "primary_power", "VDDH": "primary_power", "VSS": "primary_ground"}
    assert cell.symmetry == "Y"
    assert cell.level_shifter == "LH"
    assert (cell.supply_of("A"), cell.supply_of("X")) == ("VDD", "VDDH")


def test_every_pin_supply_is_a_power_pin_of_its_cell():
    for name, cell in CELLS.items():
        for pin, supply in cell.pin_supplies.items():
            assert pin in cell.pins, f"{name}: {pin} is not a signal pin"
            assert cell.supplies.get(supply) == "primary_power", f"{name}: {supply} is not a power pin"
        assert all(cell.supply_of(pin) in cell.supplies for pin in cell.pins)


def test_row_cells_keep_vdd():
    for name in ("lift_inv_1", "lift_tap"):
        cell = CELLS[name]
        assert cell.pin_supplies == {} and cell.level_shifter == ""
        assert all(cell.supply_of(pin) == "VDD" for pin in cell.pins)


def test_fill_entries():
    for name in ("lift_fill_1", "lift_fill_2", "lift_fill_4"):
        cell = CELLS[name]
        assert (cell.family, cell.pins, cell.lef_class) == ("fill", {}, "CORE SPACER")
        assert cell.liberty == {"dont_touch": "true", "dont_use": "true"}
        assert cell.directions() == {"VDD": "INOUT", "VSS": "INOUT"}
