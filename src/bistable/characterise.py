"""Characterisation of one cell at its corners: jobs for the worker pool and their tables."""

import json
import os
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from datetime import datetime, timezone
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from bistable import cells, kit
from bistable.measure.bench import Bench, circuit_text
from bistable.measure.clock_to_q import clock_to_q, pin_capacitance
from bistable.measure.constraint import (BracketError, ConstraintSearch, PrimingError,
                                         SearchLimitError)
from bistable.measure.layout import Capture

CHECKS = {"setup": "setup_rising", "hold": "hold_rising"}
EDGES = ("rise", "fall")
CRITERIA = ("pass_fail", "pushout")
CAPACITANCE_SLEW = 0.1224745

# The kit's last slew interval, 0.65 to 1.5 ns, is too wide for 5% or 2 ps between
# points, so both constraint axes gain 1.0 ns.
EXTRA_SLEWS = (1.0,)


@dataclass
class Settings:
    """What a characterisation measures, which the cache key also holds."""

    constraint_load: float = 0.005
    degrade_pct: float = 10.0
    clock_slews: tuple = ()
    data_slews: tuple = ()
    delay_slews: tuple = ()
    delay_loads: tuple = ()
    checks: tuple = ("setup", "hold")

    def key(self):
        return {"constraint_load": self.constraint_load, "degrade_pct": self.degrade_pct}


@dataclass
class Task:
    kind: str
    corner: str
    check: str = ""
    edge: str = ""
    clock_slew: float = 0.0
    data_slews: tuple = ()
    loads: tuple = ()
    pin: str = ""


@dataclass
class Job:
    cell: str
    corners: tuple
    tasks: list
    settings: Settings
    rows: dict = field(default_factory=dict)
    folder: str = "build/run"


def usable_cores():
    """Cores this process may run on, which a CPU mask can make fewer than the machine's."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def run_identifier():
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%MZ")
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True,
                                text=True, cwd=cells.ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "uncommitted"
    return f"{stamp}-{commit}"


def header_for(spec):
    return kit.read_header(kit.HEADER_LIBERTY, spec.counterpart)


# worker side
def run_job(job):
    from bistable.spice.engine import Session

    os.environ["OMP_NUM_THREADS"] = "1"
    spec = cells.cell(job.cell)
    header = header_for(spec)
    corner = kit.corner(job.corners[0])
    folder = (Path(job.folder) / f"{job.cell}-{os.getpid()}").resolve()
    session = Session(folder)
    deck = folder / "testbench.sp"
    deck.write_text(circuit_text(spec, corner))
    session.source(deck)
    bench = Bench(spec, corner, header, session, job.rows, job.settings.key())
    started = time.perf_counter()
    results = [perform(task, bench, header, job.settings) for task in job.tasks]
    failed = sum(1 for result in results if result["task"].kind == "constraint"
                 for entry in result["entries"] if entry["errors"])
    return {"results": results, "rows": bench.new_rows, "simulated": bench.simulated,
            "cached": bench.cached, "failed": failed, "seconds": time.perf_counter() - started}


def perform(task, bench, header, settings):
    vdd = kit.corner(task.corner).vdd
    if task.kind == "delay":
        entries = {}
        for edge in EDGES:
            for load in task.loads:
                entries[(edge, load)] = clock_to_q(bench, header, task.clock_slew, load, vdd, edge)
        return {"task": task, "entries": entries}
    if task.kind == "capacitance":
        spec = bench.spec
        others = {pin: 0.0 for pin in ("CLK", "D") if pin != task.pin}
        values = {edge: pin_capacitance(bench, header, task.pin, others, vdd, CAPACITANCE_SLEW, edge)
                  for edge in EDGES}
        return {"task": task, "values": values, "cell": spec.name}
    if task.kind == "constraint":
        return constraint_row(task, bench, header, settings, vdd)
    raise ValueError(f"unknown task {task.kind}")


def extrapolate(entries, key, data_slew):
    """Guess from the row's last two entries, straight on in data slew, or the last one alone."""
    known = [entry for entry in entries if entry[key] is not None]
    if not known:
        return None
    if len(known) == 1:
        return known[-1][key]
    (slew_1, value_1), (slew_2, value_2) = [(entry["data_slew"], entry[key]) for entry in known[-2:]]
    return value_2 + (value_2 - value_1) / (slew_2 - slew_1) * (data_slew - slew_2)


