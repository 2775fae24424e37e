import math
import subprocess

import numpy as np
import pytest

from keenlift import rawfile, waveform
from keenlift.characterise import pdk_files, read_corners

from conftest import batch, figure, printed_figures

# Second simulations of the figures that the shifter benches print and signoff does not
# simulate again: energy per conversion, the two delays and the lowest VDDL of
# benches/convert.sp, and the standby currents of benches/static_current.sp. Both the bench
# (`signoff sim --schematic`) and the decks here run the schematic, so the comparison
# checks the bench's measurements, not the extraction. The decks are written apart from
# the bench and measured in Python.

CELL = "lift_shift_mirror_1"
HALF = 5e-6
def bench_figures(root, folder, corner_name, bench="convert"):
    result = subprocess.run(
        ["signoff", "sim", "signoff/lift.toml", bench, "--schematic", "--corner", corner_name,
         "--out", str(folder)],
        cwd=root, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    # A missed row makes the exit status 1; the figures are still printed.
    if result.returncode not in (0, 1):
        pytest.fail(f"signoff sim failed:\n{result.stdout[-2000:]}")
    log = folder / "spec" / bench / corner_name / "run.log"
    if not log.is_file():
        pytest.fail(f"no bench log {log}:\n{result.stdout[-2000:]}")
    return printed_figures(log.read_text())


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


def standby(root, folder, corner):
    """Supply currents in nA and X of three copies at their operating points: A high, A low,
    and VDDL off with A at 0."""
    library, osdi = pdk_files()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    vddh, vddl = corner.supply("VDDH"), corner.vdd
    copies = {"high": (vddl, vddl), "low": (0, vddl), "off": (0, 0)}
    lines = [f"* {CELL} standby current at the operating point",
             f".lib {library} mos_{corner.process}",
             f".temp {corner.temp}",
             f".include {root / 'views' / 'spice' / f'{CELL}.spice'}"]
    for copy, (a, low_supply) in copies.items():
        lines += [f"vh_{copy} vddh_{copy} 0 {vddh}",
                  f"vl_{copy} vddl_{copy} 0 {low_supply}",
                  f"va_{copy} a_{copy} 0 {a}",
                  f"x{copy} a_{copy} x_{copy} vddl_{copy} vddh_{copy} 0 {CELL}"]
    probes = " ".join(f"i(vh_{copy}) i(vl_{copy}) v(x_{copy})" for copy in copies)
    lines += [".control", "set num_threads=1", "op", f"write standby.raw {probes}", "quit",
              ".endc", ".end"]
    batch(folder, "\n".join(lines) + "\n", "standby")

    vectors = rawfile.read(folder / "standby.raw")
    result = {}
    for copy in copies:
        drawn = rawfile.vector(vectors, f"i(vh_{copy})") + rawfile.vector(vectors, f"i(vl_{copy})")
        result[f"{copy}_na"] = -float(drawn[0]) * 1e9
        result[f"{copy}_x"] = float(rawfile.vector(vectors, f"v(x_{copy})")[0])
    return result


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
    assert energy_fj == pytest.approx(figure(figures, "mirror_energy_fj"), rel=0.005)

    half_in, half_out = corner.vdd / 2, vddh / 2
    for rising, name in ((True, "mirror_rise_ns"), (False, "mirror_fall_ns")):
        start = HALF if rising else 2 * HALF
        trigger = waveform.crossing(time, wave["v(a)"], half_in, rising, after=start - 1e-9)
        target = waveform.crossing(time, wave["v(x)"], half_out, rising, after=start)
        assert (target - trigger) * 1e9 == pytest.approx(figure(figures, name), rel=0.02)


@pytest.mark.parametrize("corner_name", ["typ_0p60V_25C", "slow_0p54V_m40C"])
def test_lowest_vddl_against_separate_runs(root, corners, tmp_path, corner_name):
    corner = corners[corner_name]
    figures = bench_figures(root, tmp_path / "signoff", corner_name)
    lowest = figure(figures, "mirror_vddl_min_v")
    assert figure(figures, "convert_below_v") == pytest.approx(lowest - 0.01)

    vddh = corner.supply("VDDH")
    assert converts(simulate(root, tmp_path / "at", corner, lowest), vddh)
    assert not converts(simulate(root, tmp_path / "below", corner, round(lowest - 0.01, 3)), vddh)


@pytest.mark.parametrize("corner_name", [
    "typ_0p60V_25C",
    pytest.param("slow_0p54V_m40C", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: at slow the 20 us states of benches/static_current.sp end "
                            "long before the standby current settles; with MP1 and MP2 at L = 2 um the "
                            "bench reads 0.0181 nA with A high against 0.0052 nA at the operating point")),
])
def test_standby_currents_against_the_operating_point(root, corners, tmp_path, corner_name):
    corner = corners[corner_name]
    figures = bench_figures(root, tmp_path / "signoff", corner.name, "static")
    points = standby(root, tmp_path / "op", corner)

    # VDDL carries 7.5% of the low state's current at typ, so 2% catches a lost VDDL term.
    # The high state is still settling when the bench reads it, 20 us after the edge, and
    # comes out 1.9% above the operating point, so it is given 3%.
    assert figure(figures, "mirror_high_idd_na") == pytest.approx(points["high_na"], rel=0.03)
    assert figure(figures, "mirror_low_idd_na") == pytest.approx(points["low_na"], rel=0.02)
    worst = max(points["high_na"], points["low_na"])
    assert figure(figures, "mirror_idd_na") == pytest.approx(worst, rel=0.02)
    assert figure(figures, "mirror_off_idd_na") == pytest.approx(points["off_na"], rel=0.02)
    assert figure(figures, "mirror_off_x_v") == pytest.approx(points["off_x"], abs=0.01)


