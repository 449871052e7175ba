"""Characterisation of one cell at its corners: tasks for the worker pool and their tables."""

import fcntl
import json
import os
import subprocess
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from bistable import cells, kit, plan as plans
from bistable.measure.bench import Bench, StimulusError, circuit_text, input_nets
from bistable.measure.clock_to_q import CapacitanceError, DelayError, clear_to_q, clock_to_q, pin_capacitance
from bistable.measure.constraint import (BracketError, ConstraintSearch, PrimingError,
                                         SearchLimitError)
from bistable.measure.layout import Capture
from bistable.spice import pool
from bistable.spice.engine import SpiceError

CHECKS = {"setup": "setup_rising", "hold": "hold_rising"}
EDGES = ("rise", "fall")
CRITERIA = ("pass_fail", "pushout")
CAPACITANCE_SLEW = 0.1224745

# The kit's last slew interval, 0.65 to 1.5 ns, is too wide for 5% or 2 ps between
# points, so both constraint axes gain 1.0 ns.
EXTRA_SLEWS = (1.0,)

# errors that fail one entry and leave the rest of the run going
ENTRY_ERRORS = (BracketError, SearchLimitError, PrimingError, DelayError, CapacitanceError, StimulusError,
                SpiceError)


class ResultsError(RuntimeError):
    pass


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

    def grids(self):
        return {"checks": [check for check in CHECKS if check in self.checks],
                "constraint_slews": list(self.clock_slews),
                "data_slews": list(self.data_slews), "delay_slews": list(self.delay_slews),
                "delay_loads": list(self.delay_loads)}

    def search(self):
        """The settings of the setup and hold searches, as a result's scope records them."""
        return {"constraint_load_pf": self.constraint_load, "degrade_pct": self.degrade_pct}


def scope(settings, planned, plan_name="product"):
    """The grids, checks and search settings of a run, and whether they are the ones its plan has for the cell.

    A run at another constraint load or pushout percentage is not complete, so it never
    replaces a complete result and is written only as a partial one.
    """
    grids, whole = settings.grids(), planned.grids()
    search, planned_search = settings.search(), planned.search()
    complete = (all(_same(grids[name], whole[name]) for name in whole)
                and all(_same([search[name]], [planned_search[name]]) for name in planned_search))
    return {"plan": plan_name, "complete": complete, **grids, **search}


