#!/usr/bin/env python3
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
from keenlift.ngspice import (OPTIONS, SimulationError, kit_models, run_deck, run_folder,
                              sizing_arguments)

# CORNERS
# name: (process section, temperature C, corner VDDL V)
CORNERS = {
    "typ_0p60V_25C": ("mos_tt", 25, 0.60),
    "slow_0p54V_m40C": ("mos_ss", -40, 0.54),
}
LIMITS = Path("signoff/lift.limits.toml")  # VDDH of each corner
LOAD = "5f"

# STIMULUS
# A starts low and toggles every half period; X is read at the end of each half period.
HALF_PERIOD_US = 5.0
HALF_PERIODS = 4
EDGE = "1n"
SETTLE_US = 0.01  # read this far before each edge
STANDBY_WINDOW_US = 1.0
RAIL_SHARE = 0.1  # X within 10% of a VDDH rail

# SWEEP
SWEEP_MV = tuple(range(150, 601, 50))
RESOLUTION_MV = 10
FLOOR_MV = 50  # taken to fail, as in benches/convert.sp

RESULT = re.compile(r"^RESULT (.*)$")
FIELD = re.compile(r"^([a-z_0-9]+)=(\S+)$")
FAILURE = re.compile(r"\berror\b|fatal|interrupted|timestep too small", re.IGNORECASE)
# A delay measure finds no crossing where X does not switch; the run is judged by its levels.
MISSED_DELAY = re.compile(r"^Error: measure\s+(rise|fall)\s+trig\(TARG\) : out of interval$")
UNMEASURED = -1.0  # sentinel a failed meas leaves behind


class SizingError(SimulationError):
    pass


@dataclass(frozen=True)
class Run:
    """One transient at one VDDL."""
    vddl_mv: int
    node_a: tuple  # V at the end of each half period
    node_b: tuple
    x: tuple
    idd: tuple  # A, VDDH plus VDDL, mean over the last microsecond of each half period
    rise_delay: float  # s, or None where X never crossed
    fall_delay: float

    def converts(self, vddh):
        for index, level in enumerate(self.x):
            high = index % 2 == 1
            if high and level < (1 - RAIL_SHARE) * vddh:
                return False
            if not high and level > RAIL_SHARE * vddh:
                return False
        return True

    @property
    def delay(self):
        if self.rise_delay is None or self.fall_delay is None:
            return None
        return max(self.rise_delay, self.fall_delay)

    @property
    def standby(self):
        """The worse of the two states, each at the end of its last half period."""
        return max(self.idd[-2:])


@dataclass
class Sweep:
    corner: str
    vddh: float  # V
    runs: dict = field(default_factory=dict)  # VDDL mV -> Run

    def lowest(self):
        """Lowest converting VDDL above which every swept VDDL converts, or None."""
        ordered = sorted(self.runs)
        lowest = None
        for vddl_mv in reversed(ordered):
            if not self.runs[vddl_mv].converts(self.vddh):
                break
            lowest = vddl_mv
        return lowest

    def bracket(self):
        """The converting VDDL found so far and the failing one below it (FLOOR_MV untried)."""
        lowest = self.lowest()
        if lowest is None:
            return None
        below = [vddl for vddl in self.runs if vddl < lowest]
        return (max(below) if below else FLOOR_MV, lowest)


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


# DECK

def stimulus():
    half = HALF_PERIOD_US
    return f"pulse(0 {{vddl}} {half}u {EDGE} {EDGE} {half}u {2 * half}u)"


def read_points():
    return [(index + 1) * HALF_PERIOD_US - SETTLE_US for index in range(HALF_PERIODS)]


