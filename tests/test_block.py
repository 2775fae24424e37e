from pathlib import Path

import pytest

from keenlift.block import BlockError, check_lifted_outputs, check_shifter_rows

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/block/results/lift/lift_block/base"
CASES = Path(__file__).parent / "cases" / "block"


def routed(name):
    path = RESULTS / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make block first")
    return path.read_text()


# THE ROUTED BLOCK

def test_routed_shifters_start_on_even_rows():
    placed = check_shifter_rows(routed("6_final.def"), "6_final.def")
    assert sorted(placed) == ["lift_c", "lift_id", "lift_mux", "lift_xor"]


def test_routed_outputs_are_driven_by_shifters():
    lifted = check_lifted_outputs(routed("6_final.v"), "lift_block", "6_final.v")
    assert lifted == {"x_c": "lift_c", "x_id": "lift_id", "x_mux": "lift_mux", "x_xor": "lift_xor"}


def test_routed_block_uses_both_orientations():
    text = routed("6_final.def")
    assert " lift_shift_mirror_1 + FIXED " in text
    assert any(line.rstrip(" ;").endswith(" FN") for line in text.splitlines() if "lift_shift_mirror_1" in line)


# SHIFTER ROWS

def test_shifters_on_even_rows_in_n_and_fn_pass():
    assert check_shifter_rows((CASES / "two_shifters.def").read_text()) == ["lift_low", "lift_high"]


def test_rows_are_counted_from_the_lowest_not_in_file_order():
    assert check_shifter_rows((CASES / "rows_reversed.def").read_text()) == ["lift_low", "lift_high"]
    with pytest.raises(BlockError, match="lift_high starts on row ROW_3, an odd row"):
        check_shifter_rows((CASES / "rows_reversed_odd.def").read_text())


@pytest.mark.parametrize("case, message", [
    ("odd_row.def", "lift_high starts on row ROW_1, an odd row"),
    ("flipped.def", "lift_high is placed FS, not N or FN"),
    ("off_row.def", "lift_low starts at y 5040, on no row"),
    ("no_shifter.def", "no shifter in the block"),
    ("cut_off.def", "no END DESIGN"),
    ("wrong_count.def", "COMPONENTS says 5, but 4 entries were read"),
    ("unplaced.def", "component inv is not placed"),
])
def test_shifter_row_faults_fail(case, message):
    with pytest.raises(BlockError, match=message):
        check_shifter_rows((CASES / case).read_text(), case)


# LIFTED OUTPUTS

def test_outputs_driven_by_shifters_pass():
    assert check_lifted_outputs((CASES / "lifted.v").read_text(), "lift_block") == {"x_a": "lift_a", "x_lo": "lift_lo"}


def test_an_assigned_port_follows_its_net():
    assert check_lifted_outputs((CASES / "assigned.v").read_text(), "lift_block") == {"x_a": "lift_a"}
    with pytest.raises(BlockError, match=r"x_a is driven by lift_a/Y \(lift_inv_1\)"):
        check_lifted_outputs((CASES / "assigned_inverter.v").read_text(), "lift_block")


@pytest.mark.parametrize("case, message", [
    ("buffered.v", r"x_a is driven by port_buffer/Y \(lift_inv_1\), not by a shifter's X"),
    ("two_drivers.v", "x_lo has 2 drivers"),
    ("unknown_cell.v", "instance tie is a kit_buf_1, which the library does not hold"),
    ("garbled.v", "cannot read 'lift_inv_1 second .A"),
])
def test_lifted_output_faults_fail(case, message):
    with pytest.raises(BlockError, match=message):
        check_lifted_outputs((CASES / case).read_text(), "lift_block", case)


def test_a_missing_module_fails():
    with pytest.raises(BlockError, match="no module lift_top"):
        check_lifted_outputs((CASES / "lifted.v").read_text(), "lift_top")
