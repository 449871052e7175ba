from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bistable import paths
from bistable.liberty import read_library

LIBRARY_FOLDER = Path(__file__).resolve().parents[2] / "build" / "lib"
CORNERS = ["tt_025C_1v80", "tt_025C_1v40"]
CLOCK_SLEWS = [0.1224745, 0.5]
AGREEMENT = 0.10
LOOKUP_TOLERANCE = 1e-5


def built_library(corner):
    path = LIBRARY_FOLDER / f"bistable__{corner}.lib"
    assert path.is_file(), f"{path} is missing; the characterisation writes it"
    return path


@pytest.fixture(scope="module")
def transistor_periods():
    # One bisection per corner and slew, side by side; each ngspice run is single-threaded.
    cases = [(corner, slew) for corner in CORNERS for slew in CLOCK_SLEWS]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {case: pool.submit(paths.ngspice_min_period, *case) for case in cases}
    return futures


@pytest.mark.parametrize("clock_slew", CLOCK_SLEWS)
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_period_agrees_with_transistor_level(corner, clock_slew, transistor_periods):
    liberty = paths.liberty_min_period(built_library(corner), clock_slew)
    transistor = transistor_periods[corner, clock_slew].result()
    error = (liberty - transistor) / transistor
    assert abs(error) <= AGREEMENT, \
        f"{corner}, clock slew {clock_slew} ns: Liberty {liberty:.4f} ns, ngspice {transistor:.4f} ns, {error:+.1%}"


def timing_tables(path):
    cell = read_library(path).group("cell", "bistable__dff_1")
    (arc,) = [group for group in cell.group("pin", "Q").all("timing")
              if group.attributes.get("timing_type") == "rising_edge"]
    (setup,) = [group for group in cell.group("pin", "D").all("timing")
                if group.attributes.get("timing_type") == "setup_rising"]
    pin = cell.group("pin", "D").attributes
    return {
        edge: {
            "delay": arc.group(f"cell_{edge}").table(),
            "transition": arc.group(f"{edge}_transition").table(),
            "setup": setup.group(f"{edge}_constraint").table(),
            "capacitance": float(pin[f"{edge}_capacitance"]),
        }
        for edge in ("rise", "fall")
    }


@pytest.mark.parametrize("clock_slew", CLOCK_SLEWS)
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_path_matches_the_tables(corner, clock_slew):
    path = built_library(corner)
    timings = paths.liberty_path(path, clock_slew)
    for edge, tables in timing_tables(path).items():
        load = paths.WIRE_LOAD + tables["capacitance"]
        data_slew = tables["transition"].lookup(clock_slew, load)
        clock_to_q = tables["delay"].lookup(clock_slew, load)
        setup = tables["setup"].lookup(clock_slew, data_slew)
        timing = timings[edge]
        where = f"{corner}, clock slew {clock_slew} ns, launched {edge}"
        assert timing.clock_to_q == pytest.approx(clock_to_q, abs=LOOKUP_TOLERANCE), where
        assert timing.setup == pytest.approx(setup, abs=LOOKUP_TOLERANCE), where
        assert timing.min_period == pytest.approx(clock_to_q + setup, abs=2 * LOOKUP_TOLERANCE), where
