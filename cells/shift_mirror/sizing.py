#!/usr/bin/env python3
import itertools
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cells.shift_mirror import circuit
from cells.shift_mirror.circuit import microns
from keenlift.characterise import CharacteriseError, read_corners
from keenlift.ngspice import SimulationError, kit_models, run_deck, run_folder, sizing_arguments
from keenlift.spice import SpiceError, size_metres

# CORNERS
# name: (process section, temperature C, corner VDDL V)
CORNERS = {
    "typ_0p60V_25C": ("mos_tt", 25, 0.60),
    "slow_0p54V_m40C": ("mos_ss", -40, 0.54),
}
LIMITS = Path("signoff/lift.limits.toml")  # VDDH of each corner
EXTRACTED = Path("build/extracted")
DRIVER = "lift_inv_1"  # drives A in benches/rate.sp

# BENCHES
# The run simulates the project's own shifter benches, as signoff runs them, on the
# extracted netlist with the candidate's gate lengths.
BENCHES = {
    "convert": Path("benches/convert.sp"),
    "rate": Path("benches/rate.sp"),
    "static": Path("benches/static_current.sp"),
}
FIGURES = {
    "convert": ("mirror_vddl_min_v", "mirror_steady_rise_ns", "mirror_steady_fall_ns",
                "mirror_steady_energy_fj", "mirror_rest_rise_ns", "mirror_rest_fall_ns",
                "mirror_recent_rise_ns", "mirror_recent_fall_ns"),
    "rate": ("mirror_rate_mhz",),
    "static": ("mirror_idd_na",),
}
NODES = ("mirror_node_a_high_v", "mirror_node_b_high_v", "mirror_node_a_low_v", "mirror_node_b_low_v")
SWEEP_FIGURES = NODES + ("mirror_steady_rise_ns", "mirror_steady_fall_ns", "mirror_steady_energy_fj")
SWEEP_V = (0.15, 0.2, 0.3, 0.4, 0.5, 0.6)  # VDDL of the chosen candidate's convert runs

# The sweep reads the inner nodes at the end of A's high and low halves of the steady
# period. The bench itself reads only ports, so that a stand-in or a faulted extraction
# without these nets still runs.
STEADY_ANCHOR = "meas tran steady_x3 find v(x) at=44.99u"
NODE_READS = (
    "meas tran mirror_node_a_high_v find v(xdut.node_a) at=39.99u",
    "meas tran mirror_node_b_high_v find v(xdut.node_b) at=39.99u",
    "meas tran mirror_node_a_low_v find v(xdut.node_a) at=44.99u",
    "meas tran mirror_node_b_low_v find v(xdut.node_b) at=44.99u",
)
PRINTED = re.compile(r"^(\w+)[ \t]*=[ \t]*(\S*)", re.MULTILINE)
FAILURE = re.compile(r"^.*(\berror\b|fatal|interrupted|timestep too small|aborted).*$",
                     re.IGNORECASE | re.MULTILINE)

# CANDIDATES
# Only gate lengths change, because a width moves the drawn diffusion and its wiring.
MIRROR_LENGTHS_NM = (1000, 1500, 2000, 3000)  # MP1 and MP2
CROSS_LENGTHS_NM = (500, 750, 1000, 1500)  # MP4 and MP5

# LIMITS
# Locked rows, then rows of our own in signoff/lift.toml, at both corners.
LOWEST_LIMIT_V = {"typ_0p60V_25C": 0.25, "slow_0p54V_m40C": 0.40}
STRETCH_V = {"typ_0p60V_25C": 0.15, "slow_0p54V_m40C": 0.30}  # stretch rows, not gating
STANDBY_LIMIT_NA = 5.0
STEADY_ENERGY_LIMIT_FJ = 50.0
RECENT_RATIO_LIMIT = 1.5
RATE_LIMIT_MHZ = 10


class SizingError(SimulationError):
    pass


# SUPPLIES

