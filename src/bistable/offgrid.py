"""Constraint tables between grid points: direct searches against the written library's interpolation."""

import json
import math
from pathlib import Path

from bistable import cells, characterise, kit, plan as plans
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
    """The written constraint tables of one cell: {(pin, timing_type, edge): Table}."""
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
                    tables[(pin.arguments[0], timing_type, edge)] = groups[0].table()
    return tables


def judge(direct, tables):
    """One row a point: the direct value, the library's, the error and whether it is within the bound.

    A point whose search failed, or whose table the library lacks, is a row that is not
    within, with the reason, so the gate leaves out that table alone.
    """
    rows = []
    for point in direct:
        table = tables.get((point["pin"], point["timing_type"], point["edge"]))
        failed = {"library_ps": None, "direct_ps": None, "error_ps": None, "allowed_ps": None, "within": False}
        if table is None:
            rows.append({**point, **failed, "error": f"the library has no {point['pin']} {point['timing_type']} "
                                                     f"{point['edge']}_constraint table"})
            continue
        library_ps = table.lookup(point["clock_slew"], point["data_slew"]) * 1000.0
        if point["value"] is None:
            rows.append({**point, **failed, "library_ps": library_ps,
                         "error": f"the direct search failed: {point['error']}"})
            continue
        if not math.isfinite(point["value"]):
            raise OffGridError(f"the direct search at {point['clock_slew']}/{point['data_slew']} ns gave "
                               f"{point['value']}")
        direct_ps = point["value"] * 1000.0
        error = library_ps - direct_ps
        rows.append({**point, "library_ps": library_ps, "direct_ps": direct_ps, "error_ps": error,
                     "allowed_ps": allowed_ps(direct_ps), "within": abs(error) <= allowed_ps(direct_ps)})
    return rows


def measure(cell_name, corner_names, workers=2, folder="build/run/offgrid", checks=tuple(TIMING_TYPES),
            where=("grid", "between"), progress=None):
    spec = cells.cell(cell_name)
    corners = characterise.check_corners(list(corner_names))
    settings = characterise.default_settings(characterise.header_for(spec), spec=spec)
    found = points(settings.clock_slews, settings.data_slews, where)
    kinds = {(clock_slew, data_slew): kind for kind, clock_slew, data_slew in found}
    tasks = [characterise.Task("constraint", corner, table.check, edge, clock_slew, (data_slew,), pin=table.pin,
                               side=plans.check_side_state(spec, table.pin, table.side))
             for corner in corner_names for table in plans.constraint_tables(spec, checks) for edge in ("rise", "fall")
             for _, clock_slew, data_slew in found]
    outcome = characterise.measure(spec, corners[0], tasks, settings, None, workers, progress, folder)
    searches = []
    for number, task in enumerate(tasks):
        for data_slew in task.labels():
            entry, error = characterise.found_entry(outcome, number, data_slew)
            searches.append({"corner": task.corner, "pin": task.pin, "timing_type": TIMING_TYPES[task.check],
                             "where": kinds[(task.clock_slew, data_slew)], "edge": task.edge,
                             "clock_slew": task.clock_slew, "data_slew": data_slew,
                             "side": plans.state_label(task.side),
                             "value": entry["pushout"] if entry is not None else None, "error": error})
    return largest_over_states(searches)


def largest_over_states(searches):
    """One row a point: the largest search over the side states, as the written table takes it.

    Each row keeps every state's value under "states" and names the one that set it. A
    failed search fails its point, since its value could have been the largest.
    """
    points = {}
    for search in searches:
        key = tuple(search[name] for name in ("corner", "pin", "timing_type", "edge", "where", "clock_slew",
                                              "data_slew"))
        points.setdefault(key, []).append(search)
    rows = []
    for found in points.values():
        row = {name: found[0][name] for name in ("corner", "pin", "timing_type", "where", "edge", "clock_slew",
                                                 "data_slew")}
        labels = [search["side"] for search in found]
        if len(set(labels)) != len(labels):
            raise OffGridError(f"side state {labels[0]} was searched twice at one point")
        row["states"] = {search["side"]: search["value"] for search in found}
        failed = [search for search in found if search["value"] is None]
        if failed:
            row.update(value=None, side=failed[0]["side"], error=f"{failed[0]['side']}: {failed[0]['error']}")
        else:
            # the written table's own rule, so a tie goes to the same state
            [[value]], [[side]] = plans.largest({search["side"]: [[search["value"]]] for search in found})
            row.update(value=value, side=side, error="")
        rows.append(row)
    return rows


