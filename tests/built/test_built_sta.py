from pathlib import Path

import pytest

from bistable import sta
from bistable.liberty import read_library

LIBRARY_FOLDER = Path(__file__).resolve().parents[2] / "build" / "lib"
CORNERS = ["tt_025C_1v80", "tt_025C_1v40"]
CHECKS = [(timing_type, kind)
          for timing_type in ("setup_rising", "hold_rising")
          for kind in ("rise_constraint", "fall_constraint")]
TOLERANCE = 1e-4


def built_library(corner):
    path = LIBRARY_FOLDER / f"bistable__{corner}.lib"
    assert path.is_file(), f"{path} is missing; the characterisation writes it"
    return path


def constraint_tables(path):
    data = read_library(path).group("cell", "bistable__dff_1").group("pin", "D")
    tables = {}
    absent = []
    for timing_type, kind in CHECKS:
        groups = [group for group in data.all("timing") if group.attributes.get("timing_type") == timing_type]
        if len(groups) > 1:
            pytest.fail(f"{path.name} holds {len(groups)} {timing_type} groups on D")
        found = groups[0].all(kind) if groups else []
        if len(found) != 1:
            absent.append(f"{timing_type} {kind}")
            continue
        tables[timing_type, kind] = found[0].table()
    if absent:
        pytest.fail(f"{path.name} lacks {', '.join(absent)} on D")
    return tables


def points(index_1, index_2):
    def between(axis, interval, fraction):
        return axis[interval] + fraction * (axis[interval + 1] - axis[interval])

    middle_1, middle_2 = len(index_1) // 2, len(index_2) // 2
    return {
        "grid point": (index_1[middle_1], index_2[middle_2 - 1]),
        "off grid": (between(index_1, middle_1 - 1, 0.37), between(index_2, middle_2 - 2, 0.61)),
        "last interval": (between(index_1, len(index_1) - 2, 0.58), between(index_2, len(index_2) - 2, 0.29)),
    }


@pytest.mark.parametrize("point", ["grid point", "off grid", "last interval"])
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_applies_the_built_checks(corner, point):
    path = built_library(corner)
    tables = constraint_tables(path)

    reported = {}
    for (timing_type, kind), table in tables.items():
        clock_slew, data_slew = points(table.index_1, table.index_2)[point]
        if (clock_slew, data_slew) not in reported:
            reported[clock_slew, data_slew] = sta.check_values(path, clock_slew, data_slew)
        value = reported[clock_slew, data_slew][timing_type][kind]
        expected = table.lookup(clock_slew, data_slew)
        assert value == pytest.approx(expected, abs=TOLERANCE), \
            f"{corner} {timing_type} {kind} at clock {clock_slew} ns, data {data_slew} ns"


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_maps_with_the_built_library(corner):
    counts = sta.map_design(built_library(corner))
    assert counts.get("bistable__dff_1") == 4, counts


def test_yosys_maps_with_the_reference_library():
    path = Path("build/lib/reference__tt_025C_1v80.lib")
    assert path.exists(), f"{path} is missing: make reference writes it"
    counts = sta.map_design(path)
    assert counts.get("sky130_fd_sc_hd__dfxtp_1") == 4, counts
