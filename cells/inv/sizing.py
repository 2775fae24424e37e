#!/usr/bin/env python3
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from keenlift.ngspice import SimulationError, kit_models, run_deck, run_folder, sizing_arguments

# CORNER
CORNER = "typ_0p60V_25C"
PROCESS_SECTION = "mos_tt"
SUPPLY = 0.60  # V
TEMPERATURE = 25  # C

# LAYOUT LIMITS (nm)
LENGTH_NM = 130
GRID_NM = 10
WN_LIMITS_NM = (150, 700)
WP_LIMITS_NM = (150, 1120)

# SWEEP
WN_POINTS_NM = (400, 500, 600, 700)
COARSE_STEP_NM = 100

# STIMULUS
RAMP = "0.5n 100p 100p 3.5n 10n"
STOP_TIME = "8n"
TIME_STEP = "1p"
LOAD_COUNT = 4


RESULT_LINE = re.compile(r"^RESULT wp=(\S+) tphl=(\S+) tplh=(\S+)$")
FAILURE_LINE = re.compile(r"\berror\b|failed|interrupted", re.IGNORECASE)
WIDTH_TEXT = re.compile(r"^(\d+(?:\.\d+)?)u$")


class SizingError(SimulationError):
    pass


@dataclass(frozen=True)
class Point:
    wp_nm: int
    tphl: float  # s
    tplh: float  # s

    @property
    def ratio(self):
        return self.tplh / self.tphl


@dataclass(frozen=True)
class Choice:
    wn_nm: int
    point: Point
    reached: bool  # ratio crosses 1 inside the Wp limit


# WIDTHS

def microns(width_nm):
    return f"{width_nm / 1000:.2f}u"


def parse_width(text):
    match = WIDTH_TEXT.match(text)
    if not match:
        raise SizingError(f"width {text!r} is not in microns with a 'u' suffix")
    return round(float(match.group(1)) * 1000)


def check_width(width_nm, limits, name):
    low, high = limits
    if width_nm % GRID_NM:
        raise SizingError(f"{name} {microns(width_nm)} is off the {GRID_NM} nm grid")
    if not low <= width_nm <= high:
        raise SizingError(
            f"{name} {width_nm / 1000:.3f}u is outside {microns(low)} to {microns(high)}")
    return width_nm


def check_grid(widths_nm, limits, name):
    """Refuse an empty or repeated sweep, and any width off the grid or outside the limits."""
    if not widths_nm:
        raise SizingError(f"no {name} to sweep")
    for width_nm in widths_nm:
        if isinstance(width_nm, bool) or not isinstance(width_nm, int):
            raise SizingError(f"{name} {width_nm!r} is not a whole number of nm")
        check_width(width_nm, limits, name)
    if len(set(widths_nm)) != len(widths_nm):
        raise SizingError(f"repeated {name} in the sweep")
    return widths_nm


def coarse_grid(limits=WP_LIMITS_NM, step=COARSE_STEP_NM):
    low, high = limits
    grid = list(range(low, high, step))
    return grid + [high]


def fine_grid(low_nm, high_nm):
    return list(range(low_nm + GRID_NM, high_nm, GRID_NM))


# SELECTION

def bracket(points):
    """Neighbouring pair of points whose ratios straddle 1, or None."""
    # The ratio is not monotonic below about 0.35u (PMOS narrow-width effect at
    # 0.60 V), so every neighbouring pair is checked instead of bisecting.
    ordered = sorted(points, key=lambda point: point.wp_nm)
    for narrow, wide in zip(ordered, ordered[1:]):
        if narrow.ratio >= 1.0 >= wide.ratio:
            return narrow, wide
    return None


def pick_balanced(wn_nm, points, limits=WP_LIMITS_NM):
    if not points:
        raise SizingError(f"no points for Wn {microns(wn_nm)}")
    for point in points:
        check_width(point.wp_nm, limits, "Wp")
    wps = [point.wp_nm for point in points]
    if len(set(wps)) != len(wps):
        raise SizingError(f"repeated Wp in the table for Wn {microns(wn_nm)}")

    # Ties go to the narrower PMOS to save area and input load.
    best = min(points, key=lambda point: (abs(point.ratio - 1.0), point.wp_nm))
    ratios = [point.ratio for point in points]
    reached = min(ratios) <= 1.0 <= max(ratios)
    return Choice(wn_nm, best, reached)


def choose_pair(choices):
    fitting = [choice for choice in choices if choice.reached]
    if not fitting:
        raise SizingError("no Wn reaches a balanced Wp inside the Wp limit")
    return max(fitting, key=lambda choice: choice.wn_nm)


# PARSING

def result_matches(text, pattern=None):
    """Each RESULT line with its match; a failure word or a garbled RESULT line fails."""
    pattern = pattern or RESULT_LINE
    for line in text.splitlines():
        line = line.strip()
        if FAILURE_LINE.search(line):
            raise SizingError(f"ngspice reported: {line}")
        if not line.startswith("RESULT"):
            continue

        match = pattern.match(line)
        if not match:
            raise SizingError(f"unparsed result line: {line!r}")
        yield line, match