def _same(values, others):
    return len(values) == len(others) and all(
        value == other if isinstance(value, str) else abs(value - other) <= 1e-12 * max(1.0, abs(other))
        for value, other in zip(values, others))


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
    side: tuple = ()
    arc: str = ""
    edges: tuple = EDGES
    stored: tuple = ()

    def labels(self):
        """The entries the task measures, each reported as it finishes."""
        if self.kind == "constraint":
            return list(self.data_slews)
        if self.kind == "delay":
            return [(edge, load) for edge in self.edges for load in self.loads]
        return list(self.stored)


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
class Worker:
    """One ngspice session holding the cell's testbench, measuring tasks that the pool hands it."""

    def __init__(self, spec, corner_name, settings, rows, folder):
        from bistable.spice.engine import Session

        os.environ["OMP_NUM_THREADS"] = "1"
        cell_name = spec.name
        self.header = header_for(spec)
        self.settings = settings
        corner = kit.corner(corner_name)
        folder = (Path(folder) / f"{cell_name}-{os.getpid()}").resolve()
        session = Session(folder)
        deck = folder / "testbench.sp"
        deck.write_text(circuit_text(spec, corner))
        try:
            session.source(deck)
        except SpiceError as error:
            raise SpiceError(f"the testbench of {cell_name} does not load with netlist {spec.netlist}: "
                             f"{error.reason}") from None
        self.bench = Bench(spec, corner, self.header, session, rows, settings.key())
        self.counted = (0, 0, time.perf_counter())

    def add_rows(self, rows):
        self.bench.rows.update(rows)

    def take_rows(self):
        return self.bench.take_rows()

    def take_counts(self):
        simulated, cached, clock = self.counted
        now = time.perf_counter()
        self.counted = (self.bench.simulated, self.bench.cached, now)
        return self.bench.simulated - simulated, self.bench.cached - cached, now - clock

    def perform(self, task, report):
        self.take_counts()
        spec = self.bench.spec
        vdd = kit.corner(task.corner).vdd
        if task.kind == "constraint":
            plans.check_side_state(spec, task.pin, task.side)
            constraint_row(task, self.bench, self.header, self.settings, vdd, report)
        elif task.kind == "delay":
            for edge, load in task.labels():
                if task.arc == "clear":
                    entry = self.attempt(clear_to_q, self.bench, self.header, spec.reset, task.clock_slew, load, vdd)
                else:
                    options = plans.capture_options(spec, task.pin, task.side, "setup", edge)
                    entry = self.attempt(clock_to_q, self.bench, self.header, task.clock_slew, load, vdd, edge,
                                         options["side"], options["pin"], options["prime"])
                report((edge, load), entry, bool(entry["errors"]))
        elif task.kind == "capacitance":
            for edge, stored in task.labels():
                rest, states = plans.capacitance_states(spec, task.pin, edge)
                entry = self.attempt(pin_capacitance, self.bench, self.header, task.pin, edge, stored,
                                     dict(states)[stored], rest, vdd, CAPACITANCE_SLEW)
                report((edge, stored), entry, bool(entry["errors"]))
        else:
            raise ValueError(f"unknown task {task.kind}")

    def attempt(self, function, *arguments):
        try:
            return {"value": function(*arguments), "errors": []}
        except ENTRY_ERRORS as error:
            check_session(self.bench)
            return {"value": None, "errors": [str(error)]}


def check_session(bench):
    """An entry error after ngspice has exited ends the worker, so that the pool replaces it."""
    if bench.session is not None and bench.session.dead:
        raise pool.SessionLost("ngspice exited")


def extrapolate(entries, key, data_slew):
    """Guess from the row's last two entries, straight on in data slew, or the last one alone."""
    known = [entry for entry in entries if entry[key] is not None]
    if not known:
        return None
    if len(known) == 1:
        return known[-1][key]
    (slew_1, value_1), (slew_2, value_2) = [(entry["data_slew"], entry[key]) for entry in known[-2:]]
    return value_2 + (value_2 - value_1) / (slew_2 - slew_1) * (data_slew - slew_2)


def written_criterion(entry_or_glitch, criterion="pushout"):
    """The criterion a table's value comes from: the glitch rule's pass-fail for a capture that keeps Q."""
    glitch = entry_or_glitch.get("glitch", False) if isinstance(entry_or_glitch, dict) else entry_or_glitch
    return "glitch" if glitch else criterion


def written_value(entry):
    """An entry's value as a library writes it: pushout, or for a capture that keeps Q its glitch-rule pass-fail."""
    return entry["pass_fail"] if entry.get("glitch") else entry["pushout"]


def constraint_row(task, bench, header, settings, vdd, report=None):
    entries = []
    options = plans.capture_options(bench.spec, task.pin, task.side, task.check, task.edge)
    for data_slew in task.data_slews:
        capture = Capture(task.check, task.edge, task.clock_slew, data_slew, settings.constraint_load, vdd,
                          **options)
        search = ConstraintSearch(bench, capture, header, settings.degrade_pct)
        criterion = written_criterion(capture.keeps_q, "pass_fail")
        entry = {"data_slew": data_slew, "pass_fail": None, "pushout": None, "errors": [], "runs": {}}
        if capture.keeps_q:
            entry["glitch"] = True
        try:
            search.measure_relaxed()
            entry["relaxed_clock_to_q"] = search.relaxed.clock_to_q
            entry["pass_fail"] = search.pass_fail(extrapolate(entries, "pass_fail", data_slew))
            entry["runs"][criterion] = search.runs
            search.runs = 0

            # pushout starts from pass-fail plus the margin the last entry had
            if not capture.keeps_q:
                last = [previous for previous in entries if previous["pushout"] is not None]
                margin = last[-1]["pushout"] - last[-1]["pass_fail"] if last else 0.005
                entry["pushout"] = search.pushout(entry["pass_fail"] + margin)
                entry["runs"]["pushout"] = search.runs
        except ENTRY_ERRORS as error:
            check_session(bench)
            entry["errors"].append(str(error))
        entries.append(entry)
        if report:
            report(data_slew, entry, bool(entry["errors"]))
    return entries


