import subprocess
import tomllib

import numpy as np
import pytest

from keenlift import rawfile, waveform
from keenlift.ngspice import OPTIONS

from conftest import ROOT, batch, bench_deck, figure, locked_corner, models, printed_figures

CELL = "lift_shift_mirror_1"
DRIVER = "lift_inv_1"
CONVERT = ROOT / "benches" / "convert.sp"
RATE = ROOT / "benches" / "rate.sp"
SCHEMATICS = ROOT / "views" / "spice"
TYPICAL, SLOW = "typ_0p60V_25C", "slow_0p54V_m40C"
RATES_MHZ = (1, 3, 10, 20)  # the rates of benches/rate.sp

STEADY = ["mirror_steady_rise_ns", "mirror_steady_fall_ns", "mirror_steady_delay_ns", "mirror_steady_energy_fj"]
EDGES = ["mirror_rest_rise_ns", "mirror_recent_rise_ns", "mirror_recent_rise_ratio",
         "mirror_rest_fall_ns", "mirror_recent_fall_ns", "mirror_recent_fall_ratio"]


def spec_bound(row, bound):
    """The max or min of one spec row of signoff/lift.toml."""
    rows = tomllib.loads((ROOT / "signoff" / "lift.toml").read_text()).get("spec", [])
    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1 or bound not in found[0]:
        pytest.fail(f"signoff/lift.toml holds no single spec row {row} with a {bound}")
    return float(found[0][bound])


# STAND-IN SHIFTER
# X follows A through delay lines. An edge is recent, and takes its recent delay, when A
# stood 500 ns earlier at the level it is moving to, which a line of 500 ns shows. X, an
# inner node on VDDH and one on VDDL are charged from their own supplies, so every
# conversion draws a set energy.

LOAD_FF = 5.0  # cx of benches/convert.sp
VDDL_NODE_FF = 20.0
MEMORY_NS = 500


def high(node):
    return f"(0.5 + 0.5*tanh((v({node}) - 0.5)/0.01))"


def either(first, second):
    return f"({first} + {second} - 2*{first}*{second})"


def stand_in(corner, rise_ns, fall_ns, recent_rise_ns=None, recent_fall_ns=None, energy_fj=30.0,
             first_fj=0.0, lowest=0.205, held=None, flipped_ns=None):
    """A behavioural lift_shift_mirror_1 for the corner's supplies.

    Delays run from A's VDDL/2 crossing to that of X. Every fall must be at least as fast as
    every rise, or slower than every rise, because one gate of the rise and fall paths gives
    both edges. A conversion draws `energy_fj`, half of a period's supply energy with the 5 fF
    of the convert bench on X, and the first rise after the operating point draws `first_fj`
    more. X stays low below `lowest` volts on VDD, and sits at `held` (0 or 1) of VDDH when
    given. With `flipped_ns`, X is inverted over that window after each edge of A.
    """
    vddl, vddh = corner.vdd, corner.supply("VDDH")
    recent_rise_ns = rise_ns if recent_rise_ns is None else recent_rise_ns
    recent_fall_ns = fall_ns if recent_fall_ns is None else recent_fall_ns
    vddh_ff = 2 * (energy_fj - VDDL_NODE_FF * vddl ** 2 / 2) / vddh ** 2 - LOAD_FF
    assert vddh_ff > 0, "energy below that of the load and the VDDL node"

    lines = [f".subckt {CELL} a x vdd vddh vss",
             f"bsense sense vss v = v(vdd) > {lowest} ? 0.5 + 0.5*tanh((v(a) - v(vdd)/2)/0.01) : 0"]
    lines_ns = {"rise": rise_ns, "recent_rise": recent_rise_ns, "fall": fall_ns,
                "recent_fall": recent_fall_ns, "memory": MEMORY_NS}
    if flipped_ns:
        lines_ns.update(flip_start=flipped_ns[0], flip_stop=flipped_ns[1])
    for name, delay in lines_ns.items():
        lines += [f"t{name} sense vss {name} vss z0=50 td={delay}n", f"r{name} {name} vss 50"]

    # PATHS
    # A high 500 ns ago makes a rise recent, A low 500 ns ago a fall.
    was_high = high("memory")
    rising = f"({was_high}*{high('recent_rise')} + (1 - {was_high})*{high('rise')})"
    falling = f"({was_high}*{high('fall')} + (1 - {was_high})*{high('recent_fall')})"
    if max(fall_ns, recent_fall_ns) <= min(rise_ns, recent_rise_ns):
        state = f"{rising}*{falling}"
    elif min(fall_ns, recent_fall_ns) > max(rise_ns, recent_rise_ns):
        state = f"(1 - (1 - {rising})*(1 - {falling}))"
    else:
        raise ValueError("every fall must be at least as fast as every rise, or slower than every rise")
    if flipped_ns:
        state = either(state, either(high("flip_start"), high("flip_stop")))
    if held is not None:
        state = str(held)
    lines.append(f"bstate state vss v = {state}")

    # SUPPLY CHARGE
    # Each node is driven through 100 ohm by its supply times the state, and the supply pin
    # gives only the charging current. A pull-up and a pull-down on the node conducted
    # together while the state moved, and drew several times the set energy.
    nodes = [("x", "vddh", "v(state)"), ("inner_h", "vddh", "v(state)"), ("inner_l", "vdd", "v(sense)")]
    for node, supply, level in nodes:
        lines += [f"b{node} {node}_drive vss v = v({supply})*{level}",
                  f"r{node} {node}_drive {node} 100",
                  f"b{node}_supply {supply} vss i = max(v({node}_drive) - v({node}), 0)/100"]
    lines += [f"cinner_h inner_h vss {vddh_ff:.6g}f", f"cinner_l inner_l vss {VDDL_NODE_FF}f"]

    # FIRST RISE
    # The node only charges, so its charge is drawn once. The resistor gives it a DC path
    # for the operating point.
    once_ff = 2 * first_fj / vddh ** 2
    lines += [f"bonce vddh once i = max(v(vddh)*v(state) - v(once), 0)/100",
              f"conce once vss {max(once_ff, 1e-3):.6g}f",
              "ronce once vss 1e12",
              ".ends"]
    return "\n".join(lines) + "\n"