def write_deck(library, section, temperature, vddh, sizes, vddls_mv, title):
    half = HALF_PERIOD_US
    stop = HALF_PERIODS * half
    reads = []
    for index, point in enumerate(read_points()):
        reads += [
            f"meas tran a{index} find v(xdut.node_a) at={point}u",
            f"meas tran b{index} find v(xdut.node_b) at={point}u",
            f"meas tran x{index} find v(x) at={point}u",
            f"meas tran h{index} avg i(vh) from={point - STANDBY_WINDOW_US}u to={point}u",
            f"meas tran l{index} avg i(vl) from={point - STANDBY_WINDOW_US}u to={point}u",
        ]
    fields = " ".join(
        f"a{i}=$&a{i} b{i}=$&b{i} x{i}=$&x{i} h{i}=$&h{i} l{i}=$&l{i}" for i in range(HALF_PERIODS))
    levels = " ".join(f"{mv / 1000:g}" for mv in vddls_mv)
    reads_text = "\n".join(reads)
    return f"""* {title}
.lib {library} {section}
.temp {temperature}
.param vddl=0.6 vddh={vddh:g}
.option {OPTIONS}
{circuit.subcircuit(sizes)}
vh vddh 0 {{vddh}}
vl vddl 0 {{vddl}}
va a 0 {stimulus()}
xdut a x vddl vddh 0 {circuit.NAME}
cx x 0 {LOAD}

.control
set num_threads=1
foreach level {levels}
  alterparam vddl = $level
  reset
  tran 1n {stop}u
  let rise = {UNMEASURED}
  let fall = {UNMEASURED}
  meas tran rise trig v(a) val=$level/2 rise=1 targ v(x) val={vddh / 2:g} rise=1
  meas tran fall trig v(a) val=$level/2 fall=1 targ v(x) val={vddh / 2:g} fall=1
{reads_text}
  echo "RESULT vddl=$level rise=$&rise fall=$&fall {fields}"
end
quit
.endc
.end
"""


# PARSING

def parse_number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"unparsed number {text!r} in line: {line!r}") from None
    if not math.isfinite(value):
        raise SizingError(f"non-finite number in line: {line!r}")
    return value


def parse_runs(text, expected_mv):
    runs = {}
    for raw in text.splitlines():
        line = raw.strip()
        if FAILURE.search(line) and not MISSED_DELAY.match(line):
            raise SizingError(f"ngspice reported: {line}")
        match = RESULT.match(line)
        if not match:
            continue

        values = {}
        for word in match.group(1).split():
            pair = FIELD.match(word)
            if not pair:
                raise SizingError(f"unparsed field {word!r} in line: {line!r}")
            values[pair.group(1)] = parse_number(pair.group(2), line)
        needed = ["vddl", "rise", "fall"] + [
            f"{key}{index}" for index in range(HALF_PERIODS) for key in "abxhl"]
        missing = [key for key in needed if key not in values]
        if missing:
            raise SizingError(f"missing {', '.join(missing)} in line: {line!r}")

        vddl_mv = round(values["vddl"] * 1000)
        if vddl_mv in runs:
            raise SizingError(f"VDDL {vddl_mv} mV reported twice")
        delays = []
        for key in ("rise", "fall"):
            delay = values[key]
            if delay == UNMEASURED or delay >= HALF_PERIOD_US * 1e-6:
                delays.append(None)
            elif delay <= 0:
                raise SizingError(f"{key} delay {delay} is not positive in line: {line!r}")
            else:
                delays.append(delay)
        indices = range(HALF_PERIODS)
        runs[vddl_mv] = Run(
            vddl_mv,
            node_a=tuple(values[f"a{i}"] for i in indices),
            node_b=tuple(values[f"b{i}"] for i in indices),
            x=tuple(values[f"x{i}"] for i in indices),
            # supply currents flow out of the sources' positive nodes
            idd=tuple(-(values[f"h{i}"] + values[f"l{i}"]) for i in indices),
            rise_delay=delays[0],
            fall_delay=delays[1],
        )

    missing = sorted(set(expected_mv) - set(runs))
    if missing:
        raise SizingError(f"no result for VDDL {', '.join(str(mv) for mv in missing)} mV")
    unexpected = sorted(set(runs) - set(expected_mv))
    if unexpected:
        raise SizingError(f"unexpected result for VDDL {', '.join(str(mv) for mv in unexpected)} mV")
    return runs


# RUNS

def pdk_paths():
    return kit_models([section for section, _, _ in CORNERS.values()])


def simulate(folder, library, sizes, corner, vddh, vddls_mv, name):
    section, temperature, _ = CORNERS[corner]
    title = f"{circuit.NAME} sizing run {name}, {corner}"
    deck = write_deck(library, section, temperature, vddh, sizes, vddls_mv, title)
    output = run_deck(folder, name, deck)
    try:
        return parse_runs(output, vddls_mv)
    except SizingError as error:
        raise SizingError(f"{name}: {error}, see {folder / (name + '.log')}") from None