def supplies(path):
    """VDDH of each sizing corner, from the corner's params in the limits file."""
    try:
        corners = {corner.name: corner for corner in read_corners(path)}
        missing = [name for name in CORNERS if name not in corners]
        if missing:
            raise SizingError(f"{path}: no [[corner]] {', '.join(missing)}")
        return {name: corners[name].supply("VDDH") for name in CORNERS}
    except CharacteriseError as error:
        raise SizingError(str(error)) from None


# NETLIST

DEVICE_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
SIZE_FIELD = re.compile(r"\b([wl])=(\S+)")
def nanometres(text, line):
    try:
        return round(size_metres(text, f"line {line!r}") * 1e9)
    except SpiceError as error:
        raise SizingError(str(error)) from None


def schematic_device(kind, drain, gate, source):
    """The schematic device with this kind, gate and pair of channel nets."""
    channel = {drain.upper(), source.upper()}
    found = [device for device in circuit.DEVICES
             if device.kind == kind and device.gate == gate.upper()
             and {device.drain, device.source} == channel]
    if len(found) != 1:
        return None
    return found[0].name


def resize(netlist, sizes):
    """The extracted subcircuit with each device's length set from `sizes`. Every device of
    the schematic must be found, and the drawn widths must add up to the schematic's."""
    lines = []
    widths = {name: 0 for name in circuit.SIZES}
    in_cell = False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", circuit.NAME]:
            in_cell = True
        elif words[:1] == [".ends"]:
            in_cell = False
        match = DEVICE_LINE.match(line)
        if in_cell and line[:1] in ("x", "X") and not match:
            raise SizingError(f"unparsed device line: {line!r}")
        if in_cell and match:
            _, drain, gate, source, _, model, parameters = match.groups()
            kind = model[-4]
            name = schematic_device(kind, drain, gate, source)
            if name is None:
                raise SizingError(f"no schematic device for line: {line!r}")
            found = dict(SIZE_FIELD.findall(parameters))
            if set(found) != {"w", "l"}:
                raise SizingError(f"no w and l in line: {line!r}")
            widths[name] += nanometres(found["w"], line)
            line = SIZE_FIELD.sub(
                lambda field: f"l={microns(sizes[name][1])}" if field.group(1) == "l" else field.group(0),
                line)
        lines.append(line)

    missing = [name for name, width in widths.items() if width == 0]
    if missing:
        raise SizingError(f"no {circuit.NAME} device drawn for {', '.join(missing)}")
    for name, width in widths.items():
        if width != sizes[name][0]:
            raise SizingError(f"{name} is drawn {width} nm wide, the candidate has {sizes[name][0]} nm")
    return "\n".join(lines) + "\n"


# DECKS

def bench_deck(bench, library, section, temperature, vdd, vddh, cells):
    """The bench as signoff runs it: models, temperature, supplies and cells after its title."""
    lines = bench.read_text().splitlines()
    header = [f".lib {library} {section}", f".temp {temperature}", f".param vdd={vdd:g}",
              f".param vddh={vddh:g}", cells.rstrip("\n")]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def with_node_reads(text):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == STEADY_ANCHOR]
    if len(found) != 1:
        raise SizingError(f"the convert bench holds {STEADY_ANCHOR!r} {len(found)} times, not once")
    return "\n".join(lines[:found[0] + 1] + list(NODE_READS) + lines[found[0] + 1:]) + "\n"


def parse_figures(text, names):
    """The named figures that a bench printed, None for one it did not print. A repeated or
    garbled value, or any ngspice error, fails."""
    error = FAILURE.search(text)
    if error:
        raise SizingError(f"ngspice reported: {error.group(0).strip()}")
    printed = {}
    for name, value in PRINTED.findall(text):
        printed.setdefault(name.lower(), []).append(value)

    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) > 1:
            raise SizingError(f"{name} printed {len(values)} times")
        if not values:
            figures[name] = None
            continue
        try:
            value = float(values[0])
        except ValueError:
            raise SizingError(f"unparsed value {name} = {values[0]!r}") from None
        if not math.isfinite(value):
            raise SizingError(f"non-finite value {name} = {values[0]!r}")
        figures[name] = value
    return figures


