import numpy as np
import pytest

from keenlift.waveform import MeasureError, crossing, edge, integral

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])


# CROSSINGS

def test_rising_wave_that_just_reaches_the_level_crosses():
    values = np.array([0.0, 0.1, 0.3, 0.5, 0.5])
    assert crossing(TIME, values, 0.5, rising=True) == pytest.approx(3.0)


def test_rising_wave_that_stops_just_short_fails():
    values = np.array([0.0, 0.1, 0.3, 0.4999, 0.4999])
    with pytest.raises(MeasureError, match="never rises"):
        crossing(TIME, values, 0.5, rising=True)


def test_falling_wave_just_reaching_and_just_short():
    assert crossing(TIME, [0.6, 0.5, 0.3, 0.12, 0.12], 0.12, rising=False) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="never falls"):
        crossing(TIME, [0.6, 0.5, 0.3, 0.1201, 0.1201], 0.12, rising=False)


def test_crossing_interpolates_between_points():
    assert crossing(TIME, [0.0, 0.0, 0.2, 0.6, 0.6], 0.3, rising=True) == pytest.approx(2.25)


def test_crossing_in_the_wrong_direction_is_not_taken():
    with pytest.raises(MeasureError):
        crossing(TIME, [0.6, 0.4, 0.2, 0.0, 0.0], 0.3, rising=True)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        crossing(TIME, [0.0, 1.0], 0.5, rising=True)
    with pytest.raises(MeasureError):
        crossing([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], 0.5, rising=True)


# INTEGRAL

def test_integral_of_a_ramp_over_part_of_the_window():
    assert integral(TIME, TIME * 2.0, 1.0, 3.0) == pytest.approx(8.0)
    assert integral(TIME, TIME * 2.0, 0.5, 2.5) == pytest.approx(6.0)


def test_integral_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        integral(TIME, TIME, 0.0, 4.5)


# EDGES

def ramp_pair(output_end):
    time = np.linspace(0.0, 10.0, 1001)
    source = np.clip(time - 1.0, 0.0, 1.0)
    output = np.clip(1.0 - (time - 3.0) / 4.0, output_end, 1.0)
    return time, source, output


def test_edge_gives_delay_and_transition():
    time, source, output = ramp_pair(0.0)
    delay, transition = edge(time, source, output, 1.0, 1.0, True, False, 1.0)
    assert delay == pytest.approx(5.0 - 1.5)
    assert transition == pytest.approx(2.4)


def test_edge_whose_output_does_not_settle_fails():
    time, source, output = ramp_pair(0.1)
    with pytest.raises(MeasureError, match="not within"):
        edge(time, source, output, 1.0, 1.0, True, False, 1.0)


def test_output_that_moves_before_the_input_midpoint_gives_a_negative_delay():
    time = np.linspace(0.0, 10.0, 1001)
    source = np.clip((time - 1.0) / 8.0, 0.0, 1.0)
    output = np.clip(1.0 - (time - 1.5), 0.0, 1.0)
    delay, _ = edge(time, source, output, 1.0, 1.0, True, False, 1.0)
    assert delay == pytest.approx(2.0 - 5.0)


def test_coarse_output_edge_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    source = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    output = np.array([1.0, 1.0, 1.0, 0.0, 0.0])
    with pytest.raises(MeasureError, match="fewer than"):
        edge(time, source, output, 1.0, 1.0, True, False, 1.0)
