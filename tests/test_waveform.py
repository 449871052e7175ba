import math

import numpy as np
import pytest

from bistable import cells, kit
from bistable.measure import bench, waveform
from bistable.measure.layout import Capture, capture_stimulus
from bistable.measure.waveform import WaveformError

VDD = 1.8

# Straight ramps between 0 and 1.8 V, times in ns: a 1 ns rise from 1 to 2, a 2 ns
# fall from 4 to 6 and a 0.5 ns rise from 7 to 7.5.
TIME = [0.0, 1.0, 2.0, 4.0, 6.0, 7.0, 7.5, 9.0]
PULSES = [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD]


# crossings

def test_crossings_of_straight_ramps():
    # 0.9 V is half way up each ramp: 1 + 0.5 * 1, 4 + 0.5 * 2 and 7 + 0.5 * 0.5
    assert waveform.crossings(TIME, PULSES, 0.9) == pytest.approx([1.5, 5.0, 7.25])
    assert waveform.crossings(TIME, PULSES, 0.9, "rise") == pytest.approx([1.5, 7.25])
    assert waveform.crossings(TIME, PULSES, 0.9, "fall") == pytest.approx([5.0])

    # 0.45 V is a quarter up: 1 + 0.25 * 1, and three quarters down the fall: 4 + 0.75 * 2
    assert waveform.crossings(TIME, PULSES, 0.45) == pytest.approx([1.25, 5.5, 7.125])


def test_crossing_levels_outside_the_swing():
    assert len(waveform.crossings(TIME, PULSES, VDD + 0.01)) == 0
    assert len(waveform.crossings(TIME, PULSES, -0.01)) == 0


def test_unknown_direction():
    with pytest.raises(WaveformError):
        waveform.crossings(TIME, PULSES, 0.9, "up")


def test_first_and_last_crossing():
    assert waveform.first_crossing(TIME, PULSES, 0.9, "rise") == pytest.approx(1.5)
    assert waveform.last_crossing(TIME, PULSES, 0.9, "rise") == pytest.approx(7.25)
    assert waveform.first_crossing(TIME, PULSES, 0.9, "fall") == pytest.approx(5.0)
    assert waveform.last_crossing(TIME, PULSES, 0.9, "fall") == pytest.approx(5.0)


def test_crossing_window_limits():
    # after and before are strict: a crossing on the limit is left out
    assert waveform.first_crossing(TIME, PULSES, 0.9, "rise", after=1.5 - 1e-9) == pytest.approx(1.5)
    assert waveform.first_crossing(TIME, PULSES, 0.9, "rise", after=1.5) == pytest.approx(7.25)
    assert waveform.last_crossing(TIME, PULSES, 0.9, "rise", before=7.25 + 1e-9) == pytest.approx(7.25)
    assert waveform.last_crossing(TIME, PULSES, 0.9, "rise", before=7.25) == pytest.approx(1.5)
    assert waveform.first_crossing(TIME, PULSES, 0.9, "rise", after=7.25) is None
    assert waveform.last_crossing(TIME, PULSES, 0.9, "fall", after=1.5, before=5.0) is None


# transition time

def test_rising_transition_is_the_last_edge():
    # 20% and 80% of 1.8 V are 0.36 V and 1.44 V, 60% of each ramp apart:
    # 0.6 * 1 ns on the first rise and 0.6 * 0.5 ns on the last
    assert waveform.transition_time(TIME, PULSES, 0.36, 1.44, "rise") == pytest.approx(0.3)
    assert waveform.transition_time(TIME, PULSES, 0.36, 1.44, "rise", after=1.0) == pytest.approx(0.3)

    # the same edges the other way round: a 0.5 ns rise first, then a 1 ns rise
    time = [0.0, 1.0, 1.5, 4.0, 6.0, 7.0, 8.0, 9.0]
    assert waveform.transition_time(time, PULSES, 0.36, 1.44, "rise") == pytest.approx(0.6)


def test_falling_transition():
    # 1.44 V is crossed 0.2 of the way down the 2 ns fall and 0.36 V at 0.8 of the
    # way: 4.4 ns and 5.6 ns, 1.2 ns apart
    assert waveform.transition_time(TIME, PULSES, 0.36, 1.44, "fall") == pytest.approx(1.2)
    assert waveform.transition_time(TIME, PULSES, 0.36, 1.44, "fall", after=5.0) is None
    assert waveform.transition_time(TIME, PULSES, 0.36, 1.44, "fall", after=4.4 - 1e-9) == pytest.approx(1.2)


def test_transition_without_an_edge():
    flat = [0.0] * len(TIME)
    assert waveform.transition_time(TIME, flat, 0.36, 1.44, "rise") is None
    with pytest.raises(WaveformError):
        waveform.transition_time(TIME, PULSES, 0.36, 1.44, "either")


# integral

def test_integral_of_straight_ramps():
    # triangles 1.8 * 1 / 2 and 1.8 * 2 / 2 and 1.8 * 0.5 / 2, flat tops 1.8 * 2 and 1.8 * 1.5:
    # 0.9 + 1.8 + 0.45 + 3.6 + 2.7 = 9.45 V.ns
    assert waveform.integrate(TIME, PULSES, 0.0, 9.0) == pytest.approx(9.45)

    # 1.5 to 2 ns is a trapezoid from 0.9 to 1.8 V, 0.675; then 1.8 V for 1 ns
    assert waveform.integrate(TIME, PULSES, 1.5, 3.0) == pytest.approx(2.475)