def run_convert(folder, corner, cell):
    deck = bench_deck(CONVERT, cell, corner.vdd, header=[f".param vddh={corner.supply('VDDH')}"])
    return printed_figures(batch(folder, deck, "convert"))


def run_rate(folder, corner, cell):
    header = [*models(folder, corner), f".param vddh={corner.supply('VDDH')}"]
    cells = cell + (SCHEMATICS / f"{DRIVER}.spice").read_text()
    return printed_figures(batch(folder, bench_deck(RATE, cells, corner.vdd, header), "rate"))


def absent(printed, name):
    with pytest.raises(pytest.fail.Exception, match=name):
        figure(printed, name)


# CONVERT BENCH ON THE STAND-IN

FIRST_FJ = 10.0


@pytest.mark.parametrize("inside, rise_ns, fall_ns, recent_fall_ns", [
    (True, 2.0, 1.0, 0.5),
    (False, 1.0, 2.0, 3.0),
])
def test_steady_energy_and_recent_rise_at_their_limits(tmp_path, inside, rise_ns, fall_ns, recent_fall_ns):
    corner = locked_corner(TYPICAL)
    energy_limit = spec_bound("steady_energy", "max")
    ratio_limit = spec_bound("recent_rise", "max")
    energy = energy_limit * (0.98 if inside else 1.02)
    ratio = ratio_limit * (0.97 if inside else 1.03)
    cell = stand_in(corner, rise_ns, fall_ns, rise_ns * ratio, recent_fall_ns, energy, FIRST_FJ)
    printed = run_convert(tmp_path, corner, cell)

    # The first period draws FIRST_FJ more, and the steady figure must not include it.
    assert figure(printed, "mirror_steady_energy_fj") == pytest.approx(energy, rel=5e-3)
    assert figure(printed, "mirror_energy_fj") == pytest.approx(energy + FIRST_FJ, rel=5e-3)
    assert (figure(printed, "mirror_steady_energy_fj") <= energy_limit) == inside

    assert figure(printed, "mirror_steady_rise_ns") == pytest.approx(rise_ns, abs=2e-3)
    assert figure(printed, "mirror_steady_fall_ns") == pytest.approx(fall_ns, abs=2e-3)
    assert figure(printed, "mirror_steady_delay_ns") == pytest.approx(max(rise_ns, fall_ns), abs=2e-3)

    assert figure(printed, "mirror_rest_rise_ns") == pytest.approx(rise_ns, abs=2e-3)
    assert figure(printed, "mirror_recent_rise_ns") == pytest.approx(rise_ns * ratio, abs=2e-3)
    assert figure(printed, "mirror_recent_rise_ratio") == pytest.approx(ratio, rel=2e-3)
    assert (figure(printed, "mirror_recent_rise_ratio") <= ratio_limit) == inside
    assert figure(printed, "mirror_rest_fall_ns") == pytest.approx(fall_ns, abs=2e-3)
    assert figure(printed, "mirror_recent_fall_ns") == pytest.approx(recent_fall_ns, abs=2e-3)
    assert figure(printed, "mirror_recent_fall_ratio") == pytest.approx(recent_fall_ns / fall_ns, rel=2e-3)

    assert figure(printed, "mirror_vddl_min_v") == pytest.approx(0.21)