# CANDIDATES

def candidate_sizes(mirror_nm, cross_nm, base=circuit.SIZES):
    sizes = dict(base)
    for name in ("mp1", "mp2"):
        sizes[name] = (base[name][0], mirror_nm)
    for name in ("mp4", "mp5"):
        sizes[name] = (base[name][0], cross_nm)
    return sizes


def gate_area(sizes):
    return sum(width * length for width, length in sizes.values()) / 1e6


@dataclass
class Candidate:
    label: str
    sizes: dict
    figures: dict = field(default_factory=dict)  # corner -> name -> value or None

    def value(self, corner, name):
        return self.figures[corner][name]

    def steady_delay(self, corner):
        values = [self.value(corner, f"mirror_steady_{sense}_ns") for sense in ("rise", "fall")]
        return None if None in values else max(values)

    def recent_ratio(self, corner, sense):
        rest = self.value(corner, f"mirror_rest_{sense}_ns")
        recent = self.value(corner, f"mirror_recent_{sense}_ns")
        return None if rest is None or recent is None else recent / rest

    def problems(self):
        found = []
        for corner in CORNERS:
            short = corner.split("_")[0]
            value = lambda name: self.value(corner, name)  # noqa: E731
            checks = (
                ("lowest VDDL", value("mirror_vddl_min_v"), lambda v: v <= LOWEST_LIMIT_V[corner], "V"),
                ("standby", value("mirror_idd_na"), lambda v: v <= STANDBY_LIMIT_NA, "nA"),
                ("steady energy", value("mirror_steady_energy_fj"), lambda v: v <= STEADY_ENERGY_LIMIT_FJ, "fJ"),
                ("steady delay", self.steady_delay(corner), lambda v: True, "ns"),
                ("recent rise ratio", self.recent_ratio(corner, "rise"), lambda v: v <= RECENT_RATIO_LIMIT, ""),
                ("recent fall ratio", self.recent_ratio(corner, "fall"), lambda v: True, ""),
                ("rate", value("mirror_rate_mhz"), lambda v: v >= RATE_LIMIT_MHZ, "MHz"),
            )
            for label, figure, meets, unit in checks:
                if figure is None:
                    found.append(f"{short} no {label}")
                elif not meets(figure):
                    found.append(f"{short} {label} {figure:.3g}{' ' + unit if unit else ''}")
        return found

    def stretch_met(self):
        return all((self.value(corner, "mirror_vddl_min_v") or math.inf) <= limit
                   for corner, limit in STRETCH_V.items())

    def worst_ratio(self):
        ratios = [self.recent_ratio(corner, sense) for corner in CORNERS for sense in ("rise", "fall")]
        return None if None in ratios else max(ratios)

    def rank(self):
        """Fewest missed rows, then the highest rate at slow, then the worst recent-edge ratio to
        0.1, then the slow corner's steady delay to 0.5 ns and its steady energy to 1 fJ, then
        the same steady figures at typ, then both stretch rows of the lowest VDDL, the standby
        current and gate area."""
        def rounded(value, step):
            return math.inf if value is None else round(value / step)

        slow, typ = "slow_0p54V_m40C", "typ_0p60V_25C"
        standby = [self.value(corner, "mirror_idd_na") for corner in CORNERS]
        return (len(self.problems()),
                -(self.value(slow, "mirror_rate_mhz") or 0),
                rounded(self.worst_ratio(), 0.1),
                rounded(self.steady_delay(slow), 0.5),
                rounded(self.value(slow, "mirror_steady_energy_fj"), 1.0),
                rounded(self.steady_delay(typ), 0.1),
                rounded(self.value(typ, "mirror_steady_energy_fj"), 1.0),
                not self.stretch_met(),
                rounded(None if None in standby else max(standby), 0.1),
                gate_area(self.sizes))