def report(rows):
    lines = [f"{'corner':<14} {'arc':<12} {'edge':<5} {'point':<8} {'clock':>7} {'data':>7} {'library':>9} "
             f"{'direct':>9} {'error':>8} {'allowed':>8}"]
    for row in rows:
        if row["direct_ps"] is None:
            lines.append(f"{row['corner']:<14} {row['timing_type']:<12} {row['edge']:<5} {row['where']:<8} "
                         f"{row['clock_slew']:>7.4g} {row['data_slew']:>7.4g}  FAILED: {row['error']}")
            continue
        mark = "" if row["within"] else "  MISS"
        lines.append(f"{row['corner']:<14} {row['timing_type']:<12} {row['edge']:<5} {row['where']:<8} "
                     f"{row['clock_slew']:>7.4g} "
                     f"{row['data_slew']:>7.4g} {row['library_ps']:>9.2f} {row['direct_ps']:>9.2f} "
                     f"{row['error_ps']:>+8.2f} {row['allowed_ps']:>8.2f}{mark}")
    return "\n".join(lines)


def save(rows, path, liberty):
    """Rows with the library they judged, so the gate can tell that the written tables are the judged ones."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"liberty": str(liberty), "rows": rows}, indent=1))


def result_path(cell_name, folder="build/results", plan_name="product"):
    return Path(folder) / plan_name / f"{cell_name}.offgrid.json"


def read(path):
    path = Path(path)
    if not path.exists():
        raise OffGridError(f"{path} is missing: run bistable offgrid on the cell first")
    try:
        rows = json.loads(path.read_text())["rows"]
        for row in rows:
            for key in ("corner", "pin", "timing_type", "edge", "where", "clock_slew", "data_slew", "library_ps",
                        "within"):
                row[key]
    except (ValueError, KeyError, TypeError) as error:
        raise OffGridError(f"{path} is garbled: {error!r}") from None
    return rows


class Gate:
    """Passes a constraint table only if every planned direct search of it is within the bound.

    The table must also be the one that was judged: its lookup at each point must give
    the library value the search was compared with.
    """

    def __init__(self, rows_by_cell, corner, where=("grid", "between")):
        self.rows = rows_by_cell
        self.corner = corner
        self.where = where

    def __call__(self, cell_name, pin, timing_type, kind, table):
        edge = kind.removesuffix("_constraint")
        rows = [row for row in self.rows.get(cell_name, [])
                if (row["corner"], row["pin"], row["timing_type"], row["edge"]) == (self.corner, pin, timing_type, edge)]
        if not rows:
            return "no direct searches between grid points"
        planned = points(table.index_1, table.index_2, self.where)
        judged = {(row["where"], round(row["clock_slew"], 9), round(row["data_slew"], 9)) for row in rows}
        missing = [point for point in planned if (point[0], round(point[1], 9), round(point[2], 9)) not in judged]
        if missing:
            return f"{len(missing)} of its {len(planned)} direct searches were not run"
        failed = [row for row in rows if row["direct_ps"] is None or row["library_ps"] is None]
        if failed:
            row = failed[0]
            return (f"{len(failed)} of its {len(rows)} direct searches failed, first at {row['clock_slew']:.4g}/"
                    f"{row['data_slew']:.4g} ns: {row.get('error', 'no reason given')}")
        for row in rows:
            if abs(table.lookup(row["clock_slew"], row["data_slew"]) * 1000.0 - row["library_ps"]) > 1e-6:
                return (f"the table differs from the one judged at {row['clock_slew']:.4g}/{row['data_slew']:.4g} ns; "
                        "run bistable offgrid again")
        misses = [row for row in rows if not row["within"]]
        if misses:
            worst = worst_miss(misses)
            return (f"{len(misses)} of {len(rows)} direct searches off the table, worst {worst['error_ps']:+.2f} ps "
                    f"against {worst['allowed_ps']:.2f} ps allowed at {worst['clock_slew']:.4g}/"
                    f"{worst['data_slew']:.4g} ns")
        return None


def worst_miss(rows):
    """The row furthest past its allowed error."""
    judged = [row for row in rows if row["error_ps"] is not None]
    if not judged:
        raise OffGridError("no judged rows to pick the worst miss from")
    return max(judged, key=lambda row: abs(row["error_ps"]) - row["allowed_ps"])
