import numpy as np
import pytest

from bistable import kit
from bistable.measure.layout import Capture, capture_stimulus

# made-up slews, unequal so that swapping them shows
CLOCK_SLEW = 0.09
DATA_SLEW = 0.27
VDD = 1.4
LOAD = 0.005
SETTLE = 0.8
CASES = [("setup", 0.06), ("setup", -0.03), ("hold", -0.04), ("hold", 0.05)]


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")


def crossings(points, level):
    """Every pass of a piecewise-linear wave through `level`, as (time, direction)."""
    found = []
    for (start, low), (end, high) in zip(points, points[1:]):
        if (low - level) * (high - level) < 0:
            found.append((start + (level - low) * (end - start) / (high - low), "rise" if high > low else "fall"))
    return found


def segment_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return (start, low), (end, high)
    raise AssertionError(f"no segment holds {time} ns")


def slew(points, time, header):
    """Thresholded slew of the segment that passes 50% at `time`."""
    (start, low), (end, high) = segment_at(points, time)
    lower = VDD * header.slew_lower_threshold_pct_rise / 100
    upper = VDD * header.slew_upper_threshold_pct_rise / 100
    times = [start + (level - low) * (end - start) / (high - low) for level in (lower, upper)]
    return abs(times[1] - times[0]) * header.slew_derate


def stimulus_for(check, edge, offset, header):
    capture = Capture(check, edge, CLOCK_SLEW, DATA_SLEW, LOAD, VDD)
    stimulus = capture_stimulus(capture, offset, header, SETTLE)
    waves = dict(stimulus.waves)
    return stimulus, waves["CLK"], waves["D"]


# measured data ramp

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("check, offset", CASES)
def test_data_ramps_in_the_data_edge_direction(header, check, offset, edge):
    stimulus, clock, data = stimulus_for(check, edge, offset, header)
    final = VDD if edge == "rise" else 0.0
    earlier = VDD - final

    # hold moves D back to the earlier level after priming, which crosses 50% too
    data_edges = crossings(data, VDD / 2)
    opposite = "fall" if edge == "rise" else "rise"
    assert [direction for _, direction in data_edges] == ([edge] if check == "setup" else [opposite, edge])
    data_middle = data_edges[-1][0]
    (_, start_level), (_, end_level) = segment_at(data, data_middle)
    assert (start_level, end_level) == (earlier, final)
    assert data[-1][1] == final
    assert np.interp(stimulus.stop, *zip(*data)) == final

    # the clock's capture edge is its last rise
    clock_edges = crossings(clock, VDD / 2)
    assert [direction for _, direction in clock_edges] == ["rise", "fall", "rise"]
    clock_middle = clock_edges[-1][0]
    if check == "setup":
        assert clock_middle - data_middle == pytest.approx(offset, abs=1e-9)
    else:
        assert data_middle - clock_middle == pytest.approx(offset, abs=1e-9)

    assert slew(data, data_middle, header) == pytest.approx(DATA_SLEW, rel=1e-9)
    assert slew(clock, clock_middle, header) == pytest.approx(CLOCK_SLEW, rel=1e-9)


# priming

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("check, offset", CASES)
def test_priming_level_and_expected_q(header, check, offset, edge):
    stimulus, clock, data = stimulus_for(check, edge, offset, header)
    final = VDD if edge == "rise" else 0.0
    earlier = VDD - final

    # setup stores the old data first and must end at the new, hold the reverse
    primed, expected = (earlier, final) if check == "setup" else (final, earlier)
    measure = dict(stimulus.measure)
    assert (measure["primed"], measure["expected"]) == (primed, expected)

    # D holds the primed level up to the priming clock edge, and the earlier level
    # from the end of the priming pulse up to the measured ramp
    (prime_rise, _), (prime_fall, _), _ = crossings(clock, VDD / 2)
    data_start = segment_at(data, crossings(data, VDD / 2)[-1][0])[0][0]
    times, levels = zip(*data)
    assert all(level == primed for time, level in data if time <= prime_rise)
    assert np.interp(prime_rise, times, levels) == primed
    assert all(level == earlier for time, level in data if prime_fall <= time <= data_start)
    assert np.interp(prime_fall, times, levels) == earlier


# garbled captures

@pytest.mark.parametrize("check, edge", [("setup", "rising"), ("recovery", "rise"), ("hold", "")])
def test_unknown_check_or_edge_fails(check, edge):
    with pytest.raises(ValueError):
        Capture(check, edge, CLOCK_SLEW, DATA_SLEW, LOAD, VDD)
