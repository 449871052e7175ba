"""Constraint tables between grid points: direct searches against the written library's interpolation."""

import hashlib
import json
import math
from pathlib import Path

from bistable import cells, characterise, kit, plan as plans
from bistable.liberty import read_library
from bistable.liberty.writer import replace_file

# Midpoints of intervals, so every point is off the grid in both axes: early
# intervals, the middle, the last interval of both axes, and the mixed corners.
# Negative positions count from the end of an axis. A table with an axis too short
# for these positions (a partial run) is searched in every pair of its intervals.
INTERVALS = ((1, 2), (4, 4), (-1, -1), (1, -1), (-1, 1), (-2, 1))

# Grid points shared by the kit's 3 by 3 constraint tables and ours, where the
# table entry is itself a search, so a table written under the wrong edge shows.
# They are positions among three slews of each axis: the kit's own where the axis
# holds them, or else the axis' first, middle and last.
GRID_POINTS = ((0, 1), (1, 0), (1, 2))
SHORTEST_AXIS = 3
BOUND_PCT = 5.0
BOUND_PS = 2.0
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
ROW_KEYS = ("corner", "pin", "timing_type", "edge", "where", "clock_slew", "data_slew", "library_ps", "within",
            "table_hash")


class OffGridError(RuntimeError):
    pass


def midpoint(axis, interval):
    count = len(axis) - 1
    if not -count <= interval < count:
        raise OffGridError(f"the slew axis {_slews(axis)} ns has no interval {interval}")
    start = interval if interval >= 0 else count + interval
    return (axis[start] + axis[start + 1]) / 2


def points(clock_axis, data_axis, where=("grid", "between")):
    """The points of a table's direct searches, all on or between its own axes."""
    for name, axis in (("clock", clock_axis), ("data", data_axis)):
        if len(axis) < SHORTEST_AXIS:
            raise OffGridError(f"the {name} slew axis {_slews(axis)} ns has {len(axis)} points, and direct searches "
                               f"need {SHORTEST_AXIS} or more")
    found = []
    if "grid" in where:
        clock_slews, data_slews = anchors(clock_axis), anchors(data_axis)
        found += [("grid", clock_slews[clock], data_slews[data]) for clock, data in GRID_POINTS]
    if "between" in where:
        intervals = INTERVALS
        if not all(_reaches(clock_axis, clock) and _reaches(data_axis, data) for clock, data in INTERVALS):
            intervals = [(clock, data) for clock in range(len(clock_axis) - 1) for data in range(len(data_axis) - 1)]
        found += [("between", midpoint(clock_axis, clock), midpoint(data_axis, data)) for clock, data in intervals]
    return found