# parent side
def plan(corners, settings, spec):
    """Every task of a cell, the long constraint rows first so that the pool ends evenly."""
    constraints, delays, capacitances = [], [], []
    for corner in corners:
        for table in plans.constraint_tables(spec, settings.checks):
            side = plans.check_side_state(spec, table.pin, table.side)
            for edge in EDGES:
                for clock_slew in settings.clock_slews:
                    constraints.append(Task("constraint", corner, table.check, edge, clock_slew,
                                            tuple(settings.data_slews), pin=table.pin, side=side))
        for arc in plans.delay_arcs(spec):
            states = plans.delay_states(spec) if arc.timing_type == "rising_edge" else [(arc.related_pin, ())]
            for pin, side in states:
                for slew in settings.delay_slews:
                    delays.append(Task("delay", corner, clock_slew=slew, loads=tuple(settings.delay_loads),
                                       pin=pin, side=side, arc=arc.timing_type, edges=arc.edges))
        capacitances += [capacitance_task(spec, corner, pin) for pin in input_nets(spec)]
    return constraints + delays + capacitances


def capacitance_task(spec, corner, pin):
    """Both edges of one pin, each with every stored Q the cell can hold while the pin rests at its earlier level."""
    stored = tuple((edge, value) for edge in EDGES for value, _ in plans.capacitance_states(spec, pin, edge)[1])
    return Task("capacitance", corner, pin=pin, stored=stored)


def check_corners(corner_names):
    """Every name must be known and the corners must share one circuit, before anything runs."""
    if not corner_names:
        raise ResultsError("no corner given")
    corners = [kit.corner(name) for name in corner_names]
    repeated = sorted({name for name in corner_names if corner_names.count(name) > 1})
    if repeated:
        raise ResultsError(f"corner {repeated[0]} is given twice")
    circuits = {(corner.process, corner.temperature) for corner in corners}
    if len(circuits) > 1:
        raise ResultsError(f"corners {', '.join(corner_names)} differ in process or temperature, "
                           "so they need separate circuits: characterise them in separate runs")
    return corners


def characterise(cell_name, corner_names, cache, workers=None, progress=None, settings=None, folder="build/run",
                 plan_name="product", spec=None):
    """One cell's results; spec, when given, is the cell with another netlist, for a study."""
    spec = spec or cells.cell(cell_name)
    corners = check_corners(list(corner_names))
    header = header_for(spec)
    planned = default_settings(header, spec=spec, plan_name=plan_name)
    settings = settings or planned
    tasks = plan(corner_names, settings, spec)
    outcome = measure(spec, corners[0], tasks, settings, cache, workers or usable_cores(), progress, folder)
    return assemble(spec, corner_names, header, settings, tasks, outcome, planned, plan_name)


def measure(spec, corner, tasks, settings, cache, workers, progress=None, folder="build/run"):
    """Run the tasks on the pool; new rows reach the cache as each entry finishes."""
    prefix = Bench(spec, corner, header_for(spec)).key_prefix()
    rows = cache.rows(prefix) if cache is not None else {}
    counts = {}

    def note(event):
        if event.kind == "entry":
            corner_counts = counts.setdefault(tasks[event.task].corner, {"simulated": 0, "cached": 0, "seconds": 0.0})
            corner_counts["simulated"] += event.simulated
            corner_counts["cached"] += event.cached
            corner_counts["seconds"] += event.seconds
        if progress:
            progress(event)

    store = (lambda new_rows: cache.store(prefix, new_rows)) if cache is not None else None
    entries, failures = pool.run(tasks, Worker, (spec, corner.name, settings, rows, folder), workers,
                                 note, store)
    return {"entries": entries, "failures": failures, "counts": counts}