def sweep(folder, library, sizes, corner, vddh, label, points=()):
    """The corner's VDDL and the given points, then bisection to the resolution and a run
    just below the result."""
    top = round(CORNERS[corner][2] * 1000)
    result = Sweep(corner, vddh)
    result.runs.update(simulate(folder, library, sizes, corner, vddh, sorted({top, *points}),
                                f"{label}_{corner}_sweep"))
    step = 0
    while True:
        pair = result.bracket()
        if pair is None:
            return result
        low, high = pair
        if high - low <= RESOLUTION_MV:
            if low in result.runs or high - RESOLUTION_MV < FLOOR_MV:
                return result
            middle = high - RESOLUTION_MV
        else:
            middle = max((low + high) // 2 // RESOLUTION_MV * RESOLUTION_MV, low + RESOLUTION_MV)
        step += 1
        result.runs.update(simulate(folder, library, sizes, corner, vddh, [middle],
                                    f"{label}_{corner}_bisect{step}"))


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


# CANDIDATES
# Each variant changes one group of devices; a round tries every variant on the best
# candidate so far.
VARIANTS = (
    ("mirror L 0.3u", {"mp1": (None, 300), "mp2": (None, 300)}),
    ("mirror L 0.5u", {"mp1": (None, 500), "mp2": (None, 500)}),
    ("mirror L 1u", {"mp1": (None, 1000), "mp2": (None, 1000)}),
    ("mirror L 2u", {"mp1": (None, 2000), "mp2": (None, 2000)}),
    ("mirror 1:1", {"mp2": (1000, None)}),
    ("mirror 1:2", {"mp2": (2000, None)}),
    ("mirror 1:3", {"mp2": (3000, None)}),
    ("feedback W 0.5u", {"mp3": (500, None)}),
    ("feedback W 2u", {"mp3": (2000, None)}),
    ("feedback L 0.13u", {"mp3": (None, 130)}),
    ("input pull-downs W 0.5u", {"mn1": (500, None), "mn2": (500, None)}),
    ("input pull-downs W 2u", {"mn1": (2000, None), "mn2": (2000, None)}),
    ("input pull-downs L 0.3u", {"mn1": (None, 300), "mn2": (None, 300)}),
    ("input pull-downs L 1u", {"mn1": (None, 1000), "mn2": (None, 1000)}),
    ("second stage W 0.3u", {"mn3": (300, None), "mn4": (300, None)}),
    ("second stage W 1u", {"mn3": (1000, None), "mn4": (1000, None)}),
    ("second stage W 2u", {"mn3": (2000, None), "mn4": (2000, None)}),
    ("second stage L 0.3u", {"mn3": (None, 300), "mn4": (None, 300)}),
    ("second stage L 1u", {"mn3": (None, 1000), "mn4": (None, 1000)}),
    ("cross pair L 0.5u", {"mp4": (None, 500), "mp5": (None, 500)}),
    ("cross pair L 2u", {"mp4": (None, 2000), "mp5": (None, 2000)}),
    ("cross pair L 4u", {"mp4": (None, 4000), "mp5": (None, 4000)}),
    ("input inverter P W 1u", {"mp6": (1000, None)}),
    ("input inverter P W 4u", {"mp6": (4000, None)}),
    ("input inverter N L 0.13u", {"mn5": (None, 130)}),
    ("input inverter N L 1u", {"mn5": (None, 1000)}),
    ("output inverter L 0.3u", {"mn6": (None, 300), "mp7": (None, 300)}),
)
ROUNDS = 4
GATE_AREA_LIMIT = 12.0  # um2, about what the side strips and the island hold

# MATCHED PAIRS
# A variant must change both devices of a pair alike. The layout draws MN3 with MN4 and MP4
# with MP5 as one strip each, from the first device's size. The mirror's widths set its
# ratio, so only its lengths are paired.
MATCHED_PAIRS = (
    ("mn1", "mn2", "WL"),
    ("mn3", "mn4", "WL"),
    ("mp4", "mp5", "WL"),
    ("mp1", "mp2", "L"),
)

# LOCKED LIMITS
STANDBY_LIMIT = 5e-9  # A
LOWEST_LIMIT_MV = {"typ_0p60V_25C": 250, "slow_0p54V_m40C": 400}
STRETCH_MV = {"typ_0p60V_25C": 150, "slow_0p54V_m40C": 300}  # stretch rows, not gating


def check_variant(label, changes):
    """Refuse an unknown device, a size that is not a whole number of nm above zero, and a
    change to one device of a matched pair that the other does not share."""
    if not changes:
        raise SizingError(f"variant {label!r} changes no device")
    for name, size in changes.items():
        if name not in circuit.SIZES:
            raise SizingError(f"variant {label!r}: no device {name}")
        if not isinstance(size, tuple) or len(size) != 2:
            raise SizingError(f"variant {label!r}: {name} {size!r} is not (W, L)")
        for dimension, value in zip("WL", size):
            if value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, int):
                raise SizingError(f"variant {label!r}: {name} {dimension} {value!r} is not a whole number of nm")
            if value <= 0:
                raise SizingError(f"variant {label!r}: {name} {dimension} {value} nm is not above zero")

    for first, second, dimensions in MATCHED_PAIRS:
        for dimension in dimensions:
            index = "WL".index(dimension)
            values = [changes.get(name, (None, None))[index] for name in (first, second)]
            if values[0] != values[1]:
                raise SizingError(f"variant {label!r} changes {dimension} of {first} and {second} "
                                  f"unalike ({values[0]} and {values[1]})")