def ranked(candidates):
    return sorted(candidates, key=lambda candidate: candidate.rank())


# RUNS

def pdk_paths():
    return kit_models([section for section, _, _ in CORNERS.values()])


def evaluate(pool, folder, library, vddh, netlists, candidates):
    """Every bench at both corners for each candidate, one ngspice process per job."""
    def one(job):
        candidate, corner, bench = job
        section, temperature, vddl = CORNERS[corner]
        cells = resize(netlists[circuit.NAME], candidate.sizes)
        if bench == "rate":
            cells += netlists[DRIVER]
        label = re.sub(r"[^a-z0-9]+", "_", candidate.label.lower()).strip("_")
        name = f"{label}_{bench}_{corner}"
        deck = bench_deck(BENCHES[bench], library, section, temperature, vddl, vddh[corner], cells)
        output = run_deck(folder, name, deck)
        try:
            return parse_figures(output, FIGURES[bench])
        except SizingError as error:
            raise SizingError(f"{name}: {error}, see {folder / (name + '.log')}") from None

    jobs = [(candidate, corner, bench) for candidate in candidates for corner in CORNERS
            for bench in BENCHES]
    for (candidate, corner, _), figures in zip(jobs, pool.map(one, jobs)):
        candidate.figures.setdefault(corner, {}).update(figures)
    return candidates


def sweep(pool, folder, library, vddh, netlists, chosen):
    """The convert bench at each VDDL of SWEEP_V and both corners: inner nodes at the end of
    each half of the fourth period, and the steady figures where it converts."""
    cells = resize(netlists[circuit.NAME], chosen.sizes)

    def one(job):
        corner, level = job
        section, temperature, _ = CORNERS[corner]
        name = f"sweep_{corner}_{round(level * 1000)}mV"
        deck = bench_deck(BENCHES["convert"], library, section, temperature, level, vddh[corner], cells)
        output = run_deck(folder, name, with_node_reads(deck))
        try:
            return parse_figures(output, SWEEP_FIGURES)
        except SizingError as error:
            raise SizingError(f"{name}: {error}, see {folder / (name + '.log')}") from None

    jobs = [(corner, level) for corner in CORNERS for level in SWEEP_V]
    return dict(zip(jobs, pool.map(one, jobs)))


def read_netlists(folder):
    netlists = {}
    for cell in (circuit.NAME, DRIVER):
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise SizingError(f"missing extracted netlist {path}; run make extract first")
        netlists[cell] = path.read_text()
    return netlists


# DEVICE SURVEY
# Drain current per um of width against gate length, |VDS| 0.6 V, at both corners.
SURVEY_LENGTHS_NM = (130, 200, 300, 500, 1000, 2000)
SURVEY_GATES_V = (0.3, 0.4, 0.5)
SURVEY = re.compile(r"^SURVEY l=(\S+) vg=(\S+) n=(\S+) p=(\S+)$")


def survey_deck(library, section, temperature):
    lengths = " ".join(microns(length) for length in SURVEY_LENGTHS_NM)
    gates = " ".join(f"{gate:g}" for gate in SURVEY_GATES_V)
    return f"""* device survey, {section}, {temperature} C
.lib {library} {section}
.temp {temperature}
.param length=1u gate=0.3
vdn dn 0 0.6
vgn gn 0 {{gate}}
vdp dp 0 -0.6
vgp gp 0 {{-gate}}
xn dn gn 0 0 sg13_lv_nmos w=1u l={{length}} ng=1
xp dp gp 0 0 sg13_lv_pmos w=1u l={{length}} ng=1

.control
set num_threads=1
foreach length {lengths}
  foreach gate {gates}
    alterparam length = $length
    alterparam gate = $gate
    reset
    op
    let n = -i(vdn)
    let p = i(vdp)
    echo "SURVEY l=$length vg=$gate n=$&n p=$&p"
  end
end
quit
.endc
.end
"""