# A's crossings are 100 ns apart and X must be within 10% of VDDH when A's second ramp
# starts, 77.5 ns after the first crossing. The stand-in's X takes about 0.8 ns from its
# crossing to 90%.
@pytest.mark.parametrize("rise_ns, printed_fall", [(75.0, True), (78.0, False)])
def test_recent_fall_needs_x_settled_before_the_second_edge(tmp_path, rise_ns, printed_fall):
    corner = locked_corner(TYPICAL)
    printed = run_convert(tmp_path, corner, stand_in(corner, rise_ns, 1.0, 1.2 * rise_ns, 0.5))

    assert figure(printed, "mirror_rest_rise_ns") == pytest.approx(rise_ns, abs=2e-3)
    assert figure(printed, "mirror_recent_rise_ratio") == pytest.approx(1.2, rel=2e-3)
    assert figure(printed, "mirror_rest_fall_ns") == pytest.approx(1.0, abs=2e-3)
    if printed_fall:
        assert figure(printed, "mirror_recent_fall_ratio") == pytest.approx(0.5, rel=2e-3)
    else:
        absent(printed, "mirror_recent_fall_ns")
        absent(printed, "mirror_recent_fall_ratio")


@pytest.mark.parametrize("held", [0, 1])
def test_x_that_never_moves_leaves_the_figures_unprinted(tmp_path, held):
    corner = locked_corner(TYPICAL)
    printed = run_convert(tmp_path, corner, stand_in(corner, 2.0, 1.0, held=held))
    assert figure(printed, "convert_top") == 0
    for name in ["mirror_delay_ns", "mirror_vddl_min_v", *STEADY, *EDGES]:
        absent(printed, name)


# RATE BENCH ON THE STAND-IN

def rate_flags(printed):
    return tuple(figure(printed, f"mirror_converts_{mhz}mhz") for mhz in RATES_MHZ)


# X is read 1% of a half period before each edge of lift_inv_1's input, and A crosses
# VDD/2 about 0.8 ns after that edge starts.
@pytest.mark.parametrize("short", [True, False])
def test_rate_at_its_limit(tmp_path, short):
    corner = locked_corner(TYPICAL)
    limit = spec_bound("rate_10mhz", "min")
    assert limit in RATES_MHZ
    read_ns = 0.99 * 500 / limit
    delay_ns = read_ns - 2 if short else read_ns
    printed = run_rate(tmp_path, corner, stand_in(corner, delay_ns, delay_ns))

    slower = [mhz for mhz in RATES_MHZ if mhz < limit]
    assert figure(printed, f"mirror_converts_{limit:g}mhz") == (1 if short else 0)
    assert figure(printed, "mirror_rate_mhz") == (limit if short else max(slower, default=0))
    assert (figure(printed, "mirror_rate_mhz") >= limit) == short


# A window of 150 to 170 ns after each edge of A holds the 3 MHz read alone.
@pytest.mark.parametrize("options, flags, rate", [
    ({"flipped_ns": (150, 170)}, (1, 0, 1, 1), 1),
    ({"held": 0}, (0, 0, 0, 0), 0),
    ({"held": 1}, (0, 0, 0, 0), 0),
])
def test_rate_needs_every_slower_rate(tmp_path, options, flags, rate):
    corner = locked_corner(TYPICAL)
    printed = run_rate(tmp_path, corner, stand_in(corner, 20.0, 20.0, **options))
    assert rate_flags(printed) == flags
    assert figure(printed, "mirror_rate_mhz") == rate


# SECOND SIMULATIONS OF THE SCHEMATIC
# signoff sim --schematic runs the benches on views/spice, and the decks here are written
# apart from them and measured in Python from the raw waveforms.