def check_variants(variants):
    if not variants:
        raise SizingError("no variants to try")
    for label, changes in variants:
        check_variant(label, changes)


def apply(sizes, changes):
    result = dict(sizes)
    for name, (width, length) in changes.items():
        old_width, old_length = result[name]
        result[name] = (old_width if width is None else width,
                        old_length if length is None else length)
    return result


def gate_area(sizes):
    return sum(width * length for width, length in sizes.values()) / 1e6


@dataclass
class Candidate:
    label: str
    sizes: dict
    sweeps: dict = field(default_factory=dict)  # corner -> Sweep

    def lowest(self, corner):
        return self.sweeps[corner].lowest()

    def corner_run(self, corner):
        return self.sweeps[corner].runs[round(CORNERS[corner][2] * 1000)]

    def standby(self):
        return max(self.corner_run(corner).standby for corner in CORNERS)

    def delay(self):
        delays = [self.corner_run(corner).delay for corner in CORNERS]
        return None if None in delays else max(delays)

    def problems(self):
        found = []
        for corner, limit in LOWEST_LIMIT_MV.items():
            lowest = self.lowest(corner)
            if lowest is None or lowest > limit:
                found.append(f"{corner} lowest VDDL {lowest} mV")
        if self.standby() > STANDBY_LIMIT:
            found.append(f"standby {self.standby() * 1e9:.2f} nA")
        if self.delay() is None:
            found.append("no delay at a corner VDDL")
        if gate_area(self.sizes) > GATE_AREA_LIMIT:
            found.append(f"gate area {gate_area(self.sizes):.1f} um2")
        return found

    def stretch_met(self):
        return all(self.lowest(corner) <= limit for corner, limit in STRETCH_MV.items())

    def rank(self):
        """The stretch lowest VDDL first, then delay to the ns, standby to 0.1 nA, and gate
        area. A lower VDDL beyond the stretch row is not worth delay or area."""
        return (not self.stretch_met(), round(self.delay() * 1e9),
                round(self.standby() * 1e10), gate_area(self.sizes))


def best(candidates):
    fitting = [candidate for candidate in candidates if not candidate.problems()]
    if not fitting:
        raise SizingError("no candidate meets the locked limits")
    return min(fitting, key=lambda candidate: candidate.rank())


def evaluate(pool, folder, library, vddh, candidates, points=()):
    """Both corners of every candidate, one ngspice process a corner at a time."""
    def one(job):
        candidate, corner = job
        label = re.sub(r"[^a-z0-9]+", "_", candidate.label.lower())
        return sweep(folder, library, candidate.sizes, corner, vddh[corner], label, points)

    jobs = [(candidate, corner) for candidate in candidates for corner in CORNERS]
    for (candidate, corner), result in zip(jobs, pool.map(one, jobs)):
        candidate.sweeps[corner] = result
    return candidates