def parse_number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"unparsed number {text!r} in line: {line!r}") from None
    if not math.isfinite(value):
        raise SizingError(f"non-finite number in line: {line!r}")
    return value


def parse_survey(text):
    table = {}
    for raw in text.splitlines():
        line = raw.strip()
        if FAILURE.search(line):
            raise SizingError(f"ngspice reported: {line}")
        if not line.startswith("SURVEY"):
            continue
        match = SURVEY.match(line)
        if not match:
            raise SizingError(f"unparsed survey line: {line!r}")
        length = round(float(match.group(1).rstrip("u")) * 1000)
        gate = float(match.group(2))
        table[(length, gate)] = tuple(parse_number(match.group(index), line) for index in (3, 4))
    expected = {(length, gate) for length in SURVEY_LENGTHS_NM for gate in SURVEY_GATES_V}
    if set(table) != expected:
        raise SizingError("device survey is incomplete")
    return table


def survey(folder, library, corner):
    section, temperature, _ = CORNERS[corner]
    name = f"survey_{corner}"
    output = run_deck(folder, name, survey_deck(library, section, temperature))
    try:
        return parse_survey(output)
    except SizingError as error:
        raise SizingError(f"{name}: {error}, see {folder / (name + '.log')}") from None


def format_survey(corner, table):
    header = " ".join(f"{'L ' + microns(length):>10}" for length in SURVEY_LENGTHS_NM)
    lines = [f"{corner}: drain current per um (nA), |VDS| 0.6 V",
             f"{'device':<6} {'|VGS|':>5} {header}"]
    for index, kind in enumerate(("nmos", "pmos")):
        for gate in SURVEY_GATES_V:
            values = " ".join(f"{table[(length, gate)][index] * 1e9:10.3g}"
                              for length in SURVEY_LENGTHS_NM)
            lines.append(f"{kind:<6} {gate:5.2f} {values}")
    return "\n".join(lines)


# REPORT