RUNS = [("convert", TYPICAL), ("convert", SLOW), ("rate", SLOW)]


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    """Printed figures by bench and corner, from three signoff runs side by side."""
    folder = tmp_path_factory.mktemp("signoff")
    started = {}
    for bench, corner in RUNS:
        out = folder / f"{bench}_{corner}"
        command = ["signoff", "sim", "signoff/lift.toml", bench, "--schematic", "--corner", corner, "--out", str(out)]
        started[bench, corner] = (out, subprocess.Popen(command, cwd=ROOT, text=True,
                                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT))
    figures = {}
    for (bench, corner), (out, process) in started.items():
        output, _ = process.communicate()
        # A missed row makes the exit status 1, and the figures are still printed.
        if process.returncode not in (0, 1):
            pytest.fail(f"signoff sim {bench} at {corner} failed:\n{output[-2000:]}")
        log = out / "spec" / bench / corner / "run.log"
        if not log.is_file():
            pytest.fail(f"no bench log {log}:\n{output[-2000:]}")
        figures[bench, corner] = printed_figures(log.read_text())
    return figures


def simulate(folder, corner, title, body, stop, step, probes, options=True):
    """Run a deck on the schematic netlists and return the probed vectors."""
    lines = [f"* {CELL} {title}, second simulation", *models(folder, corner)]
    if options:
        lines.append(f".option {OPTIONS}")
    lines += [f".include {SCHEMATICS / f'{name}.spice'}" for name in (CELL, DRIVER)]
    lines += [*body, ".control", "set num_threads=1", f"tran {step:g} {stop:g}",
              f"write second.raw {' '.join(probes)}", "quit", ".endc", ".end"]
    batch(folder, "\n".join(lines) + "\n", "second")
    vectors = rawfile.read(folder / "second.raw")
    return {name: rawfile.vector(vectors, name) for name in ("time", *probes)}


def ramps(start_level, edges, level, ramp):
    """PWL points of a signal that starts at start_level and toggles at each edge time."""
    points = [(0.0, start_level)]
    present = start_level
    for time in edges:
        following = level - present
        points += [(time, present), (time + ramp, following)]
        present = following
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


# STEADY STATE

HALF_S = 5e-6
PERIODS = 10


def test_steady_figures_against_ten_periods(bench_figures, tmp_path):
    corner = locked_corner(SLOW)
    vddl, vddh = corner.vdd, corner.supply("VDDH")
    edges = [HALF_S * index for index in range(1, 2 * PERIODS + 1)]
    body = [f"vh vddh 0 {vddh}", f"vl vddl 0 {vddl}",
            f"va a 0 pwl({ramps(0, edges, vddl, 1e-9)})",
            f"xdut a x vddl vddh 0 {CELL}", f"cx x 0 {LOAD_FF}f"]
    wave = simulate(tmp_path, corner, f"{PERIODS} periods at 100 kHz", body, (2 * PERIODS + 1) * HALF_S, 2e-9,
                    ["v(a)", "v(x)", "i(vh)", "i(vl)"])
    time, power = wave["time"], -(vddh * wave["i(vh)"] + vddl * wave["i(vl)"])

    periods = []
    for rise in edges[::2]:
        fall = rise + HALF_S
        rise_ns = (waveform.crossing(time, wave["v(x)"], vddh / 2, True, after=rise)
                   - waveform.crossing(time, wave["v(a)"], vddl / 2, True, after=rise)) * 1e9
        fall_ns = (waveform.crossing(time, wave["v(x)"], vddh / 2, False, after=fall)
                   - waveform.crossing(time, wave["v(a)"], vddl / 2, False, after=fall)) * 1e9
        energy_fj = waveform.integral(time, power, rise - 0.1e-6, rise + 2 * HALF_S - 0.1e-6) / 2 * 1e15
        periods.append(np.array([rise_ns, fall_ns, energy_fj]))

    # Rise and fall differ by about 4% here, so 1% catches a swapped edge.
    fourth = periods[3]
    printed = bench_figures["convert", SLOW]
    assert figure(printed, "mirror_steady_rise_ns") == pytest.approx(fourth[0], rel=0.01)
    assert figure(printed, "mirror_steady_fall_ns") == pytest.approx(fourth[1], rel=0.01)
    assert figure(printed, "mirror_steady_delay_ns") == pytest.approx(max(fourth[:2]), rel=0.01)
    assert figure(printed, "mirror_steady_energy_fj") == pytest.approx(fourth[2], rel=0.005)
    for later in periods[4:]:
        assert later == pytest.approx(fourth, rel=0.002)


# RECENT EDGES
# Four copies of the cell, one for each edge of the bench, on 45 ns ramps. A starts to move
# at 1 us and the recent edges start 100 ns later.

RAMP_S = 45e-9
FIRST_S, SECOND_S = 1e-6, 1.1e-6
EDGE_RUNS = {  # A's starting level over VDDL, its edges, and whether the measured X edge rises
    "rest_rise": (0, [FIRST_S], True),
    "recent_fall": (0, [FIRST_S, SECOND_S], False),
    "rest_fall": (1, [FIRST_S], False),
    "recent_rise": (1, [FIRST_S, SECOND_S], True),
}


