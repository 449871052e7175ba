"""Constraint tables between grid points: direct searches against the written library's interpolation."""

import json
import math
from pathlib import Path

from bistable import cells, characterise, kit
from bistable.liberty import read_library

# Midpoints of intervals, so every point is off the grid in both axes: early
# intervals, the middle, the last interval of both axes, and the mixed corners.
# Negative positions count from the end of an axis.
INTERVALS = ((1, 2), (4, 4), (-1, -1), (1, -1), (-1, 1), (-2, 1))

# Grid points shared by the kit's 3 by 3 constraint tables and ours, where the
# table entry is itself a search, so a table written under the wrong edge shows.
GRID_POINTS = ((kit.CONSTRAINT_SLEWS[0], kit.CONSTRAINT_SLEWS[1]), (kit.CONSTRAINT_SLEWS[1], kit.CONSTRAINT_SLEWS[0]),
               (kit.CONSTRAINT_SLEWS[1], kit.CONSTRAINT_SLEWS[2]))
BOUND_PCT = 5.0
BOUND_PS = 2.0
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}


class OffGridError(RuntimeError):
    pass


def midpoint(axis, interval):
    start = interval if interval >= 0 else len(axis) - 1 + interval
    return (axis[start] + axis[start + 1]) / 2


def points(clock_axis, data_axis, where=("grid", "between")):
    found = []
    if "grid" in where:
        found += [("grid", clock, data) for clock, data in GRID_POINTS]
    if "between" in where:
        found += [("between", midpoint(clock_axis, clock), midpoint(data_axis, data)) for clock, data in INTERVALS]
    return found


def allowed_ps(direct_ps):
    return max(BOUND_PCT / 100.0 * abs(direct_ps), BOUND_PS)


def library_tables(liberty, cell_name):
    """The written constraint tables of one cell: {(timing_type, edge): Table}."""
    library = read_library(liberty)
    cell = library.group("cell", cell_name)
    tables = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            timing_type = timing.attributes.get("timing_type")
            if timing_type not in TIMING_TYPES.values():
                continue
            for edge in ("rise", "fall"):
                groups = timing.all(f"{edge}_constraint")
                if groups:
                    tables[(timing_type, edge)] = groups[0].table()
    return tables


def judge(direct, tables):
    """One row a point: the direct value, the library's, the error and whether it is within the bound."""
    rows = []
    for point in direct:
        table = tables.get((point["timing_type"], point["edge"]))
        if table is None:
            raise OffGridError(f"the library has no {point['timing_type']} {point['edge']}_constraint table")
        if point["value"] is None:
            raise OffGridError(f"the direct search at {point['clock_slew']}/{point['data_slew']} ns failed: "
                               + point["error"])
        if not math.isfinite(point["value"]):
            raise OffGridError(f"the direct search at {point['clock_slew']}/{point['data_slew']} ns gave "
                               f"{point['value']}")
        library_ps = table.lookup(point["clock_slew"], point["data_slew"]) * 1000.0
        direct_ps = point["value"] * 1000.0
        error = library_ps - direct_ps
        rows.append({**point, "library_ps": library_ps, "direct_ps": direct_ps, "error_ps": error,
                     "allowed_ps": allowed_ps(direct_ps), "within": abs(error) <= allowed_ps(direct_ps)})
    return rows


def measure(cell_name, corner_names, workers=2, folder="build/run/offgrid", checks=tuple(TIMING_TYPES),
            where=("grid", "between"), progress=None):
    spec = cells.cell(cell_name)
    corners = characterise.check_corners(list(corner_names))
    settings = characterise.default_settings(characterise.header_for(spec))
    found = points(settings.clock_slews, settings.data_slews, where)
    kinds = {(clock_slew, data_slew): kind for kind, clock_slew, data_slew in found}
    tasks = [characterise.Task("constraint", corner, check, edge, clock_slew, (data_slew,))
             for corner in corner_names for check in checks for edge in ("rise", "fall")
             for _, clock_slew, data_slew in found]
    outcome = characterise.measure(spec, corners[0], tasks, settings, None, workers, progress, folder)
    direct = []
    for number, task in enumerate(tasks):
        for data_slew in task.labels():
            entry, error = characterise.found_entry(outcome, number, data_slew)
            direct.append({"corner": task.corner, "timing_type": TIMING_TYPES[task.check],
                           "where": kinds[(task.clock_slew, data_slew)], "edge": task.edge,
                           "clock_slew": task.clock_slew, "data_slew": data_slew,
                           "value": entry["pushout"] if entry is not None else None, "error": error})
    return direct


def report(rows):
    lines = [f"{'corner':<14} {'arc':<12} {'edge':<5} {'point':<8} {'clock':>7} {'data':>7} {'library':>9} "
             f"{'direct':>9} {'error':>8} {'allowed':>8}"]
    for row in rows:
        mark = "" if row["within"] else "  MISS"
        lines.append(f"{row['corner']:<14} {row['timing_type']:<12} {row['edge']:<5} {row['where']:<8} "
                     f"{row['clock_slew']:>7.4g} "
                     f"{row['data_slew']:>7.4g} {row['library_ps']:>9.2f} {row['direct_ps']:>9.2f} "
                     f"{row['error_ps']:>+8.2f} {row['allowed_ps']:>8.2f}{mark}")
    return "\n".join(lines)


def save(rows, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(rows, indent=1))
