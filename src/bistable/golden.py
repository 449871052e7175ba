"""Golden setup points: a few searches re-run from an empty cache against committed values."""

import json
from pathlib import Path

from bistable import cells, characterise, kit

CELL = "bistable__dff_1"
CORNER = "tt_025C_1v80"
POINTS = ((0.01, 0.01), (0.1224745, 0.1224745))
EDGES = ("rise", "fall")
TOLERANCE_PS = 1.0
GENERATOR = "bistable golden --write"


class GoldenError(RuntimeError):
    pass


def measure(folder="build/run/golden"):
    """Search setup at the golden points in one fresh worker with no cache rows."""
    spec = cells.cell(CELL)
    settings = characterise.default_settings(characterise.header_for(spec))
    tasks = []
    for edge in EDGES:
        for clock_slew, data_slew in POINTS:
            tasks.append(characterise.Task("constraint", CORNER, "setup", edge, clock_slew, (data_slew,)))
    outcome = characterise.measure(spec, kit.corner(CORNER), tasks, settings, None, 1, folder=folder)

    points = []
    for number, task in enumerate(tasks):
        for data_slew in task.labels():
            entry, reason = characterise.found_entry(outcome, number, data_slew)
            if entry is None or entry["errors"]:
                raise GoldenError(f"setup {task.edge} at {task.clock_slew}/{data_slew} ns: {reason}")
            points.append({"check": "setup", "edge": task.edge, "clock_slew": task.clock_slew,
                           "data_slew": entry["data_slew"], "pushout_ns": entry["pushout"],
                           "pass_fail_ns": entry["pass_fail"]})
    return {"generator": GENERATOR, "cell": CELL, "corner": CORNER,
            "constraint_load_pf": settings.constraint_load, "tolerance_ps": TOLERANCE_PS, "points": points}


def read(path):
    path = Path(path)
    if not path.exists():
        raise GoldenError(f"{path} is missing")
    try:
        golden = json.loads(path.read_text())
        points = golden["points"]
        tolerance = float(golden["tolerance_ps"])
        for point in points:
            for key in ("edge", "clock_slew", "data_slew", "pushout_ns", "pass_fail_ns"):
                float(point[key]) if key != "edge" else point[key]
    except (ValueError, KeyError, TypeError) as error:
        raise GoldenError(f"{path} is garbled: {error}") from error
    if not points:
        raise GoldenError(f"{path} holds no points")
    return golden, tolerance


def compare(expected, measured, tolerance_ps):
    """Lines naming every golden value that moved by more than the tolerance, or is missing."""
    def key(point):
        return (point["edge"], round(point["clock_slew"], 9), round(point["data_slew"], 9))

    found = {key(point): point for point in measured}
    misses = []
    for point in expected:
        other = found.get(key(point))
        if other is None:
            misses.append(f"setup {point['edge']} at {point['clock_slew']}/{point['data_slew']} ns was not measured")
            continue
        for criterion in ("pushout_ns", "pass_fail_ns"):
            moved = (other[criterion] - point[criterion]) * 1000.0
            if abs(moved) > tolerance_ps:
                misses.append(f"setup {point['edge']} at {point['clock_slew']}/{point['data_slew']} ns, "
                              f"{criterion[:-3]}: {point[criterion] * 1000:.2f} ps committed, "
                              f"{other[criterion] * 1000:.2f} ps now ({moved:+.2f} ps)")
    return misses
