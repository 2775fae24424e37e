import pytest

from conftest import ROOT, batch, bench_deck, built_views, kit_cell, liberty_leakage, locked_corner, models, read_figures

# Fixtures and tests shared by the benches that set one of our cells beside the kit's. A test
# module imports them and names DECK, CORNER, CELL, KIT_CELL and LIBERTY_STATES, and its own
# switching_energy and static_power, the second simulations for its cell.


@pytest.fixture(scope="module")
def corner(request):
    return locked_corner(request.module.CORNER)


@pytest.fixture(scope="module")
def cells(request):
    netlist, _ = built_views(ROOT, request.module.CELL)
    return netlist.read_text() + "\n" + kit_cell(request.module.KIT_CELL)


@pytest.fixture(scope="module")
def bench_output(request, tmp_path_factory, corner, cells):
    folder = tmp_path_factory.mktemp("bench")
    return batch(folder, bench_deck(request.module.DECK, cells, corner.vdd, models(folder, corner)), "bench")


def test_energy_against_a_second_simulation(request, bench_output, corner, cells, tmp_path):
    figures = read_figures(bench_output, ["lift_energy_fj", "kit_energy_fj", "energy_ratio"])
    energy = request.module.switching_energy(tmp_path, corner, cells)
    assert figures["lift_energy_fj"] == pytest.approx(energy["lift"], rel=0.02)
    assert figures["kit_energy_fj"] == pytest.approx(energy["kit"], rel=0.02)
    assert figures["energy_ratio"] == pytest.approx(energy["lift"] / energy["kit"], rel=0.02)


def test_leakage_against_the_liberty(request, bench_output, root):
    module = request.module
    _, libraries = built_views(root, module.CELL)
    path = libraries / f"lift_{module.CORNER}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing")

    # The Liberty books the gate leakage of high inputs to VDD as well, 1 to 2% here.
    figures = read_figures(bench_output, ["lift_leak_pw"])
    expected = liberty_leakage(path, module.CELL, module.LIBERTY_STATES)
    assert figures["lift_leak_pw"] == pytest.approx(expected, rel=0.05)


def test_leakage_against_a_second_simulation(request, bench_output, corner, cells, tmp_path):
    figures = read_figures(bench_output, ["lift_leak_pw", "kit_leak_pw", "leakage_ratio"])
    power = request.module.static_power(tmp_path, corner, cells)
    assert figures["lift_leak_pw"] == pytest.approx(power["lift"], rel=0.01)
    assert figures["kit_leak_pw"] == pytest.approx(power["kit"], rel=0.01)
    assert figures["leakage_ratio"] == pytest.approx(power["lift"] / power["kit"], rel=0.01)