def parse_results(text, expected_wps_nm):
    points = {}
    for line, match in result_matches(text):
        wp_nm = parse_width(match.group(1))
        try:
            tphl, tplh = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise SizingError(f"unparsed delay in line: {line!r}") from None
        for delay in (tphl, tplh):
            if not math.isfinite(delay) or delay <= 0.0:
                raise SizingError(f"delay out of range in line: {line!r}")
        if wp_nm in points:
            raise SizingError(f"Wp {microns(wp_nm)} reported twice")
        points[wp_nm] = Point(wp_nm, tphl, tplh)

    expected = set(expected_wps_nm)
    missing = sorted(expected - set(points))
    if missing:
        raise SizingError(
            "missing measures for Wp " + ", ".join(microns(wp) for wp in missing))
    unexpected = sorted(set(points) - expected)
    if unexpected:
        raise SizingError(
            "unexpected measures for Wp " + ", ".join(microns(wp) for wp in unexpected))
    return [points[wp] for wp in sorted(points)]


# BENCH

def write_deck(library_path, wn_nm, wps_nm, title):
    half = f"{SUPPLY / 2:.2f}"
    loads = "\n".join(
        f"XLOAD{index} y load{index} vdd 0 lift_inv_1" for index in range(1, LOAD_COUNT + 1))
    widths = " ".join(microns(wp) for wp in wps_nm)
    return f"""* {title}
.lib {library_path} {PROCESS_SECTION}
.param wn={microns(wn_nm)} wp={microns(wps_nm[0])}
.temp {TEMPERATURE}

.subckt lift_inv_1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w={{wp}} l={microns(LENGTH_NM)} ng=1
XMN Y A VSS VSS sg13_lv_nmos w={{wn}} l={microns(LENGTH_NM)} ng=1
.ends

VDD vdd 0 {SUPPLY:.2f}
VIN in 0 pulse(0 {SUPPLY:.2f} {RAMP})
XDRIVE in a vdd 0 lift_inv_1
XDUT a y vdd 0 lift_inv_1
{loads}

.control
set num_threads=1
foreach width {widths}
  alterparam wp = $width
  reset
  tran {TIME_STEP} {STOP_TIME}
  meas tran tphl trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
  meas tran tplh trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
  echo "RESULT wp=$width tphl=$&tphl tplh=$&tplh"
end
quit
.endc
.end
"""


def pdk_paths():
    return kit_models([PROCESS_SECTION])


def measure(folder, library, wn_nm, wps_nm, stage):
    name = f"inv_wn{microns(wn_nm)[:-1].replace('.', 'p')}_{stage}"
    title = f"lift_inv_1 FO4 sizing bench, {CORNER}, Wn {microns(wn_nm)}, {stage} sweep"
    output = run_deck(folder, name, write_deck(library, wn_nm, wps_nm, title))
    try:
        return parse_results(output, wps_nm)
    except SizingError as error:
        raise SizingError(f"{name}: {error}, see {folder / (name + '.log')}") from None


def size_wn(folder, library, wn_nm):
    check_width(wn_nm, WN_LIMITS_NM, "Wn")
    points = measure(folder, library, wn_nm, coarse_grid(), "coarse")

    # Refine only inside a bracket; without one the limit decides the point.
    pair = bracket(points)
    if pair:
        fine = fine_grid(pair[0].wp_nm, pair[1].wp_nm)
        if fine:
            points += measure(folder, library, wn_nm, fine, "fine")
    return pick_balanced(wn_nm, points), len(points)


# REPORT

def format_table(choices):
    lines = [f"{'Wn':>6} {'Wp':>6} {'tpHL ps':>8} {'tpLH ps':>8} {'ratio':>6}  note"]
    for choice in sorted(choices, key=lambda item: item.wn_nm):
        point = choice.point
        if choice.reached:
            note = "balanced"
        elif point.ratio > 1.0:
            note = f"ratio above 1 at Wp {microns(point.wp_nm)}, balance needs a wider PMOS"
        else:
            note = f"ratio below 1 at Wp {microns(point.wp_nm)}, balance needs a narrower PMOS"
        lines.append(
            f"{microns(choice.wn_nm):>6} {microns(point.wp_nm):>6} "
            f"{point.tphl * 1e12:8.1f} {point.tplh * 1e12:8.1f} {point.ratio:6.3f}  {note}")
    return "\n".join(lines)


def main(argv=None):
    arguments = sizing_arguments(f"Size lift_inv_1 at {CORNER}.", "build/sizing/inv", argv)
    start = time.monotonic()
    try:
        check_grid(WN_POINTS_NM, WN_LIMITS_NM, "Wn")
        check_grid(coarse_grid(), WP_LIMITS_NM, "Wp")
        library, spiceinit = pdk_paths()
        folder = run_folder(arguments.out, spiceinit)

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda wn: size_wn(folder, library, wn), WN_POINTS_NM))
        choices = [choice for choice, _ in results]
        simulated = sum(count for _, count in results)
        chosen = choose_pair(choices)
    except SimulationError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    table = format_table(choices)
    summary = (
        f"chosen: Wn {microns(chosen.wn_nm)} Wp {microns(chosen.point.wp_nm)}, "
        f"the largest Wn whose balanced Wp fits the {microns(WP_LIMITS_NM[1])} limit")
    report = (
        f"lift_inv_1 {CORNER} FO4\n{table}\n{summary}\n"
        f"{simulated} transient runs, {time.monotonic() - start:.1f} s\n")
    (folder / "sizing.txt").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
