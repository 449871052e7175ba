"""Golden constraint points: a few searches re-run from an empty cache against committed values."""

import json
import math
from pathlib import Path

from bistable import cells, characterise, kit, offgrid, plan as plans
from bistable.liberty import Table

CELL = "bistable__dff_1"
CORNER = "tt_025C_1v80"
POINTS = ((0.01, 0.01), (0.1224745, 0.1224745))
EDGES = ("rise", "fall")
TOLERANCE_PS = 1.0

# points taken from a product run: one grid point and one in the last interval of both axes
RUN_GRID_POINT = (0.1224745, 0.1224745)
RUN_LAST_INTERVAL = (-1, -1)

# a point's value under the criterion that writes its table
VALUE_KEYS = {"pushout": "pushout_ns", "glitch": "glitch_ns"}


class GoldenError(RuntimeError):
    pass


def measure(golden, workers=1, folder="build/run/golden"):
    """Search every point of a golden file in fresh workers with no cache rows, at the file's own
    constraint load and pushout percentage."""
    spec = cells.cell(golden["cell"])
    corner = golden["corner"]
    load = search_setting(golden, "constraint_load_pf")
    settings = characterise.default_settings(characterise.header_for(spec), load)
    settings.degrade_pct = search_setting(golden, "degrade_pct")
    tasks = [characterise.Task("constraint", corner, point["check"], point["edge"], point["clock_slew"],
                               (point["data_slew"],), pin=point.get("pin", spec.data),
                               side=point_side(spec, point))
             for point in golden["points"]]
    outcome = characterise.measure(spec, kit.corner(corner), tasks, settings, None, workers, folder=folder)

    points = []
    for number, (task, asked) in enumerate(zip(tasks, golden["points"])):
        for data_slew in task.labels():
            entry, reason = characterise.found_entry(outcome, number, data_slew)
            if entry is None or entry["errors"]:
                raise GoldenError(f"{task.pin} {task.check} {task.edge} at {task.clock_slew}/{data_slew} ns: {reason}")
            found = {"pin": task.pin, "check": task.check, "edge": task.edge, "clock_slew": task.clock_slew,
                     "data_slew": entry["data_slew"]}
            if entry.get("glitch"):
                found["glitch_ns"] = entry["pass_fail"]
            else:
                found.update({"pushout_ns": entry["pushout"], "pass_fail_ns": entry["pass_fail"]})
            if "side" in asked:
                found["side"] = dict(task.side)
            points.append(found)
    return points