# BENCH LOGIC ON STUB CELLS
# Each bench runs here on a behavioural stand-in for the shifter, with the parameters that
# signoff would give it, to show which figures it prints when a state is or is not reached.

STATIC = "benches/static_current.sp"
CONVERT = "benches/convert.sp"
DELAY_CAP = 1e-12


def stub(high="v(vddh)", low="0", working="1", invert=False, rise_ns=0.2, fall_ns=0.2,
         vddh_na=(1, 2), vddl_na=(0.25, 0.5), off_na=(4, 0.5), off_x=0.05):
    """X follows A (or its inverse), reaching `high` and `low` while `working` holds, with a
    delay of its own for each edge. `vddh_na` and `vddl_na` are the supply currents in nA
    with X high and with X low. With VDDL at 0 the cell draws `off_na` from VDDH and VDDL
    and X sits at `off_x`. Steps are smoothed over about 20 mV of A and of VDDL, because an
    ideal one stops the tightened time step."""
    sense = "-" if invert else ""
    rise, fall = (DELAY_CAP * math.log(2) / (delay * 1e-9) for delay in (rise_ns, fall_ns))
    conductance = f"({fall} + ({rise} - {fall})*(0.5 + 0.5*tanh((v(level) - v(delayed))/0.01)))"

    def drawn(on_na, off):
        return (f"1e-9*(v(powered)*({on_na[1]} + ({on_na[0]} - {on_na[1]})*v(state))"
                f" + (1 - v(powered))*{off})")

    return f""".subckt lift_shift_mirror_1 a x vdd vddh vss
bpowered powered vss v = 0.5 + 0.5*tanh((v(vdd) - 0.02)/0.002)
bstate state vss v = 0.5 + 0.5*tanh({sense}(v(a) - v(vdd)/2)/0.01)
blevel level vss v = v(powered)*(({working}) ? ({low} + ({high} - {low})*v(state)) : 0)
+ + (1 - v(powered))*{off_x}
bdrive vss delayed i = (v(level) - v(delayed))*{conductance}
cdelayed delayed vss {DELAY_CAP}
bx x vss v = v(delayed)
bh vddh vss i = {drawn(vddh_na, off_na[0])}
bl vdd vss i = {drawn(vddl_na, off_na[1])}
.ends
"""


