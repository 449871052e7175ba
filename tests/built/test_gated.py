import os
from pathlib import Path

import pytest

from bistable import offgrid, plan
from bistable.liberty import read_library

ROOT = Path(__file__).resolve().parents[2]
LIBRARY_FOLDER = Path(os.environ.get("BISTABLE_LIBRARY_FOLDER", ROOT / "build" / "lib"))
RESULTS = ROOT / "build" / "results"
PLAN = os.environ.get("BISTABLE_PLAN", "sample")
CORNERS = ["tt_025C_1v80", "tt_025C_1v40"]


def constraint_tables(cell):
    found = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            timing_type = timing.attributes.get("timing_type")
            for kind in ("rise_constraint", "fall_constraint"):
                for group in timing.all(kind):
                    found.append((pin.arguments[0], timing_type, kind, group.table()))
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_every_written_constraint_table_passed_its_direct_searches(corner):
    path = LIBRARY_FOLDER / f"bistable__{corner}.lib"
    assert path.is_file(), f"{path} is missing; the characterisation writes it"
    library = read_library(path)
    checked = 0
    for cell in library.all("cell"):
        name = cell.arguments[0]
        tables = constraint_tables(cell)
        if not tables:
            continue
        rows = offgrid.read(offgrid.result_path(name, RESULTS, PLAN))
        gate = offgrid.Gate({name: rows}, corner)
        for pin, timing_type, kind, table in tables:
            assert gate(name, pin, timing_type, kind, table) is None, f"{name} {pin} {timing_type} {kind}"
            checked += 1
    assert checked, f"{path.name} holds no constraint table at all"


@pytest.mark.parametrize("corner", CORNERS)
def test_sample_cells_held_to_golden_points_carry_no_constraint_table(corner):
    if PLAN != "sample":
        pytest.fail("this check judges the CI sample; run it with BISTABLE_PLAN=sample")
    library = read_library(LIBRARY_FOLDER / f"bistable__{corner}.lib")
    written = {cell.arguments[0]: cell for cell in library.all("cell")}
    for name, entry in plan.sample().items():
        assert name in written, f"{name} of the CI sample is not in the library"
        if not entry["constraints"]:
            assert constraint_tables(written[name]) == [], name