def search_setting(golden, name):
    """A search setting of a golden file, which must be a positive number."""
    value = golden.get(name)
    if value is None:
        raise GoldenError(f"the golden file of {golden.get('cell')} has no {name}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise GoldenError(f"the golden file of {golden.get('cell')} has {name} {value!r}, not a positive number")
    return float(value)


def point_side(spec, point):
    """The side state of a golden point: its own, or the only one its pin has."""
    pin = point.get("pin", spec.data)
    if "side" in point:
        return plans.check_side_state(spec, pin, point["side"])
    return plans.side_state(spec, pin)


def searched(cell_name=CELL, workers=1):
    """The setup points of a cell, searched now (the long-feedback fault's golden file)."""
    spec = cells.cell(cell_name)
    points = [{"check": "setup", "edge": edge, "clock_slew": clock_slew, "data_slew": data_slew}
              for edge in EDGES for clock_slew, data_slew in POINTS]
    settings = characterise.default_settings(characterise.header_for(spec))
    golden = {"cell": spec.name, "corner": CORNER, "constraint_load_pf": settings.constraint_load,
              "degrade_pct": settings.degrade_pct, "points": points}
    return {"generator": f"bistable golden --write FILE --cell {spec.name}", "cell": spec.name, "corner": CORNER,
            "constraint_load_pf": settings.constraint_load, "degrade_pct": settings.degrade_pct,
            "tolerance_ps": TOLERANCE_PS, "points": measure(golden, workers)}


def from_run(cell_name, folder="build/results", corner_name=CORNER):
    """Golden points of every constraint table of a product run: a grid entry and a direct search in the last interval."""
    spec = cells.cell(cell_name)
    result = characterise.load(spec.name, corner_name, folder, "product")
    load, percent = offgrid.search_settings(result, spec.name, corner_name)
    rows = offgrid.read(offgrid.result_path(spec.name, folder, "product"))
    written = {(group["pin"], group["timing_type"], edge): Table(group["index_1"], group["index_2"],
                                                                group[f"{edge}_constraint"])
               for group in result.get("constraints", []) if group.get("criterion") == "pushout"
               for edge in EDGES if group.get(f"{edge}_constraint") is not None}
    points = []
    groups = [group for group in result.get("side_tables", []) if group["criterion"] == "pushout"]
    for group in groups:
        check = next(check for check, name in plans.CHECKS.items() if name == group["timing_type"])
        label = plans.state_label(group["side"])
        clock_axis, data_axis = group["index_1"], group["index_2"]
        last = (offgrid.midpoint(clock_axis, RUN_LAST_INTERVAL[0]), offgrid.midpoint(data_axis, RUN_LAST_INTERVAL[1]))
        for edge in EDGES:
            table = group[f"{edge}_constraint"]
            value_key = VALUE_KEYS[group.get(f"{edge}_constraint_criterion", "pushout")]
            if table is None:
                raise GoldenError(f"{spec.name} {group['pin']} {group['timing_type']} {edge}_constraint with {label} "
                                  "failed in the product run")
            column, row = _index(clock_axis, RUN_GRID_POINT[0]), _index(data_axis, RUN_GRID_POINT[1])
            points.append({"pin": group["pin"], "side": group["side"], "check": check, "edge": edge,
                           "clock_slew": clock_axis[column], "data_slew": data_axis[row],
                           value_key: table[column][row]})
            direct = [found for found in rows if (found["corner"], found["pin"], found["timing_type"], found["edge"],
                                                  round(found["clock_slew"], 9), round(found["data_slew"], 9))
                      == (corner_name, group["pin"], group["timing_type"], edge, round(last[0], 9), round(last[1], 9))]
            value = direct[0].get("states", {}).get(label) if len(direct) == 1 else None
            if value is None:
                raise GoldenError(f"the product run has no direct search of {spec.name} {group['pin']} "
                                  f"{group['timing_type']} {edge} with {label} at {last[0]:.4g}/{last[1]:.4g} ns")

            # the direct search must have judged the table this run wrote, not one of an earlier run
            judged = written.get((group["pin"], group["timing_type"], edge))
            if judged is None or direct[0].get("table_hash") != offgrid.table_hash(judged):
                raise GoldenError(f"the direct searches of {spec.name} {group['pin']} {group['timing_type']} {edge} "
                                  f"judged another table than the product run {result['run_id']} wrote; run "
                                  "bistable offgrid on it again")
            points.append({"pin": group["pin"], "side": group["side"], "check": check, "edge": edge,
                           "clock_slew": last[0], "data_slew": last[1], value_key: value})
    if not points:
        raise GoldenError(f"the product run of {spec.name} holds no constraint table")
    return {"generator": f"bistable golden --write FILE --cell {spec.name} --from-run (product run {result['run_id']})",
            "cell": spec.name, "corner": corner_name, "run_id": result["run_id"],
            "constraint_load_pf": load, "degrade_pct": percent, "tolerance_ps": TOLERANCE_PS, "points": points}


def check_coverage(golden, cell_name):
    """A sample cell's golden file must be its own, at 1.80 V, with a grid point and a last-interval point of
    every constraint table."""
    spec = cells.cell(cell_name)
    if golden["cell"] != spec.name:
        raise GoldenError(f"the golden file of {spec.name} holds points of {golden['cell']}")
    if golden["corner"] != CORNER:
        raise GoldenError(f"the golden points of {spec.name} are at {golden['corner']}, not {CORNER}")
    settings = characterise.default_settings(characterise.header_for(spec), spec=spec)
    last = (offgrid.midpoint(settings.clock_slews, RUN_LAST_INTERVAL[0]),
            offgrid.midpoint(settings.data_slews, RUN_LAST_INTERVAL[1]))
    found = {(point.get("pin", spec.data), point_side(spec, point), point["check"], point["edge"],
              round(point["clock_slew"], 9), round(point["data_slew"], 9)) for point in golden["points"]}
    for table in plans.constraint_tables(spec):
        for edge in EDGES:
            for where, (clock_slew, data_slew) in (("grid", RUN_GRID_POINT), ("last interval", last)):
                if (table.pin, table.side, table.check, edge, round(clock_slew, 9), round(data_slew, 9)) not in found:
                    raise GoldenError(f"the golden file of {spec.name} has no {where} point of {table.pin} "
                                      f"{table.timing_type} with {plans.state_label(table.side)} and "
                                      f"{'rising' if edge == 'rise' else 'falling'} data")


def _index(axis, value):
    for number, point in enumerate(axis):
        if abs(point - value) <= 1e-9:
            return number
    raise GoldenError(f"{value} ns is not on the axis {axis}")


def read(path):
    path = Path(path)
    if not path.exists():
        raise GoldenError(f"{path} is missing")
    try:
        golden = json.loads(path.read_text())
        spec = cells.cell(golden["cell"])
        kit.corner(golden["corner"])
        points = golden["points"]
        for point in points:
            if point["check"] not in plans.CHECKS or point["edge"] not in EDGES:
                raise ValueError(f"a point has check {point['check']!r} and edge {point['edge']!r}")
            point_side(spec, point)
            written = [key for key in VALUE_KEYS.values() if key in point]
            if len(written) != 1:
                raise ValueError(f"a point has {' and '.join(written) or 'neither pushout_ns nor glitch_ns'}")
            for key in ("clock_slew", "data_slew", *written):
                float(point[key])
    except (ValueError, KeyError, TypeError) as error:
        raise GoldenError(f"{path} is garbled: {error}") from error
    if not points:
        raise GoldenError(f"{path} holds no points")

    # the tolerance is ours; a file may repeat it but never set another
    stated = golden.get("tolerance_ps", TOLERANCE_PS)
    if isinstance(stated, bool) or stated != TOLERANCE_PS:
        raise GoldenError(f"{path} states a tolerance of {stated!r} ps, and golden points are held to "
                          f"{TOLERANCE_PS} ps")
    try:
        search_setting(golden, "constraint_load_pf")
        search_setting(golden, "degrade_pct")
    except GoldenError as error:
        raise GoldenError(f"{path}: {error}") from None
    return golden, TOLERANCE_PS


def compare(expected, measured, tolerance_ps):
    """Lines naming every golden value that moved by more than the tolerance, or is missing."""
    def key(point):
        side = plans.state_label(point["side"]) if "side" in point else ""
        return (point.get("pin", "D"), side, point.get("check", "setup"), point["edge"],
                round(point["clock_slew"], 9), round(point["data_slew"], 9))

    def name(point):
        side = f" with {plans.state_label(point['side'])}" if "side" in point else ""
        return (f"{point.get('pin', 'D')}{side} {point.get('check', 'setup')} {point['edge']} at "
                f"{point['clock_slew']:.7g}/{point['data_slew']:.7g} ns")

    found = {key(point): point for point in measured}
    misses = []
    for point in expected:
        other = found.get(key(point))
        if other is None:
            misses.append(f"{name(point)} was not measured")
            continue
        for criterion in (*VALUE_KEYS.values(), "pass_fail_ns"):
            if criterion not in point:
                continue
            if criterion not in other:
                misses.append(f"{name(point)} has {criterion[:-3]} committed and was measured under another criterion")
                continue
            moved = (other[criterion] - point[criterion]) * 1000.0
            if abs(moved) > tolerance_ps:
                misses.append(f"{name(point)}, {criterion[:-3]}: {point[criterion] * 1000:.2f} ps committed, "
                              f"{other[criterion] * 1000:.2f} ps now ({moved:+.2f} ps)")
    return misses