# REPORT

def volts(mv):
    return "none" if mv is None else f"{mv / 1000:.2f}"


def nanoseconds(seconds):
    return "-" if seconds is None else f"{seconds * 1e9:.1f}"


def format_candidates(candidates):
    lines = [f"{'candidate':<28} {'typ V':>6} {'slow V':>6} {'idd nA':>7} {'delay ns':>9} "
             f"{'gate um2':>8}  problems"]
    for candidate in candidates:
        lines.append(
            f"{candidate.label:<28} {volts(candidate.lowest('typ_0p60V_25C')):>6} "
            f"{volts(candidate.lowest('slow_0p54V_m40C')):>6} {candidate.standby() * 1e9:7.2f} "
            f"{nanoseconds(candidate.delay()):>9} {gate_area(candidate.sizes):8.2f}  "
            + ("; ".join(candidate.problems()) or "-"))
    return "\n".join(lines)


def format_sweep(result):
    lines = [f"{result.corner}: lowest converting VDDL {volts(result.lowest())} V",
             f"{'VDDL':>5} {'conv':>4} {'NODE_A at end of half period':>28} "
             f"{'NODE_B at end of half period':>28} {'idd nA':>7} {'rise ns':>8} {'fall ns':>8}"]
    for vddl_mv, run in sorted(result.runs.items()):
        node_a = " ".join(f"{value:6.3f}" for value in run.node_a)
        node_b = " ".join(f"{value:6.3f}" for value in run.node_b)
        lines.append(
            f"{vddl_mv / 1000:5.2f} {'yes' if run.converts(result.vddh) else 'no':>4} {node_a:>28} "
            f"{node_b:>28} {run.standby * 1e9:7.2f} {nanoseconds(run.rise_delay):>8} "
            f"{nanoseconds(run.fall_delay):>8}")
    return "\n".join(lines)


def format_sizes(sizes):
    lines = [f"{'device':<6} {'W um':>6} {'L um':>6}"]
    for device in circuit.DEVICES:
        width, length = sizes[device.name]
        lines.append(f"{device.name:<6} {width / 1000:6.2f} {length / 1000:6.2f}")
    return "\n".join(lines)


def main(argv=None):
    arguments = sizing_arguments(f"Size {circuit.NAME} at both corners.",
                                 "build/sizing/shift_mirror", argv)
    start = time.monotonic()
    try:
        check_variants(VARIANTS)
        vddh = supplies(LIMITS)
        library, spiceinit = pdk_paths()
        folder = run_folder(arguments.out, spiceinit, fresh=True)

        tried = []
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            surveys = dict(zip(CORNERS, pool.map(lambda corner: survey(folder, library, corner),
                                                 CORNERS)))
            current = evaluate(pool, folder, library, vddh,
                               [Candidate("start", dict(circuit.SIZES))])[0]
            tried.append(current)
            for round_number in range(1, ROUNDS + 1):
                variants = [Candidate(f"r{round_number} {label}", apply(current.sizes, changes))
                            for label, changes in VARIANTS]
                variants = [variant for variant in variants if variant.sizes != current.sizes]
                tried += evaluate(pool, folder, library, vddh, variants)
                chosen = best([current] + variants)
                if chosen is current:
                    break
                current = chosen
            final = evaluate(pool, folder, library, vddh,
                             [Candidate(f"{current.label}, swept", current.sizes)], SWEEP_MV)[0]
            tried.append(final)
        runs = sum(len(candidate.sweeps[corner].runs) for candidate in tried for corner in CORNERS)
    except SimulationError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    levels = ", ".join(f"{vddh[corner]:g} V at {corner}" for corner in CORNERS)
    report = "\n\n".join([
        f"{circuit.NAME} sizing, VDDH {levels}, {LOAD}F on X, "
        f"{1 / (2 * HALF_PERIOD_US):g} MHz square wave on A",
        *(format_survey(corner, table) for corner, table in surveys.items()),
        format_candidates(tried),
        f"chosen: {current.label}\n" + format_sizes(current.sizes),
        *(format_sweep(final.sweeps[corner]) for corner in CORNERS),
        f"{len(tried)} candidates, {runs} transient runs, {time.monotonic() - start:.0f} s",
    ]) + "\n"
    (folder / "sizing.txt").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
