import re
import subprocess

import numpy as np
import pytest

from keenlift import rawfile, waveform
from keenlift.characterise import pdk_files, read_corners

from conftest import batch

# Second simulations of the figures that benches/convert.sp prints and signoff does not
# simulate again: energy per conversion, the two delays and the lowest VDDL. Both the bench
# (`signoff sim --schematic`) and the decks here run the schematic, so the comparison
# checks the bench's measurements, not the extraction. The decks are written apart from
# the bench and measured in Python.

CELL = "lift_shift_mirror_1"
HALF = 5e-6
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", re.MULTILINE)


def bench_figures(root, folder, corner_name):
    result = subprocess.run(
        ["signoff", "sim", "signoff/lift.toml", "convert", "--schematic", "--corner", corner_name,
         "--out", str(folder)],
        cwd=root, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    # A missed row makes the exit status 1; the figures are still printed.
    if result.returncode not in (0, 1):
        pytest.fail(f"signoff sim failed:\n{result.stdout[-2000:]}")
    log = folder / "spec" / "convert" / corner_name / "run.log"
    if not log.is_file():
        pytest.fail(f"no bench log {log}:\n{result.stdout[-2000:]}")
    figures = {}
    for name, value in FIGURE.findall(log.read_text()):
        figures.setdefault(name, []).append(float(value))
    return figures


def single(figures, name):
    values = figures.get(name, [])
    if len(values) != 1:
        pytest.fail(f"bench printed {name} {len(values)} times")
    return values[0]


def simulate(root, folder, corner, vddl):
    library, osdi = pdk_files()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    deck = f"""* {CELL} second simulation at VDDL {vddl:g} V
.lib {library} mos_{corner.process}
.temp {corner.temp}
.option trtol=1 reltol=1e-4 chgtol=1e-16
.include {root / "views" / "spice" / f"{CELL}.spice"}
vh vddh 0 {corner.supply("VDDH")}
vl vddl 0 {vddl}
va a 0 pulse(0 {vddl} {HALF} 1n 1n {HALF} {2 * HALF})
xdut a x vddl vddh 0 {CELL}
cx x 0 5f
.control
set num_threads=1
tran 2n {4 * HALF}
write check.raw v(a) v(x) i(vh) i(vl)
quit
.endc
.end
"""
    batch(folder, deck)
    vectors = rawfile.read(folder / "check.raw")
    return {name: rawfile.vector(vectors, name) for name in ("time", "v(a)", "v(x)", "i(vh)", "i(vl)")}


def converts(wave, vddh):
    ends = [(index + 1) * HALF - 10e-9 for index in range(4)]
    levels = np.interp(ends, wave["time"], wave["v(x)"])
    low, high = 0.1 * vddh, 0.9 * vddh
    return bool(levels[0] <= low and levels[1] >= high and levels[2] <= low and levels[3] >= high)


@pytest.fixture
def corners(root):
    return {corner.name: corner for corner in read_corners(root / "signoff" / "lift.limits.toml")}


def test_energy_and_delays_against_the_raw_waveforms(root, corners, tmp_path):
    corner = corners["typ_0p60V_25C"]
    figures = bench_figures(root, tmp_path / "signoff", corner.name)
    wave = simulate(root, tmp_path, corner, corner.vdd)
    time = wave["time"]

    vddh = corner.supply("VDDH")
    power = -(vddh * wave["i(vh)"] + corner.vdd * wave["i(vl)"])
    energy_fj = waveform.integral(time, power, 4.9e-6, 14.9e-6) / 2 * 1e15
    assert energy_fj == pytest.approx(single(figures, "mirror_energy_fj"), rel=0.005)

    half_in, half_out = corner.vdd / 2, vddh / 2
    for rising, name in ((True, "mirror_rise_ns"), (False, "mirror_fall_ns")):
        start = HALF if rising else 2 * HALF
        trigger = waveform.crossing(time, wave["v(a)"], half_in, rising, after=start - 1e-9)
        target = waveform.crossing(time, wave["v(x)"], half_out, rising, after=start)
        assert (target - trigger) * 1e9 == pytest.approx(single(figures, name), rel=0.02)


@pytest.mark.parametrize("corner_name", ["typ_0p60V_25C", "slow_0p54V_m40C"])
def test_lowest_vddl_against_separate_runs(root, corners, tmp_path, corner_name):
    corner = corners[corner_name]
    figures = bench_figures(root, tmp_path / "signoff", corner_name)
    lowest = single(figures, "mirror_vddl_min_v")
    assert single(figures, "convert_below_v") == pytest.approx(lowest - 0.01)

    vddh = corner.supply("VDDH")
    assert converts(simulate(root, tmp_path / "at", corner, lowest), vddh)
    assert not converts(simulate(root, tmp_path / "below", corner, round(lowest - 0.01, 3)), vddh)


# BENCH LOGIC ON STUB CELLS
# Each bench runs here on a behavioural stand-in for the shifter, with the parameters that
# signoff would give it, to show which figures it prints when a state is or is not reached.

STATIC = "benches/static_current.sp"
CONVERT = "benches/convert.sp"


def stub(high="v(vddh)", low="0", working="1", invert=False, idd_high=1e-9, idd_low=2e-9):
    """X follows A (or its inverse), reaching `high` and `low`, while `working` holds. The
    step is smoothed over about 20 mV of A, because an ideal one stops the tightened time
    step. The inner nodes that the static bench probes are tied down."""
    sense = "-" if invert else ""
    state = f"(0.5 + 0.5*tanh({sense}(v(a) - v(vdd)/2)/0.01))"
    return f""".subckt lift_shift_mirror_1 a x vdd vddh vss
bx x vss v = ({working}) ? ({low} + ({high} - {low})*{state}) : 0
bi vddh vss i = {idd_low} + ({idd_high} - {idd_low})*{state}
rnode_a node_a vss 1meg
rnode_b node_b vss 1meg
rz z vss 1meg
rzb zb vss 1meg
.ends
"""


def run_bench(root, folder, bench, cell, vdd=0.6):
    lines = (root / bench).read_text().splitlines()
    deck = "\n".join([lines[0], f".param vdd={vdd}", ".param vddh=1.2", cell, *lines[1:]]) + "\n"
    figures = {}
    for name, value in FIGURE.findall(batch(folder, deck, "bench")):
        figures.setdefault(name, []).append(float(value))
    return figures


@pytest.mark.parametrize("idd_high, idd_low", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_static_figure_is_the_worse_state(root, tmp_path, idd_high, idd_low):
    figures = run_bench(root, tmp_path, STATIC, stub(idd_high=idd_high, idd_low=idd_low))
    assert single(figures, "mirror_idd_na") == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("cell", [
    stub(high="0.899*v(vddh)"),
    stub(low="0.101*v(vddh)"),
    stub(working="0"),
    stub(invert=True),
])
def test_static_figure_needs_both_states_settled(root, tmp_path, cell):
    figures = run_bench(root, tmp_path, STATIC, cell)
    assert "mirror_idd_na" not in figures
    assert single(figures, "mirror_off_idd_na") >= 0


def test_static_figure_at_the_edge_of_the_rails(root, tmp_path):
    figures = run_bench(root, tmp_path, STATIC, stub(high="0.901*v(vddh)", low="0.099*v(vddh)"))
    assert single(figures, "mirror_idd_na") == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("threshold, corner, expected", [
    (0.27, 0.54, 0.27),
    (0.264, 0.54, 0.27),
    (0.12, 0.6, 0.12),
    (0.06, 0.6, 0.06),
    (0.6, 0.6, 0.6),
])
def test_convert_search_finds_the_threshold(root, tmp_path, threshold, corner, expected):
    figures = run_bench(root, tmp_path, CONVERT, stub(working=f"v(vdd) > {threshold - 1e-4}"),
                        vdd=corner)
    assert single(figures, "mirror_vddl_min_v") == pytest.approx(expected)
    assert single(figures, "convert_below_converts") == 0


@pytest.mark.parametrize("cell, corner", [
    (stub(working="v(vdd) > 0.6001"), 0.6),
    (stub(invert=True), 0.6),
    (stub(high="0.899*v(vddh)"), 0.6),
    (stub(low="0.101*v(vddh)"), 0.6),
    (stub(), 0.6),  # converts at 0.05 V, so no failure below the result can be shown
])
def test_convert_prints_no_figure_without_a_confirmed_result(root, tmp_path, cell, corner):
    figures = run_bench(root, tmp_path, CONVERT, cell, vdd=corner)
    assert "mirror_vddl_min_v" not in figures