def run_bench(root, folder, bench, cell, vdd=0.6):
    lines = (root / bench).read_text().splitlines()
    deck = "\n".join([lines[0], f".param vdd={vdd}", ".param vddh=1.2", cell, *lines[1:]]) + "\n"
    return printed_figures(batch(folder, deck, "bench"))


def test_figures_are_read_from_padded_meas_lines(cases):
    figures = printed_figures((cases / "bench_figures.txt").read_text())
    assert figure(figures, "mirror_off_x_v") == 1.2
    assert figure(figures, "h_high") == -3.262847e-10
    assert figure(figures, "mirror_idd_na") == 0.650522
    for name, message in (("mirror_low_idd_na", "= ''"), ("mirror_high_idd_na", "= '0.33a'"),
                          ("mirror_vddl_min_v", "= 'failed'"), ("mirror_energy_fj", "= 'nan'"),
                          ("x_low", "2 times"), ("mirror_delay_ns", "0 times")):
        with pytest.raises(pytest.fail.Exception, match=message):
            figure(figures, name)


# Currents in nA as (X high, X low) for VDDH and VDDL, and the totals the bench must print.
@pytest.mark.parametrize("vddh_na, vddl_na, high, low", [
    ((3, 1), (0.25, 0.5), 3.25, 1.5),
    ((1, 3), (0.5, 0.25), 1.5, 3.25),
    ((2, 1.5), (0.1, 1), 2.1, 2.5),  # the VDDL term decides the worse state
])
def test_static_figures_add_both_supplies(root, tmp_path, vddh_na, vddl_na, high, low):
    figures = run_bench(root, tmp_path, STATIC, stub(vddh_na=vddh_na, vddl_na=vddl_na))
    assert figure(figures, "mirror_high_idd_na") == pytest.approx(high, rel=1e-3)
    assert figure(figures, "mirror_low_idd_na") == pytest.approx(low, rel=1e-3)
    assert figure(figures, "mirror_idd_na") == pytest.approx(max(high, low), rel=1e-3)


@pytest.mark.parametrize("off_na, off_x", [((4, 0.5), 0.05), ((0.5, 4), 1.1)])
def test_static_off_figures(root, tmp_path, off_na, off_x):
    figures = run_bench(root, tmp_path, STATIC, stub(off_na=off_na, off_x=off_x))
    assert figure(figures, "mirror_off_idd_na") == pytest.approx(4.5, rel=1e-3)
    assert figure(figures, "mirror_off_x_v") == pytest.approx(off_x, abs=1e-3)


@pytest.mark.parametrize("cell", [
    stub(high="0.899*v(vddh)"),
    stub(low="0.101*v(vddh)"),
    stub(working="0"),
    stub(invert=True),
])
def test_static_figure_needs_both_states_settled(root, tmp_path, cell):
    figures = run_bench(root, tmp_path, STATIC, cell)
    assert "mirror_idd_na" not in figures
    assert figure(figures, "mirror_off_idd_na") == pytest.approx(4.5, rel=1e-3)
    assert figure(figures, "mirror_off_x_v") == pytest.approx(0.05, abs=1e-3)


def test_static_figure_at_the_edge_of_the_rails(root, tmp_path):
    figures = run_bench(root, tmp_path, STATIC, stub(high="0.901*v(vddh)", low="0.099*v(vddh)"))
    assert figure(figures, "mirror_idd_na") == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("rise_ns, fall_ns", [(1.5, 0.5), (0.5, 1.5)])
def test_convert_delay_is_the_slower_edge(root, tmp_path, rise_ns, fall_ns):
    figures = run_bench(root, tmp_path, CONVERT, stub(rise_ns=rise_ns, fall_ns=fall_ns))
    assert figure(figures, "mirror_rise_ns") == pytest.approx(rise_ns, rel=0.01)
    assert figure(figures, "mirror_fall_ns") == pytest.approx(fall_ns, rel=0.01)
    assert figure(figures, "mirror_delay_ns") == pytest.approx(max(rise_ns, fall_ns), rel=0.01)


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
    assert figure(figures, "mirror_vddl_min_v") == pytest.approx(expected)
    assert figure(figures, "convert_below_converts") == 0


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