def anchors(axis):
    """The three slews of an axis that the grid points use."""
    kit_slews = [next((slew for slew in axis if abs(slew - wanted) <= 1e-9), None) for wanted in kit.CONSTRAINT_SLEWS]
    if None not in kit_slews:
        return kit_slews
    return [axis[0], axis[len(axis) // 2], axis[-1]]


def _reaches(axis, position):
    return -(len(axis) - 1) <= position < len(axis) - 1


def _slews(axis):
    return "[" + ", ".join(f"{float(slew):.4g}" for slew in axis) + "]"


def allowed_ps(direct_ps):
    return max(BOUND_PCT / 100.0 * abs(direct_ps), BOUND_PS)


def library_tables(liberty, cell_name):
    """The written constraint tables of one cell: {(pin, timing_type, edge): Table}."""
    library = read_library(liberty)
    try:
        cell = library.group("cell", cell_name)
    except KeyError:
        raise OffGridError(f"{liberty} holds no single cell {cell_name}") from None
    tables = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            timing_type = timing.attributes.get("timing_type")
            if timing_type not in TIMING_TYPES.values():
                continue
            for edge in ("rise", "fall"):
                groups = timing.all(f"{edge}_constraint")
                if not groups:
                    continue
                try:
                    tables[(pin.arguments[0], timing_type, edge)] = groups[0].table()
                except (KeyError, ValueError) as error:
                    raise OffGridError(f"{liberty} {cell_name} {pin.arguments[0]} {timing_type} {edge}_constraint "
                                       f"does not read as a table: {error}") from None
    return tables


def check_axes(tables, result, liberty):
    """Every table of a library must lie on the axes of the result the searches take their points from."""
    cell_name, corner_name = result.get("cell"), result.get("corner")
    axes = result_axes(result, cell_name, corner_name)
    for (pin, timing_type, edge), table in tables.items():
        for index, axis in zip((table.index_1, () if table.index_2 is None else table.index_2), axes):
            if len(index) != len(axis) or any(abs(found - wanted) > 1e-9 * max(1.0, abs(wanted))
                                              for found, wanted in zip(index, axis)):
                raise OffGridError(f"{liberty} {pin} {timing_type} {edge}_constraint has axes other than the "
                                   f"{cell_name} result at {corner_name}; write the staging library again")


def table_hash(table):
    """A hash of a table's axes and values as the writer prints them (10 significant digits).

    A table read back from a library and the same table before writing hash alike.
    """
    def written(values):
        return ["0" if float(value) == 0 else f"{float(value):.10g}" for value in values]

    text = json.dumps([written(table.index_1), written(table.index_2), [written(row) for row in table.values]])
    return hashlib.sha256(text.encode()).hexdigest()


def judge(direct, tables):
    """One row a point: the direct value, the library's, the error and whether it is within the bound.

    A point whose search failed, or whose table the library lacks, is a row that is not
    within, with the reason, so the gate leaves out that table alone. Each row holds the
    hash of the whole table it was judged against.
    """
    rows = []
    for point in direct:
        table = tables.get((point["pin"], point["timing_type"], point["edge"]))
        failed = {"library_ps": None, "direct_ps": None, "error_ps": None, "allowed_ps": None, "within": False,
                  "table_hash": None}
        if table is None:
            rows.append({**point, **failed, "error": f"the library has no {point['pin']} {point['timing_type']} "
                                                     f"{point['edge']}_constraint table"})
            continue
        library_ps = table.lookup(point["clock_slew"], point["data_slew"]) * 1000.0
        if point["value"] is None:
            rows.append({**point, **failed, "library_ps": library_ps, "table_hash": table_hash(table),
                         "error": f"the direct search failed: {point['error']}"})
            continue
        if not math.isfinite(point["value"]):
            raise OffGridError(f"the direct search at {point['clock_slew']}/{point['data_slew']} ns gave "
                               f"{point['value']}")
        direct_ps = point["value"] * 1000.0
        error = library_ps - direct_ps
        rows.append({**point, "library_ps": library_ps, "direct_ps": direct_ps, "error_ps": error,
                     "allowed_ps": allowed_ps(direct_ps), "within": abs(error) <= allowed_ps(direct_ps),
                     "table_hash": table_hash(table)})
    return rows


def measure(cell_name, results, workers=2, folder="build/run/offgrid", checks=None, where=("grid", "between"),
            progress=None):
    """Direct searches of a cell at every corner of results ({corner: result}).

    Each corner is searched on its own result's axes, at its constraint load and pushout
    percentage, in the checks it holds (or those named, which it must hold). Corners that
    share the settings share one pool.
    """
    spec = cells.cell(cell_name)
    corners = characterise.check_corners(list(results))

    # every result is checked before anything runs
    groups = {}
    for corner_name, result in results.items():
        found = points(*result_axes(result, spec.name, corner_name), where)
        tables = plans.constraint_tables(spec, result_checks(result, spec.name, corner_name, checks))
        tasks, kinds = groups.setdefault(search_settings(result, spec.name, corner_name), ([], {}))
        kinds.update({(corner_name, clock_slew, data_slew): kind for kind, clock_slew, data_slew in found})
        for table in tables:
            side = plans.check_side_state(spec, table.pin, table.side)
            tasks += [characterise.Task("constraint", corner_name, table.check, edge, clock_slew, (data_slew,),
                                        pin=table.pin, side=side)
                      for edge in ("rise", "fall") for _, clock_slew, data_slew in found]

    searches = []
    for (load, percent), (tasks, kinds) in groups.items():
        settings = characterise.Settings(constraint_load=load, degrade_pct=percent)
        outcome = characterise.measure(spec, corners[0], tasks, settings, None, workers, progress, folder)
        for number, task in enumerate(tasks):
            for data_slew in task.labels():
                entry, error = characterise.found_entry(outcome, number, data_slew)
                searches.append({"corner": task.corner, "pin": task.pin, "timing_type": TIMING_TYPES[task.check],
                                 "where": kinds[(task.corner, task.clock_slew, data_slew)], "edge": task.edge,
                                 "clock_slew": task.clock_slew, "data_slew": data_slew,
                                 "side": plans.state_label(task.side),
                                 "value": characterise.written_value(entry) if entry is not None else None,
                                 "error": error})
    return largest_over_states(searches)


# what a result says about its searches
def _scope_field(result, name, cell_name, corner_name):
    where = f"the {cell_name} result at {corner_name}"
    if not isinstance(result, dict):
        raise OffGridError(f"{where} is not a results mapping")
    if (result.get("cell"), result.get("corner")) != (cell_name, corner_name):
        raise OffGridError(f"{where} holds {result.get('cell')} at {result.get('corner')}")
    scope = result.get("scope")
    if not isinstance(scope, dict) or scope.get(name) is None:
        raise OffGridError(f"{where} has no {name} in its scope; characterise it again")
    return scope[name]


def search_settings(result, cell_name, corner_name):
    """The constraint load (pF) and pushout percentage a result's tables were searched at."""
    found = []
    for name in ("constraint_load_pf", "degrade_pct"):
        value = _scope_field(result, name, cell_name, corner_name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise OffGridError(f"the {cell_name} result at {corner_name} has scope {name} {value!r}, "
                               "not a positive number")
        found.append(float(value))
    return tuple(found)


def result_axes(result, cell_name, corner_name):
    """The clock and data slew axes of a result's constraint tables."""
    axes = []
    for name in ("constraint_slews", "data_slews"):
        values = _scope_field(result, name, cell_name, corner_name)
        if (not isinstance(values, list) or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                    and math.isfinite(value) for value in values)
                or any(later <= earlier for earlier, later in zip(values, values[1:]))):
            raise OffGridError(f"the {cell_name} result at {corner_name} has scope {name} {values!r}, "
                               "not an increasing list of slews")
        axes.append(values)
    return axes


def result_checks(result, cell_name, corner_name, checks=None):
    """The checks to search: those named, or every check the result holds."""
    held = _scope_field(result, "checks", cell_name, corner_name)
    if not isinstance(held, list) or not all(check in TIMING_TYPES for check in held):
        raise OffGridError(f"the {cell_name} result at {corner_name} has scope checks {held!r}")
    wanted = list(held if checks is None else checks)
    missing = [check for check in wanted if check not in held]
    if missing:
        raise OffGridError(f"the {cell_name} result at {corner_name} holds no {missing[0]} tables "
                           f"(its checks: {', '.join(held) or 'none'})")
    if not wanted:
        raise OffGridError(f"the {cell_name} result at {corner_name} holds no setup or hold table to search")
    return tuple(wanted)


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


def save(rows, path, liberty=None):
    """Merge a run's rows into the cell's file, which is replaced only once whole.

    The run's rows replace every row of each table (corner, pin, timing type and edge) and
    kind of point it searched, and the rows of other tables or kinds of point stay. A row
    holds every side state of its point, so a point never has two rows. liberty, when
    given, names the judged library in every row that does not name its own.
    """
    path = Path(path)
    if liberty is not None:
        rows = [{"liberty": str(liberty), **row} for row in rows]
    kept = read(path) if path.exists() else []
    searched = {_searched(row) for row in rows}
    merged = [row for row in kept if _searched(row) not in searched] + list(rows)
    return replace_file(path, json.dumps({"rows": merged}, indent=1))


def _searched(row):
    return row["corner"], row["pin"], row["timing_type"], row["edge"], row["where"]


def _point(where, clock_slew, data_slew):
    return where, round(float(clock_slew), 9), round(float(data_slew), 9)


def result_path(cell_name, folder="build/results", plan_name="product"):
    return Path(folder) / plan_name / f"{cell_name}.offgrid.json"


def read(path):
    path = Path(path)
    if not path.exists():
        raise OffGridError(f"{path} is missing: run bistable offgrid on the cell first")
    try:
        rows = json.loads(path.read_text())["rows"]
    except (ValueError, KeyError, TypeError) as error:
        raise OffGridError(f"{path} is garbled: {error!r}") from None
    if not isinstance(rows, list):
        raise OffGridError(f"{path} is garbled: its rows are not a list")
    for number, row in enumerate(rows):
        absent = [key for key in ROW_KEYS if not isinstance(row, dict) or key not in row]
        if absent:
            raise OffGridError(f"{path} is garbled: row {number} has no {absent[0]}; run bistable offgrid again")
    return rows


class Gate:
    """Passes a constraint table only if every planned direct search of it is within the bound.

    The table must also be the one that was judged: every row holds the hash of the whole
    table it was judged against, which must be this table's.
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
        try:
            planned = {_point(*point) for point in points(table.index_1, table.index_2, self.where)}
        except OffGridError as error:
            return str(error)

        # rows at points of other axes are no search of this table
        rows = [row for row in rows if _point(row["where"], row["clock_slew"], row["data_slew"]) in planned]
        judged = {_point(row["where"], row["clock_slew"], row["data_slew"]) for row in rows}
        missing = planned - judged
        if missing:
            return f"{len(missing)} of its {len(planned)} direct searches were not run"
        failed = [row for row in rows if row["direct_ps"] is None or row["library_ps"] is None]
        if failed:
            row = failed[0]
            return (f"{len(failed)} of its {len(rows)} direct searches failed, first at {row['clock_slew']:.4g}/"
                    f"{row['data_slew']:.4g} ns: {row.get('error', 'no reason given')}")
        written = table_hash(table)
        for row in rows:
            if row["table_hash"] != written:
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