def found_entry(outcome, number, label):
    """One entry of a task and the reason it has no value, if it has none."""
    entry = outcome["entries"][number].get(label)
    if entry is None:
        return None, outcome["failures"].get(number, "not measured")
    return entry, "; ".join(entry["errors"])


def entry_count(tasks):
    return sum(len(task.labels()) for task in tasks)


def default_settings(header, constraint_load=None, spec=None, plan_name="product"):
    """The planned grids of a cell: the kit's slews plus 1.0 ns (and the cell's own added clock slews),
    or the kit's own three for a kit cell.

    The CI sample plan leaves out the constraint checks of a cell it holds to golden points.
    """
    if spec is not None and spec.constraint_grid == "kit":
        axis = tuple(kit.CONSTRAINT_SLEWS)
    else:
        axis = tuple(sorted(set(header.slew_axis) | set(EXTRA_SLEWS)))
    clock_axis = tuple(sorted(set(axis) | set(spec.extra_clock_slews))) if spec is not None else axis
    checks = plans.planned_checks(spec, plan_name) if spec is not None else tuple(CHECKS)
    settings = Settings(clock_slews=clock_axis, data_slews=axis,
                        delay_slews=tuple(header.delay_index_1), delay_loads=tuple(header.delay_index_2),
                        degrade_pct=header.degrade_pct, checks=checks)
    if constraint_load is not None:
        settings.constraint_load = constraint_load
    return settings


def assemble(spec, corner_names, header, settings, tasks, outcome, planned, plan_name="product"):
    """Turn the entries the pool sent back into one result dict a corner, in the writer's schema."""
    run_id = run_identifier()
    entries = outcome["entries"]
    by_corner = {}
    for name in corner_names:
        counts = outcome["counts"].get(name, {"simulated": 0, "cached": 0, "seconds": 0.0})
        pins = {pin: {"direction": "input", "capacitance": {}} for pin in input_nets(spec)}
        pins[spec.clock]["clock"] = True
        for pin, kind in spec.pin_types.items():
            pins[pin]["nextstate_type"] = kind
        pins[spec.output] = {"direction": "output", "function": "IQ"}
        ff = {"clocked_on": spec.clock, "next_state": spec.next_state}
        if spec.reset:
            ff["clear"] = f"!{spec.reset}"
        by_corner[name] = {
            "cell": spec.name, "corner": name, "run_id": run_id, "area": spec.cell_area(),
            "pins": pins, "ff": ff, "required": plans.required(spec, settings.checks),
            "delays": [], "constraints": [], "side_tables": [], "bracket_errors": [], "errors": [],
            "pass_fail": [], "runs_per_entry": {}, "settings": settings.key(),
            "scope": scope(settings, planned, plan_name), "runs": dict(counts),
        }

    # a task whose worker died twice: its unfinished entries fail with the reason
    for number, reason in outcome["failures"].items():
        task = tasks[number]
        for label in task.labels():
            if label not in entries[number]:
                entries[number][label] = ({"data_slew": label, "pass_fail": None, "pushout": None, "errors": [reason],
                                           "runs": {}} if task.kind == "constraint"
                                          else {"value": None, "errors": [reason]})

    delays = {}
    constraint_entries = {}
    for number, task in enumerate(tasks):
        target = by_corner[task.corner]
        found = entries.get(number, {})
        if task.kind == "capacitance":
            _capacitance(task, found, target)
        elif task.kind == "delay":
            delays.setdefault((task.corner, task.arc, task.pin, task.side), {})[task.clock_slew] = found
        else:
            constraint_entries[(task.corner, task.pin, task.check, task.side, task.edge, task.clock_slew)] = [
                found.get(label) for label in task.labels()]

    for name in corner_names:
        target = by_corner[name]
        for arc in plans.delay_arcs(spec):
            states = plans.delay_states(spec) if arc.timing_type == "rising_edge" else [(arc.related_pin, ())]
            found = {(pin, side): delays.get((name, arc.timing_type, pin, side), {}) for pin, side in states}
            target["delays"].append(_delay_arc(arc, found, settings, target))
        for (pin, check), sides in plans.written_tables(spec, settings.checks).items():
            for criterion in CRITERIA:
                groups = [_constraint_group(spec, plans.ConstraintTable(pin, spec.clock, check, side), criterion,
                                            settings, constraint_entries, name, target) for side in sides]
                target["side_tables"] += groups
                target["constraints" if criterion == "pushout" else "pass_fail"].append(_largest_group(groups))
    return by_corner


