import pytest

from bistable import kit, sta
from bistable.liberty import Table, write_library

COUNTERPART = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
TOLERANCE = 1e-4


# Made-up surfaces; the square terms keep them off a plane so that interpolating
# in the wrong interval shows.
def setup_rise(clock, data):
    return 0.1 + 0.3 * clock - 0.2 * data + 0.05 * clock * data + 0.04 * clock ** 2


def setup_fall(clock, data):
    return 0.16 + 0.22 * clock - 0.12 * data + 0.07 * clock * data - 0.03 * data ** 2


def hold_rise(clock, data):
    return -0.04 + 0.18 * clock - 0.15 * data - 0.02 * clock * data + 0.05 * data ** 2


def hold_fall(clock, data):
    return -0.07 + 0.26 * clock - 0.09 * data + 0.03 * clock * data - 0.02 * clock ** 2


SURFACES = {
    ("setup_rising", "rise_constraint"): setup_rise,
    ("setup_rising", "fall_constraint"): setup_fall,
    ("hold_rising", "rise_constraint"): hold_rise,
    ("hold_rising", "fall_constraint"): hold_fall,
}


def grid(surface, index_1, index_2):
    return [[surface(clock, data) for data in index_2] for clock in index_1]


def made_up_result(header):
    slews = list(header.slew_axis)
    clock, load = list(header.delay_index_1), list(header.delay_index_2)
    delay = [[0.3 + 0.1 * slew + 4.0 * capacitance for capacitance in load] for slew in clock]
    transition = [[0.03 + 0.01 * slew + 9.0 * capacitance for capacitance in load] for slew in clock]
    constraints = []
    for timing_type in ("setup_rising", "hold_rising"):
        record = {"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "criterion": "pushout",
                  "index_1": slews, "index_2": slews}
        for kind in ("rise_constraint", "fall_constraint"):
            record[kind] = grid(SURFACES[timing_type, kind], slews, slews)
        constraints.append(record)
    return {
        "cell": "bistable__dff_1",
        "corner": CORNER,
        "area": 20.0192,
        "pins": {
            "CLK": {"direction": "input", "clock": True, "capacitance": {"rise": 0.0018, "fall": 0.0017}},
            "D": {"direction": "input", "capacitance": {"rise": 0.0016, "fall": 0.0015}},
            "Q": {"direction": "output", "function": "IQ"},
        },
        "ff": {"clocked_on": "CLK", "next_state": "D"},
        "clock_to_q": [{
            "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
            "index_1": clock, "index_2": load,
            "cell_rise": delay, "cell_fall": delay,
            "rise_transition": transition, "fall_transition": transition,
        }],
        "constraints": constraints,
        "bracket_errors": [],
        "scope": {"complete": True, "checks": ["setup", "hold"], "constraint_slews": slews,
                  "delay_slews": clock, "delay_loads": load},
    }


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.HEADER_LIBERTY, COUNTERPART)


@pytest.fixture(scope="module")
def library(tmp_path_factory, header):
    folder = tmp_path_factory.mktemp("sta")
    return write_library(folder / "made_up.lib", header, CORNER, [made_up_result(header)])


def points(axis):
    return {
        "grid point": (axis[3], axis[5]),
        "off grid": (0.2, 0.09),
        "last interval": (1.1, 0.9),
    }


# OpenSTA

def test_points_lie_where_they_are_named(header):
    axis = list(header.slew_axis)
    named = points(axis)
    assert named["grid point"][0] in axis and named["grid point"][1] in axis
    for clock, data in (named["off grid"], named["last interval"]):
        assert clock not in axis and data not in axis
    assert axis[3] < 0.2 < axis[4] and axis[2] < 0.09 < axis[3]
    assert all(axis[-2] < slew < axis[-1] for slew in named["last interval"])


@pytest.mark.parametrize("point", ["grid point", "off grid", "last interval"])
def test_opensta_applies_the_library_checks(library, header, point):
    slews = list(header.slew_axis)
    clock_slew, data_slew = points(slews)[point]
    reported = sta.check_values(library, clock_slew, data_slew)

    for (timing_type, kind), surface in SURFACES.items():
        table = Table(slews, slews, grid(surface, slews, slews))
        expected = table.lookup(clock_slew, data_slew)
        assert reported[timing_type][kind] == pytest.approx(expected, abs=TOLERANCE), (timing_type, kind)


def test_last_interval_lookup_is_not_the_surface(header):
    slews = list(header.slew_axis)
    clock_slew, data_slew = points(slews)["last interval"]
    for surface in SURFACES.values():
        table = Table(slews, slews, grid(surface, slews, slews))
        assert abs(table.lookup(clock_slew, data_slew) - surface(clock_slew, data_slew)) > 10 * TOLERANCE


def test_rise_and_fall_checks_stay_apart(library):
    reported = sta.check_values(library, 0.2, 0.09)
    assert reported["setup_rising"]["rise_constraint"] != pytest.approx(
        reported["setup_rising"]["fall_constraint"], abs=TOLERANCE)
    assert reported["hold_rising"]["rise_constraint"] != pytest.approx(
        reported["hold_rising"]["fall_constraint"], abs=TOLERANCE)


# Yosys

def test_yosys_maps_registers_to_our_cell(library):
    counts = sta.map_design(library)
    assert counts["bistable__dff_1"] == 4
    others = set(counts) - {"bistable__dff_1"}
    assert others
    assert all(name.startswith("sky130_fd_sc_hd__") for name in others)


# failures

def test_missing_liberty_raises(tmp_path):
    absent = tmp_path / "absent.lib"
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        sta.check_values(absent, 0.1, 0.1)
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        sta.map_design(absent)


def test_missing_gate_library_raises(library, tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit"):
        sta.map_design(library, gates=tmp_path / "nokit.lib")


def test_liberty_warning_raises(library, tmp_path):
    # one value too many in the first row of the first table
    text = library.read_text()
    first_row = text.index('values ("') + len('values ("')
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:first_row] + "0.5, " + text[first_row:])
    with pytest.raises(sta.ToolError, match="Warning"):
        sta.check_values(broken, 0.1, 0.1)


def test_unreadable_liberty_raises(tmp_path):
    garbage = tmp_path / "garbage.lib"
    garbage.write_text("library (garbage) {\n  cell (\n")
    with pytest.raises(sta.ToolError):
        sta.check_values(garbage, 0.1, 0.1)
    with pytest.raises(sta.ToolError):
        sta.map_design(garbage)


def test_absent_check_raises(header, tmp_path):
    result = made_up_result(header)
    result["constraints"][1]["fall_constraint"] = None
    path = write_library(tmp_path / "no_hold_fall.lib", header, CORNER, [result], partial=True)
    with pytest.raises(sta.ToolError, match="hold_rising check for a falling D"):
        sta.check_values(path, 0.1, 0.1)


def test_missing_tool_raises(library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.ToolError, match="sta is not on PATH"):
        sta.check_values(library, 0.1, 0.1)
    with pytest.raises(sta.ToolError, match="yosys is not on PATH"):
        sta.map_design(library)


def test_negative_slew_is_refused(library):
    with pytest.raises(ValueError, match="clock slew"):
        sta.check_values(library, -0.1, 0.1)