@pytest.mark.parametrize("start, stop", [(-1e-9, 9.0), (0.0, 9.0 + 1e-9), (3.0, 3.0), (3.0, 2.0)])
def test_integral_window_outside(start, stop):
    with pytest.raises(WaveformError):
        waveform.integrate(TIME, PULSES, start, stop)


# garbled waveforms

GARBLED = {
    "repeated time": ([0.0, 1.0, 1.0, 2.0], [0.0, 0.5, 1.0, 1.8]),
    "time going back": ([0.0, 1.0, 0.9, 2.0], [0.0, 0.5, 1.0, 1.8]),
    "nan value": ([0.0, 1.0, 1.5, 2.0], [0.0, math.nan, 1.0, 1.8]),
    "nan time": ([0.0, math.nan, 1.5, 2.0], [0.0, 0.5, 1.0, 1.8]),
    "infinite value": ([0.0, 1.0, 1.5, 2.0], [0.0, math.inf, 1.0, 1.8]),
    "unequal lengths": ([0.0, 1.0, 1.5, 2.0], [0.0, 0.5, 1.0]),
    "one sample": ([0.0], [0.0]),
}

MEASURES = {
    "crossings": lambda time, values: waveform.crossings(time, values, 0.9),
    "first_crossing": lambda time, values: waveform.first_crossing(time, values, 0.9, "rise"),
    "last_crossing": lambda time, values: waveform.last_crossing(time, values, 0.9, "rise"),
    "transition_time": lambda time, values: waveform.transition_time(time, values, 0.36, 1.44, "rise"),
    "integrate": lambda time, values: waveform.integrate(time, values, 0.0, 2.0),
}


@pytest.mark.parametrize("case", GARBLED)
@pytest.mark.parametrize("name", MEASURES)
def test_garbled_waveform_raises(name, case):
    time, values = GARBLED[case]
    with pytest.raises(WaveformError):
        MEASURES[name](time, values)


# clock-to-Q on the capture edge

def ramp_wave(edges, start_level, stop):
    """Sample points of a wave made of straight edges (start, end, level), in ns."""
    points = [(0.0, start_level)]
    level = start_level
    for start, end, new_level in edges:
        points += [(start, level), (end, new_level)]
        level = new_level
    points.append((stop, level))
    return np.array(points)


def measured(clock, data, output):
    """What the bench reads from the three waves of a setup capture of bistable__dff_1 at 50 fF, and the
    capture's measurement settings."""
    spec = cells.cell("bistable__dff_1")
    header = kit.read_header(kit.HEADER_LIBERTY, spec.counterpart)
    capture = Capture("setup", "rise", 0.1224745, 0.1224745, 0.05, VDD)
    stimulus = capture_stimulus(capture, 0.2, header, 1.5)
    settings = dict(stimulus.measure)

    # one time axis for every vector, in seconds as ngspice gives it
    time = np.union1d(np.union1d(clock[:, 0], data[:, 0]), output[:, 0])
    vectors = {"time": time * 1e-9}
    for name, wave in (("v(clk)", clock), ("v(d)", data), ("v(q)", output)):
        vectors[name] = np.interp(time, wave[:, 0], wave[:, 1])
    return bench.measure_capture(vectors, spec, stimulus, header, settings), settings


def test_clock_to_q_uses_capture_edge():
    # Priming edge at 0.1 ns, falling clock at 0.7 ns, capture edge at 3.5 ns and a
    # second fall at 4.6 ns, 50% points. Q falls 0.25 ns after priming and rises
    # 0.3 ns after the capture edge.
    stop = 5.0
    clock = ramp_wave([(0.09, 0.11, VDD), (0.69, 0.71, 0.0), (3.4, 3.6, VDD), (4.5, 4.7, 0.0)], 0.0, stop)
    data = ramp_wave([(3.2, 3.4, VDD)], 0.0, stop)
    output = ramp_wave([(0.3, 0.4, 0.0), (3.7, 3.9, VDD)], VDD, stop)
    result, settings = measured(clock, data, output)
    assert 0.1 < settings["ready"] < 3.5
    assert result["clock_time"] == pytest.approx(3.5, abs=1e-4)
    assert result["clock_to_q"] == pytest.approx(0.3, abs=1e-4)
    assert result["q_start"] == pytest.approx(0.0, abs=1e-9)
    assert result["q_final"] == pytest.approx(VDD)

    # 20% to 80% of a 0.2 ns ramp
    assert result["transition"] == pytest.approx(0.12, abs=1e-4)


def test_q_excursion_counts_from_the_ready_time():
    # the priming edge swings Q by VDD before the ready time, a 0.3 V glitch comes after it
    stop = 5.0
    clock = ramp_wave([(0.09, 0.11, VDD), (0.69, 0.71, 0.0)], 0.0, stop)
    data = ramp_wave([], 0.0, stop)
    output = ramp_wave([(0.3, 0.4, 0.0), (3.0, 3.1, 0.3), (3.2, 3.3, 0.0)], VDD, stop)
    result, settings = measured(clock, data, output)
    assert settings["primed"] == 0.0 and 0.4 < settings["ready"] < 3.0
    assert result["q_excursion"] == pytest.approx(0.3, abs=1e-9)
    assert result["clock_to_q"] is None