def _capacitance(task, found, target):
    """Each edge's capacitance is the larger over the stored values the task measured, the load a driver
    of the pin can meet. A failed stored value fails the edge, since it could be the larger."""
    pin = target["pins"][task.pin]
    for edge in EDGES:
        values = {}
        for label in task.labels():
            if label[0] != edge:
                continue
            entry = found.get(label)
            if entry is None or entry["errors"]:
                target["errors"].append({"measurement": "capacitance", "pin": task.pin, "edge": edge,
                                         "stored": label[1],
                                         "reason": "; ".join(entry["errors"]) if entry else "not measured"})
                values = None
            elif values is not None:
                values[label[1]] = entry["value"]
        if values:
            stored = larger_stored(values)
            pin["capacitance"][edge] = values[stored]
            pin.setdefault("capacitance_stored", {})[edge] = stored


def larger_stored(values):
    """The stored value whose capacitance is the larger, the lower one on a tie."""
    return max(sorted(values), key=lambda stored: values[stored])


def _state_name(pin, side):
    """How a report names a side state: the moving pin, then the others' levels."""
    return f"{pin} with {plans.state_label(side)}" if side else pin


def _delay_arc(arc, states, settings, target):
    """One timing arc's delay and transition tables, or None for a table with a failed entry.

    Each entry is the slowest side state's delay with that state's transition.
    """
    slews, loads = list(settings.delay_slews), list(settings.delay_loads)
    record = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
              "timing_sense": arc.timing_sense, "index_1": slews, "index_2": loads,
              "side_states": [_state_name(pin, side) for pin, side in states]}
    for edge in arc.edges:
        delay_name, transition_name = plans.DELAY_TABLES[edge]
        delays, transitions, complete = {}, {}, True
        for (pin, side), table in states.items():
            label = _state_name(pin, side)
            delay_rows, transition_rows = [], []
            for slew in slews:
                delay_row, transition_row = [], []
                for load in loads:
                    entry = table.get(slew, {}).get((edge, load))
                    if entry is None or entry["errors"]:
                        complete = False
                        target["errors"].append({"measurement": arc.timing_type, "related_pin": arc.related_pin,
                                                 "side": label, "edge": edge, "slew": slew, "load": load,
                                                 "reason": "; ".join(entry["errors"]) if entry else "not measured"})
                        continue
                    delay_row.append(entry["value"][0])
                    transition_row.append(entry["value"][1])
                delay_rows.append(delay_row)
                transition_rows.append(transition_row)
            delays[label], transitions[label] = delay_rows, transition_rows
        if not complete:
            record[delay_name] = record[transition_name] = record[f"{delay_name}_state"] = None
            continue
        values, set_by = plans.largest(delays)
        record[delay_name], record[f"{delay_name}_state"] = values, set_by
        record[transition_name] = [[transitions[label][row][column] for column, label in enumerate(labels)]
                                   for row, labels in enumerate(set_by)]
    return record