def shown(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def format_candidates(candidates):
    lines = [f"{'candidate':<22} {'corner':<6} {'steady ns':>9} {'fJ':>6} {'rest r/f ns':>13} "
             f"{'recent r/f ns':>13} {'ratio r/f':>11} {'VDDL V':>6} {'MHz':>4} {'idd nA':>6} "
             f"{'gate um2':>8}  problems"]
    for candidate in candidates:
        problems = "; ".join(candidate.problems()) or "-"
        for corner in CORNERS:
            value = lambda name: candidate.value(corner, name)  # noqa: E731
            rest = f"{shown(value('mirror_rest_rise_ns'))}/{shown(value('mirror_rest_fall_ns'))}"
            recent = f"{shown(value('mirror_recent_rise_ns'))}/{shown(value('mirror_recent_fall_ns'))}"
            ratios = "/".join(shown(candidate.recent_ratio(corner, sense), 2) for sense in ("rise", "fall"))
            rate = value("mirror_rate_mhz")
            lines.append(
                f"{candidate.label:<22} {corner.split('_')[0]:<6} {shown(candidate.steady_delay(corner), 2):>9} "
                f"{shown(value('mirror_steady_energy_fj')):>6} {rest:>13} {recent:>13} {ratios:>11} "
                f"{shown(value('mirror_vddl_min_v'), 2):>6} {'-' if rate is None else f'{rate:g}':>4} "
                f"{shown(value('mirror_idd_na'), 2):>6} {gate_area(candidate.sizes):8.2f}  "
                + (problems if corner == "typ_0p60V_25C" else ""))
    return "\n".join(lines)


def format_sweep(results):
    lines = ["Chosen candidate over VDDL: NODE_A and NODE_B at the end of A's high and low halves "
             "of the fourth 100 kHz period",
             f"{'corner':<6} {'VDDL V':>6} {'A high: NODE_A':>14} {'NODE_B':>7} {'A low: NODE_A':>13} "
             f"{'NODE_B':>7} {'rise ns':>8} {'fall ns':>8} {'fJ':>6}"]
    for (corner, level), figures in results.items():
        lines.append(
            f"{corner.split('_')[0]:<6} {level:6.2f} {shown(figures['mirror_node_a_high_v'], 3):>14} "
            f"{shown(figures['mirror_node_b_high_v'], 3):>7} {shown(figures['mirror_node_a_low_v'], 3):>13} "
            f"{shown(figures['mirror_node_b_low_v'], 3):>7} {shown(figures['mirror_steady_rise_ns'], 2):>8} "
            f"{shown(figures['mirror_steady_fall_ns'], 2):>8} {shown(figures['mirror_steady_energy_fj']):>6}")
    return "\n".join(lines)


def format_sizes(sizes):
    lines = [f"{'device':<6} {'W um':>6} {'L um':>6}"]
    for device in circuit.DEVICES:
        width, length = sizes[device.name]
        lines.append(f"{device.name:<6} {width / 1000:6.2f} {length / 1000:6.2f}")
    return "\n".join(lines)


RANKING = ("Ranking: fewest missed rows (lowest VDDL, standby, steady energy, recent-rise ratio, "
           "10 MHz, at both corners), then the highest rate at slow with lift_inv_1 driving A, then "
           "the worst ratio of an edge 100 ns after the opposite one "
           "to the same edge from rest, over both corners and senses, to 0.1, because the Liberty "
           "holds only the edge from rest; then the slow corner's steady delay to 0.5 ns and steady "
           "energy to 1 fJ, then the typical corner's steady delay to 0.1 ns and energy to 1 fJ, then "
           "both stretch rows of the lowest VDDL, the standby current to 0.1 nA and the gate area.")


def main(argv=None):
    arguments = sizing_arguments(f"Size {circuit.NAME} on its extracted wiring at both corners.",
                                 "build/sizing/shift_mirror", argv)
    start = time.monotonic()
    try:
        vddh = supplies(LIMITS)
        netlists = read_netlists(EXTRACTED)
        for cell in BENCHES.values():
            if not cell.is_file():
                raise SizingError(f"missing bench {cell}")
        candidates = [Candidate("drawn", dict(circuit.SIZES))]
        for mirror_nm, cross_nm in itertools.product(MIRROR_LENGTHS_NM, CROSS_LENGTHS_NM):
            sizes = candidate_sizes(mirror_nm, cross_nm)
            if sizes != circuit.SIZES:
                candidates.append(Candidate(f"mirror {microns(mirror_nm)} cross {microns(cross_nm)}", sizes))
        for candidate in candidates:
            resize(netlists[circuit.NAME], candidate.sizes)

        library, spiceinit = pdk_paths()
        folder = run_folder(arguments.out, spiceinit, fresh=True)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            surveys = dict(zip(CORNERS, pool.map(lambda corner: survey(folder, library, corner), CORNERS)))
            evaluate(pool, folder, library, vddh, netlists, candidates)
            order = ranked(candidates)
            swept = sweep(pool, folder, library, vddh, netlists, order[0])
    except SimulationError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    levels = ", ".join(f"{vddh[corner]:g} V at {corner}" for corner in CORNERS)
    report = "\n\n".join([
        f"{circuit.NAME} sizing on {EXTRACTED / (circuit.NAME + '.spice')}, VDDH {levels}; "
        f"benches {', '.join(str(path) for path in BENCHES.values())}",
        *(format_survey(corner, table) for corner, table in surveys.items()),
        RANKING,
        "Candidates, best first\n" + format_candidates(order),
        f"chosen: {order[0].label}\n" + format_sizes(order[0].sizes),
        format_sweep(swept),
        f"{len(candidates)} candidates, {len(candidates) * len(CORNERS) * len(BENCHES) + len(swept)} bench runs, "
        f"{time.monotonic() - start:.0f} s",
    ]) + "\n"
    (folder / "sizing.txt").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
