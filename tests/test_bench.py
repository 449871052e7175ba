import math

import numpy as np
import pytest

from bistable.measure.bench import StimulusError, Stimulus, spice_number


def test_numpy_values_are_written_plainly():
    assert spice_number(np.float64(1e-9)) == "1e-09"
    assert spice_number(np.float32(0.5)) == "0.5"
    assert spice_number(1) == "1"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_values_fail(value):
    with pytest.raises(StimulusError):
        spice_number(value)


def test_garbled_value_fails():
    with pytest.raises((ValueError, TypeError)):
        spice_number("1n")


def test_stimulus_holds_plain_floats():
    stimulus = Stimulus(vdd=np.float64(1.8), load=0.005, waves=(("D", ((0, 0), (np.float64(1.5), 1.8))),),
                        stop=3, measure=(("kind", "capture"), ("ready", np.float64(1.1))))
    assert type(stimulus.vdd) is float
    assert all(type(value) is float for point in stimulus.waves[0][1] for value in point)
    assert type(dict(stimulus.measure)["ready"]) is float


def test_thresholds_other_than_the_midpoint_fail():
    from dataclasses import replace

    from bistable import kit
    from bistable.measure.bench import check_thresholds

    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    check_thresholds(header)
    with pytest.raises(StimulusError):
        check_thresholds(replace(header, input_threshold_pct_fall=40.0))
    with pytest.raises(StimulusError):
        check_thresholds(replace(header, output_threshold_pct_rise=60.0))
    with pytest.raises(StimulusError):
        check_thresholds(replace(header, slew_upper_threshold_pct_fall=70.0))