def constraint_row(task, bench, header, settings, vdd):
    entries = []
    for data_slew in task.data_slews:
        capture = Capture(task.check, task.edge, task.clock_slew, data_slew, settings.constraint_load, vdd)
        search = ConstraintSearch(bench, capture, header, settings.degrade_pct)
        entry = {"data_slew": data_slew, "pass_fail": None, "pushout": None, "errors": [], "runs": {}}
        try:
            search.measure_relaxed()
            entry["relaxed_clock_to_q"] = search.relaxed.clock_to_q
            entry["pass_fail"] = search.pass_fail(extrapolate(entries, "pass_fail", data_slew))
            entry["runs"]["pass_fail"] = search.runs
            search.runs = 0

            # pushout starts from pass-fail plus the margin the last entry had
            last = [previous for previous in entries if previous["pushout"] is not None]
            margin = last[-1]["pushout"] - last[-1]["pass_fail"] if last else 0.005
            entry["pushout"] = search.pushout(entry["pass_fail"] + margin)
            entry["runs"]["pushout"] = search.runs
        except (BracketError, SearchLimitError, PrimingError) as error:
            entry["errors"].append(str(error))
        entries.append(entry)
    return {"task": task, "entries": entries}


# parent side
def plan(spec, corners, settings, workers):
    """Split a cell's work into one job a worker, each a share of every kind of task."""
    tasks = []
    for corner in corners:
        for check in settings.checks:
            for edge in EDGES:
                for clock_slew in settings.clock_slews:
                    tasks.append(Task("constraint", corner, check, edge, clock_slew, tuple(settings.data_slews)))
        for clock_slew in settings.delay_slews:
            tasks.append(Task("delay", corner, clock_slew=clock_slew, loads=tuple(settings.delay_loads)))
        for pin in ("CLK", "D"):
            tasks.append(Task("capacitance", corner, pin=pin))
    shares = [[] for _ in range(max(1, min(workers, len(tasks))))]
    for index, task in enumerate(tasks):
        shares[index % len(shares)].append(task)
    return [share for share in shares if share]


def characterise(cell_name, corner_names, cache, workers=None, progress=None, settings=None, folder="build/run"):
    spec = cells.cell(cell_name)
    header = header_for(spec)
    settings = settings or default_settings(header)
    workers = workers or usable_cores()
    corner = kit.corner(corner_names[0])
    circuit_id = Bench(spec, corner, header).key_prefix()
    rows = cache.rows(circuit_id)
    jobs = [Job(cell_name, tuple(corner_names), share, settings, rows, folder)
            for share in plan(spec, corner_names, settings, workers)]
    context = get_context("spawn")
    outcomes = []
    with ProcessPoolExecutor(max_workers=len(jobs), mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(run_job, job) for job in jobs]
        for future in as_completed(futures):
            outcome = future.result()
            cache.store(circuit_id, outcome["rows"])
            outcomes.append(outcome)
            if progress:
                progress(outcome)
    return assemble(spec, corner_names, header, settings, outcomes)


def default_settings(header, constraint_load=None):
    axis = tuple(sorted(set(header.slew_axis) | set(EXTRA_SLEWS)))
    settings = Settings(clock_slews=axis, data_slews=axis,
                        delay_slews=tuple(header.delay_index_1), delay_loads=tuple(header.delay_index_2),
                        degrade_pct=header.degrade_pct)
    if constraint_load is not None:
        settings.constraint_load = constraint_load
    return settings