def at_rail(level, high):
    return level >= 0.9 if high else level <= 0.1


# Every edge settles on the schematic at both corners. The stand-in case above leaves a
# recent fall unsettled, which must then be missing with its ratio.
@pytest.mark.parametrize("corner_name, unsettled", [(TYPICAL, []), (SLOW, [])])
def test_rest_and_recent_edges_against_separate_copies(bench_figures, tmp_path, corner_name, unsettled):
    corner = locked_corner(corner_name)
    vddl, vddh = corner.vdd, corner.supply("VDDH")
    body = [f"vh vddh 0 {vddh}", f"vl vddl 0 {vddl}"]
    for run, (start, edges, _) in EDGE_RUNS.items():
        body += [f"va_{run} a_{run} 0 pwl({ramps(start * vddl, edges, vddl, RAMP_S)})",
                 f"x{run} a_{run} x_{run} vddl vddh 0 {CELL}", f"c{run} x_{run} 0 {LOAD_FF}f"]
    probes = [f"v({pin}_{run})" for run in EDGE_RUNS for pin in ("a", "x")]
    wave = simulate(tmp_path, corner, "edges from rest and after the opposite edge", body, 3e-6, 0.5e-9, probes)
    time = wave["time"]
    printed = bench_figures["convert", corner_name]

    measured = {}
    for run, (_, edges, rising) in EDGE_RUNS.items():
        a, x = wave[f"v(a_{run})"], wave[f"v(x_{run})"]
        start, second, end = np.interp([FIRST_S - 10e-9, SECOND_S, 2.99e-6], time, x) / vddh
        # A rest edge takes X from one rail to the other. A recent one also needs X at the
        # rail it leaves when A's second ramp starts.
        if len(edges) == 1:
            settled = at_rail(start, not rising) and at_rail(end, rising)
        else:
            settled = at_rail(start, rising) and at_rail(second, not rising) and at_rail(end, rising)
        assert settled == (run not in unsettled)
        name = f"mirror_{run}_ns"
        if not settled:
            absent(printed, name)
            continue
        measured[run] = (waveform.crossing(time, x, vddh / 2, rising, after=edges[-1])
                         - waveform.crossing(time, a, vddl / 2, rising, after=edges[-1])) * 1e9
        assert figure(printed, name) == pytest.approx(measured[run], rel=0.01)

    for sense in ("rise", "fall"):
        name = f"mirror_recent_{sense}_ratio"
        if f"recent_{sense}" in measured and f"rest_{sense}" in measured:
            ratio = measured[f"recent_{sense}"] / measured[f"rest_{sense}"]
            assert figure(printed, name) == pytest.approx(ratio, rel=0.01)
        else:
            absent(printed, name)


# RATE

@pytest.mark.parametrize("mhz", [3, 10, 20])
def test_rate_flags_against_the_raw_waveform(bench_figures, tmp_path, mhz):
    corner = locked_corner(SLOW)
    vdd, vddh = corner.vdd, corner.supply("VDDH")
    half = 0.5 / (mhz * 1e6)
    edges = [half * index for index in range(1, 42)]
    body = [f"vh vddh 0 {vddh}", f"vl vddl 0 {vdd}",
            f"vin in 0 pwl({ramps(0, edges, vdd, 1e-9)})",
            f"xdrive in a vddl 0 {DRIVER}", f"xdut a x vddl vddh 0 {CELL}", "cx x 0 10f"]
    # Only levels are read, so the default tolerances serve, as in the bench.
    wave = simulate(tmp_path, corner, f"{DRIVER} driving A at {mhz} MHz", body, edges[-1], half / 400,
                    ["v(x)"], options=False)

    # The input starts low, so X starts high and is low before the second input edge.
    levels = np.interp([time - half / 100 for time in edges[1:]], wave["time"], wave["v(x)"]) / vddh
    wanted_high = np.arange(2, 42) % 2 == 1
    met = np.where(wanted_high, levels >= 0.9, levels <= 0.1)
    printed = bench_figures["rate", SLOW]
    assert figure(printed, f"mirror_converts_{mhz}mhz") == int(met.all())

    flags = rate_flags(printed)
    converting = [rate for index, rate in enumerate(RATES_MHZ) if all(flags[:index + 1])]
    assert figure(printed, "mirror_rate_mhz") == max(converting, default=0)
