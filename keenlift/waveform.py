import numpy as np


class MeasureError(Exception):
    pass


class CoarseEdge(MeasureError):
    pass


def crossing(time, values, level, rising, after=None):
    """First time at or after `after` where the waveform reaches `level` going the given way.

    A sample exactly at the level counts as reached. A waveform that stops short fails,
    never returning the nearest approach.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("waveform needs matching time and value vectors of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    signed = values - level if rising else level - values
    for index in range(max(start, 1), len(time)):
        if signed[index] >= 0 and signed[index - 1] < 0:
            span = signed[index] - signed[index - 1]
            share = -signed[index - 1] / span
            return time[index - 1] + share * (time[index] - time[index - 1])
    if start == 0 and signed[0] >= 0:
        raise MeasureError(f"waveform starts past {level:g}, so it never crosses it")
    raise MeasureError(
        f"waveform never {'rises to' if rising else 'falls to'} {level:g} "
        f"(it reaches {values[start:].max() if rising else values[start:].min():g})")


def integral(time, values, start, stop):
    """Trapezoidal integral between two times, on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points))


def samples_between(time, start, stop):
    time = np.asarray(time, dtype=float)
    return int(np.count_nonzero((time >= start) & (time <= stop)))


# EDGE MEASURES

def edge(time, source, output, input_supply, output_supply, input_rises, output_rises, start,
         slew_low=0.2, slew_high=0.8, delay_level=0.5, settle=0.02, resolution=8):
    """Delay and 20-80 transition of one output edge, in seconds.

    Each pin's thresholds are shares of its own supply, which differ in a level shifter.
    The output is searched from the start of the input ramp, because a slow input can
    move the output past its midpoint before the input gets there (a negative delay).
    """
    input_mid = crossing(time, source, delay_level * input_supply, input_rises, after=start)
    output_mid = crossing(time, output, delay_level * output_supply, output_rises, after=start)
    first, second = (slew_low, slew_high) if output_rises else (slew_high, slew_low)
    begin = crossing(time, output, first * output_supply, output_rises, after=start)
    end = crossing(time, output, second * output_supply, output_rises, after=begin)

    final = float(np.asarray(output)[-1])
    target = output_supply if output_rises else 0.0
    if abs(final - target) > settle * output_supply:
        raise MeasureError(f"output ends at {final:.4g} V, not within {settle:.0%} of {target:g} V")
    if samples_between(time, begin, end) < resolution:
        raise CoarseEdge(f"fewer than {resolution} points across the output transition")
    return output_mid - input_mid, end - begin