def _constraint_group(spec, table, criterion, settings, constraint_entries, corner_name, target):
    """One side state's table under one criterion. An edge whose capture keeps Q takes its glitch-rule
    pass-fail under either criterion, and its runs and errors are counted once, with pass-fail."""
    group = {"pin": table.pin, "related_pin": table.related_pin, "timing_type": table.timing_type,
             "side": dict(table.side), "criterion": criterion, "index_1": list(settings.clock_slews),
             "index_2": list(settings.data_slews)}
    for edge in EDGES:
        glitch = plans.keeps_q(spec, table.pin, table.side, table.check, edge)
        used = written_criterion(glitch, criterion)
        counted = not glitch or criterion == "pass_fail"
        rows, complete = [], True
        for clock_slew in settings.clock_slews:
            row = []
            found = constraint_entries[(corner_name, table.pin, table.check, table.side, edge, clock_slew)]
            for data_slew, entry in zip(settings.data_slews, found):
                value = entry["pass_fail" if glitch else criterion] if entry is not None else None
                if value is None:
                    complete = False
                    if counted:
                        target["bracket_errors"].append({
                            "pin": table.pin, "timing_type": table.timing_type, "side": dict(table.side),
                            "edge": edge, "criterion": used, "clock_slew": clock_slew, "data_slew": data_slew,
                            "reason": "; ".join(entry["errors"]) if entry is not None else "not measured"})
                elif counted:
                    target["runs_per_entry"].setdefault(used, []).append(entry["runs"].get(used, 0))
                row.append(value)
            rows.append(row)
        group[f"{edge}_constraint"] = rows if complete else None
        group[f"{edge}_constraint_criterion"] = used
    return group


def _largest_group(groups):
    """The written group of one pin and check: entry by entry the largest over its side states."""
    first = groups[0]
    group = {key: first[key] for key in ("pin", "related_pin", "timing_type", "criterion", "index_1", "index_2")}
    group["side_states"] = [plans.state_label(found["side"].items()) for found in groups]
    for edge in EDGES:
        kind = f"{edge}_constraint"
        group[f"{kind}_criterion"] = first[f"{kind}_criterion"]
        values, set_by = plans.largest({label: found[kind] for label, found in zip(group["side_states"], groups)})
        group[kind], group[f"{kind}_state"] = values, set_by
    return group


# results files
def result_path(cell_name, corner_name, folder="build/results", plan_name="product"):
    """Each plan keeps its own results, so a sample run never meets a product result."""
    if plan_name not in plans.PLANS:
        raise ResultsError(f"unknown plan {plan_name!r}; plans are {', '.join(plans.PLANS)}")
    return Path(folder) / plan_name / f"{cell_name}__{corner_name}.json"


class Claim:
    """Holds the results files of one run: a lock on each, taken before any simulation.

    A second run that would write the same files stops at once, and a partial run
    never replaces the result of a complete one.
    """

    def __init__(self, cell_name, corner_names, folder, complete, plan_name="product"):
        self.handles = []
        try:
            for corner_name in corner_names:
                path = result_path(cell_name, corner_name, folder, plan_name)
                path.parent.mkdir(parents=True, exist_ok=True)
                lock = path.with_name(path.name + ".lock")
                handle = open(lock, "w")
                self.handles.append(handle)
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    raise ResultsError(f"another run is writing {path} (it holds {lock})") from None
                if not complete and path.exists() and _complete(path):
                    raise ResultsError(f"{path} holds a complete run and this run is partial; "
                                       "give it another folder with --results")
        except BaseException:
            self.release()
            raise

    def release(self):
        for handle in self.handles:
            handle.close()
        self.handles = []

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.release()


def _complete(path):
    try:
        return bool(json.loads(path.read_text()).get("scope", {}).get("complete"))
    except (OSError, ValueError, AttributeError):
        return False


def save(result, folder="build/results"):
    path = result_path(result["cell"], result["corner"], folder, result["scope"]["plan"])
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(result, indent=1, default=float))
    os.replace(partial, path)
    return path


def load(cell_name, corner_name, folder="build/results", plan_name="product"):
    path = result_path(cell_name, corner_name, folder, plan_name)
    if not path.exists():
        raise ResultsError(f"{path} is missing: characterise {cell_name} at {corner_name} for the {plan_name} "
                           "plan first")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise ResultsError(f"{path} is not a results file: {error}") from None