def assemble(spec, corner_names, header, settings, outcomes):
    """Turn the workers' task results into one result dict a corner, in the writer's schema."""
    run_id = run_identifier()
    by_corner = {}
    simulated = sum(outcome["simulated"] for outcome in outcomes)
    cached = sum(outcome["cached"] for outcome in outcomes)
    seconds = sum(outcome["seconds"] for outcome in outcomes)
    for name in corner_names:
        by_corner[name] = {
            "cell": spec.name, "corner": name, "run_id": run_id, "area": spec.cell_area(),
            "pins": {spec.clock: {"direction": "input", "clock": True, "capacitance": {}},
                     spec.data: {"direction": "input", "capacitance": {}},
                     spec.output: {"direction": "output", "function": "IQ"}},
            "ff": {"clocked_on": spec.clock, "next_state": spec.data},
            "clock_to_q": [], "constraints": [], "bracket_errors": [],
            "pass_fail": [], "runs_per_entry": {}, "settings": settings.key(),
            "runs": {"simulated": simulated, "cached": cached, "seconds": seconds},
        }
    delays = {}
    constraint_entries = {}
    for outcome in outcomes:
        for result in outcome["results"]:
            task = result["task"]
            target = by_corner[task.corner]
            if task.kind == "capacitance":
                target["pins"][task.pin]["capacitance"] = result["values"]
            elif task.kind == "delay":
                delays.setdefault(task.corner, {})[task.clock_slew] = result["entries"]
            else:
                constraint_entries[(task.corner, task.check, task.edge, task.clock_slew)] = result["entries"]

    for name in corner_names:
        target = by_corner[name]
        table = delays.get(name, {})
        slews, loads = list(settings.delay_slews), list(settings.delay_loads)
        arc = {"pin": spec.output, "related_pin": spec.clock, "timing_type": "rising_edge",
               "index_1": slews, "index_2": loads}
        for edge, delay_name, transition_name in (("rise", "cell_rise", "rise_transition"),
                                                  ("fall", "cell_fall", "fall_transition")):
            arc[delay_name] = [[table[slew][(edge, load)][0] for load in loads] for slew in slews]
            arc[transition_name] = [[table[slew][(edge, load)][1] for load in loads] for slew in slews]
        target["clock_to_q"].append(arc)

        for check, timing_type in CHECKS.items():
            if check not in settings.checks:
                continue
            for criterion in CRITERIA:
                group = {"pin": spec.data, "related_pin": spec.clock, "timing_type": timing_type,
                         "criterion": criterion, "index_1": list(settings.clock_slews),
                         "index_2": list(settings.data_slews)}
                for edge in EDGES:
                    rows, complete = [], True
                    for clock_slew in settings.clock_slews:
                        row = []
                        for entry in constraint_entries[(name, check, edge, clock_slew)]:
                            value = entry[criterion]
                            if value is None:
                                complete = False
                                target["bracket_errors"].append({
                                    "pin": spec.data, "timing_type": timing_type, "edge": edge,
                                    "criterion": criterion, "clock_slew": clock_slew,
                                    "data_slew": entry["data_slew"], "reason": "; ".join(entry["errors"])})
                            else:
                                target["runs_per_entry"].setdefault(criterion, []).append(entry["runs"].get(criterion, 0))
                            row.append(value)
                        rows.append(row)
                    group[f"{edge}_constraint"] = rows if complete else None
                if criterion == "pushout":
                    target["constraints"].append(group)
                else:
                    target["pass_fail"].append(group)
    return by_corner


def save(result, folder="build/results"):
    path = Path(folder) / f"{result['cell']}__{result['corner']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, default=float))
    return path


def load(cell_name, corner_name, folder="build/results"):
    path = Path(folder) / f"{cell_name}__{corner_name}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: characterise {cell_name} at {corner_name} first")
    return json.loads(path.read_text())


def as_array(rows):
    return np.array(rows, dtype=float)
