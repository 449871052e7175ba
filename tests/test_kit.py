import time
from pathlib import Path

import pytest

from bistable import kit

CASES = Path(__file__).parent / "cases"
COUNTERPART = "sky130_fd_sc_hd__dfxtp_1"


def increasing(values):
    return all(b > a for a, b in zip(values, values[1:]))


# paths and corners

def test_kit_paths():
    assert kit.MODEL_LIBRARY == kit.PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.HEADER_LIBERTY.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.MODEL_LIBRARY.is_file()
    assert kit.HEADER_LIBERTY.is_file()


def test_corners():
    assert set(kit.CORNERS) == {"tt_025C_1v80", "tt_025C_1v40"}
    nominal = kit.corner("tt_025C_1v80")
    reduced = kit.corner("tt_025C_1v40")
    assert (nominal.process, nominal.vdd, nominal.temperature) == ("tt", 1.80, 25.0)
    assert (reduced.process, reduced.vdd, reduced.temperature) == ("tt", 1.40, 25.0)
    with pytest.raises(AttributeError):
        nominal.vdd = 1.2


def test_unknown_corner_is_named():
    with pytest.raises(KeyError) as error:
        kit.corner("nokit_025C_1v80")
    assert "nokit_025C_1v80" in str(error.value)


# the kit's own header

def test_kit_header():
    started = time.perf_counter()
    header = kit.read_header(kit.HEADER_LIBERTY, COUNTERPART)
    elapsed = time.perf_counter() - started

    assert elapsed < 1.0
    assert (header.time_unit, header.voltage_unit, header.leakage_power_unit) == ("1ns", "1V", "1nW")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50.0
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate == 1.0
    assert header.degrade_pct == 10.0

    assert len(header.slew_axis) == 8
    assert len(header.delay_index_1) == 7
    assert len(header.delay_index_2) == 7
    for axis in (header.slew_axis, header.delay_index_1, header.delay_index_2):
        assert increasing(axis)

    # the clock slews of the delay tables are the slew axis without one point
    assert len(set(header.slew_axis)) == 8
    for slew in header.delay_index_1:
        assert min(abs(slew - point) / point for point in header.slew_axis) < 1e-5


# small headers of our own

def test_small_header():
    header = kit.read_header(CASES / "small_header.lib", "small__dff_1")

    assert header.counterpart == "small__dff_1"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (55.0, 45.0)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (52.0, 48.0)
    assert (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall) == (30.0, 10.0)
    assert (header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (70.0, 90.0)
    assert header.slew_derate == 0.5
    assert header.slew_axis == (0.02, 0.2, 0.4, 2.0)
    assert header.delay_index_1 == (0.02, 0.2, 2.0)
    assert header.delay_index_2 == (0.001, 0.01, 0.1)
    assert header.degrade_pct == 20.0


def test_garbled_header_names_the_attribute():
    with pytest.raises(kit.HeaderError, match="slew_lower_threshold_pct_rise"):
        kit.read_header(CASES / "garbled_header.lib", "small__dff_1")


def test_garbled_load_unit_names_the_attribute():
    with pytest.raises(kit.HeaderError, match="capacitive_load_unit"):
        kit.read_header(CASES / "garbled_load_unit.lib", "small__dff_1")


def test_missing_attribute_is_named():
    with pytest.raises(kit.HeaderError, match="time_unit"):
        kit.read_header(CASES / "header_without_time_unit.lib", "small__dff_1")


def test_missing_header_file():
    missing = CASES / "no_such_header.lib"
    assert not missing.exists()
    with pytest.raises(kit.HeaderError, match="no_such_header.lib"):
        kit.read_header(missing, "small__dff_1")


def test_missing_counterpart():
    with pytest.raises(kit.HeaderError, match="nokit__dfxtp_1"):
        kit.read_header(CASES / "small_header.lib", "nokit__dfxtp_1")


def test_counterpart_without_delay_table():
    with pytest.raises(kit.HeaderError, match="cell_rise"):
        kit.read_header(CASES / "small_header.lib", "small__inv_1")


def test_constraint_slews_are_the_counterparts_index():
    # only the index_1 line of the counterpart's setup table is read, never its values
    import re

    text = kit.HEADER_LIBERTY.read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__dfxtp_1")'):]
    setup = cell[:cell.index('timing_type : "setup_rising"')]
    index = re.findall(r'index_1\("([^"]+)"\)', setup)[-1]
    assert tuple(float(value) for value in index.split(",")) == kit.CONSTRAINT_SLEWS
