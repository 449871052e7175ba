import pytest

from bistable import kit
from bistable.measure.bench import full_ramp
from bistable.measure.layout import Capture, capture_stimulus, clock_midpoint, last_ramp_end, ready_time

SETTLE = 0.6


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")


# clock midpoint

@pytest.mark.parametrize("clock_ramp, data_ramp, lead, middle", [
    (0.2, 1.0, 0.0, 1.5),
    (1.0, 0.2, 0.0, 1.5),
    (0.2, 0.4, 0.3, 1.5),
    (0.4, 0.2, -0.3, 1.2),
    (0.4, 0.2, 0.05, 1.2),
])
def test_clock_midpoint_starts_the_first_ramp_at_ready(clock_ramp, data_ramp, lead, middle):
    assert clock_midpoint(1.0, clock_ramp, data_ramp, lead) == pytest.approx(middle)


def test_equal_ramps_without_lead_share_their_midpoint():
    assert clock_midpoint(1.0, 0.3, 0.3, 0.0) == pytest.approx(1.15)


# last ramp end

@pytest.mark.parametrize("clock_start, clock_ramp, data_start, data_ramp, end", [
    (1.4, 0.2, 1.0, 1.0, 2.0),
    (1.0, 1.0, 1.4, 0.2, 2.0),
    (1.0, 0.2, 0.5, 0.3, 1.2),
    (0.5, 0.3, 1.0, 0.2, 1.2),
])
def test_last_ramp_end(clock_start, clock_ramp, data_start, data_ramp, end):
    assert last_ramp_end(clock_start, clock_ramp, data_start, data_ramp) == pytest.approx(end)


@pytest.mark.parametrize("arguments", [
    (float("nan"), 0.2, 0.2, 0.0), (1.0, float("inf"), 0.2, 0.0), (1.0, 0.2, 0.0, 0.0),
    (1.0, 0.2, -0.2, 0.0), (1.0, 0.2, 0.2, None), (1.0, "0.2", 0.2, 0.0),
])
def test_garbled_placement_fails(arguments):
    with pytest.raises((ValueError, TypeError)):
        clock_midpoint(*arguments)
    with pytest.raises((ValueError, TypeError)):
        last_ramp_end(*arguments)


# the stimulus

def ramps(stimulus):
    waves = dict(stimulus.waves)
    (clock_start, _), (clock_end, _) = waves["CLK"][-2:]
    (data_start, _), (data_end, _) = waves["D"][-2:]
    return clock_start, clock_end, data_start, data_end


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("clock_slew, data_slew", [(0.01, 0.5), (0.5, 0.01)])
def test_stimulus_without_offset_ends_after_the_longer_ramp(header, check, clock_slew, data_slew):
    capture = Capture(check, "rise", clock_slew, data_slew, 0.005, 1.8)
    stimulus = capture_stimulus(capture, 0.0, header, SETTLE)
    clock_start, clock_end, data_start, data_end = ramps(stimulus)
    longer = max(full_ramp(clock_slew, header), full_ramp(data_slew, header))

    assert min(clock_start, data_start) == pytest.approx(ready_time(capture))
    assert (clock_start + clock_end) / 2 == pytest.approx((data_start + data_end) / 2)
    assert stimulus.stop == pytest.approx(ready_time(capture) + longer + SETTLE)


@pytest.mark.parametrize("check, offset", [("setup", 0.3), ("hold", -0.3), ("setup", -0.3), ("hold", 0.3)])
def test_stimulus_places_the_earlier_ramp_at_ready(header, check, offset):
    capture = Capture(check, "fall", 0.1224745, 0.1224745, 0.005, 1.4)
    stimulus = capture_stimulus(capture, offset, header, SETTLE)
    clock_start, clock_end, data_start, data_end = ramps(stimulus)
    ramp = full_ramp(0.1224745, header)
    data_first = (offset > 0) == (check == "setup")

    assert (data_start if data_first else clock_start) == pytest.approx(ready_time(capture))
    assert stimulus.stop == pytest.approx(ready_time(capture) + abs(offset) + ramp + SETTLE)
