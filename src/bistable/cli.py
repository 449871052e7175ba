"""The bistable command."""

import argparse
import json
import sqlite3
import sys
from pathlib import Path

from tqdm import tqdm

from bistable import cells, characterise, golden, kit, offgrid, pending, plan as plans, report, sta, verilog
from bistable.liberty.writer import render_library, replace_file
from bistable.spice import pool
from bistable.spice.cache import Cache
from bistable.stress import check as stress_check, netlist as stress_netlist, rule as stress_rule

LIBRARY_FOLDER = Path("build/lib")
STAGING_FOLDER = LIBRARY_FOLDER / "staging"
RESULT_FOLDER = Path("build/results")


class UsageError(ValueError):
    pass


class Interrupted(RuntimeError):
    pass


# progress

class Progress:
    """A bar of table entries against their total, with runs, cached runs and failed entries beside it."""

    def __init__(self, total, label, quiet=False):
        # a log is not a terminal, so it gets a line every few seconds rather than every entry
        interval = 0.1 if sys.stderr.isatty() else 2.0
        self.bar = tqdm(total=total, desc=label, unit="entry", disable=quiet, mininterval=interval)
        self.totals = {"runs": 0, "cached": 0, "failed": 0}
        self.done = 0

    def __call__(self, event):
        if event.kind == "entry":
            self.totals["runs"] += event.simulated
            self.totals["cached"] += event.cached
            if event.new:
                self.done += 1
                self.totals["failed"] += event.failed
                self.bar.update(1)
            self.bar.set_postfix(self.totals)
        elif event.kind == "lost":
            self.bar.write(f"worker {event.pid} died ({event.reason}); its task is handed out again")
        elif event.kind == "failed":
            self.bar.write(f"worker {event.pid} died again; the task's unfinished entries fail: {event.reason}")

    def close(self):
        self.bar.close()


def pick(axis, indices, option, what):
    """Points of an axis by index; an index off the axis is refused."""
    found = []
    for index in indices:
        if not 0 <= index < len(axis):
            raise UsageError(f"{option} {index} is off the {what}, whose {len(axis)} points are "
                             f"indices 0 to {len(axis) - 1}")
        found.append(axis[index])
    if len(set(found)) != len(found):
        raise UsageError(f"{option} names one point twice")
    return tuple(sorted(found))


# commands

def command_characterise(arguments):
    kit.check_installed()
    spec = cells.cell(arguments.cell)
    characterise.check_corners(arguments.corner)
    if arguments.workers is not None and arguments.workers < 1:
        raise UsageError(f"--workers {arguments.workers} must be 1 or more")
    if arguments.constraint_load is not None and not arguments.constraint_load > 0:
        raise UsageError(f"--constraint-load {arguments.constraint_load} must be a positive capacitance in pF")

    # grids
    header = characterise.header_for(spec)
    planned = characterise.default_settings(header, spec=spec, plan_name=arguments.plan)
    settings = characterise.default_settings(header, arguments.constraint_load, spec=spec, plan_name=arguments.plan)
    if arguments.kit_points and arguments.grid is not None:
        raise UsageError(f"--kit-points and --grid {' '.join(map(str, arguments.grid))} both choose the constraint "
                         "slews; give one of them")
    if arguments.kit_points:
        settings.clock_slews = settings.data_slews = tuple(kit.CONSTRAINT_SLEWS)
    elif arguments.grid is not None:
        settings.clock_slews = settings.data_slews = pick(planned.clock_slews, arguments.grid, "--grid",
                                                          "constraint slew axis")
    if arguments.delay_grid is not None:
        settings.delay_slews = pick(header.delay_index_1, arguments.delay_grid, "--delay-grid", "clock slew axis")
        settings.delay_loads = pick(header.delay_index_2, arguments.delay_grid, "--delay-grid", "load axis")
    if arguments.check:
        outside = [check for check in arguments.check if check not in planned.checks]
        if outside:
            raise UsageError(f"--check {outside[0]}: the {arguments.plan} plan of {spec.name} has no "
                             f"{outside[0]} tables")
        settings.checks = tuple(dict.fromkeys(arguments.check))
    complete = characterise.scope(settings, planned, arguments.plan)["complete"]

    cache = Cache(arguments.cache)
    with characterise.Claim(spec.name, arguments.corner, arguments.results, complete, arguments.plan):
        total = characterise.entry_count(characterise.plan(arguments.corner, settings, spec))
        progress = Progress(total, spec.name, arguments.quiet)
        try:
            results = characterise.characterise(spec.name, arguments.corner, cache, arguments.workers, progress,
                                                settings, folder=arguments.run_folder, plan_name=arguments.plan)
        except KeyboardInterrupt:
            progress.close()
            raise Interrupted(f"interrupted after {progress.done} of {total} entries; their runs are in "
                              f"{cache.path}, so a rerun simulates only the rest") from None
        progress.close()
        for result in results.values():
            path = characterise.save(result, arguments.results)
            runs = result["runs"]
            print(f"wrote {path}{'' if complete else ' (partial)'}: {len(result['bracket_errors'])} bracket errors, "
                  f"{len(result['errors'])} failed delay or capacitance entries, {runs['simulated']} runs "
                  f"simulated, {runs['cached']} cached")
    return 0


def command_liberty(arguments):
    corner = kit.corner(arguments.corner)
    specs = [cells.cell(name) for name in arguments.cell]
    results = [characterise.load(spec.name, corner.name, arguments.results, arguments.plan) for spec in specs]
    header = kit.read_header(kit.HEADER_LIBERTY, specs[0].counterpart)
    name = arguments.library or f"{specs[0].library}__{corner.name}"
    folder = STAGING_FOLDER if arguments.staging else LIBRARY_FOLDER
    path = Path(arguments.output or folder / f"{name}.lib")

    # constraint tables pass only through their direct searches, except in a staging copy
    # and in the reference library of kit cells, which is compared with the kit's own tables
    gate = None
    title = {"product": "product library", "sample": "CI sample library of cells/sample.toml"}[arguments.plan]
    holds = {"product": "every table of every cell, ",
             "sample": "setup and hold tables only of the cells it lists with them, "}[arguments.plan]
    options = " and ".join(option for option, given in (("--partial", arguments.partial),
                                                        ("--leave-out", arguments.leave_out)) if given)
    if options:
        # the writer counts what was left out on the line after this note
        title += f" written with {options}, which may leave tables or cells out"
        holds = "" if arguments.plan == "product" else holds
    note = (f"{title}: {holds}each setup and hold table written only after its direct searches between grid points "
            "passed")
    if all(spec.library == "reference" for spec in specs):
        note = "kit cells on the kit's own constraint points, for the comparison with the kit's tables"
    elif arguments.staging:
        note = f"{arguments.plan} plan, staging copy for the direct searches between grid points; not a release"
    else:
        rows = {}
        for result in results:
            if not result["scope"]["checks"]:
                continue
            try:
                rows[result["cell"]] = offgrid.read(offgrid.result_path(result["cell"], arguments.results,
                                                                        arguments.plan))
            except offgrid.OffGridError as error:
                # with --leave-out the cell's constraint tables go, and must stand on the pending list
                if not arguments.leave_out:
                    raise
                print(f"no direct searches of {result['cell']}: {error}")
        gate = offgrid.Gate(rows, corner.name)
        if arguments.pending:
            gate = withheld(gate, dict(pending.read(arguments.pending)), corner.name, arguments.pending)
    left = [] if arguments.leave_out else None
    text = render_library(header, corner, results, library_name=name, partial=arguments.partial, gate=gate,
                          left=left, note=note)

    # every table or cell left out of a library that is not a staging copy must stand on
    # the pending list with its reason, and the old file stays until it does
    for item in left or []:
        print(f"left out of {path.name}: {item['cell']} {item['table'] or '(the whole cell)'}: {item['reason']}")
    if left and not arguments.staging:
        keys = {key for key, _ in pending.read(arguments.pending)} if arguments.pending else set()
        absent = [pending_key(item) for item in left if pending_key(item) not in keys]
        for key in absent:
            print(f"not on {arguments.pending or 'the pending list'}: {key}")
        if absent:
            where = arguments.pending or "a pending list, and none was given with --pending"
            raise pending.PendingError(f"{path} not written: {len(absent)} of the {len(left)} items left out are "
                                       f"not on {where}")

    replace_file(path, text)
    print(f"wrote {path}")
    return 0


def withheld(gate, listed, corner_name, source):
    """The gate, which also leaves out a table that stands on the pending list by name, since its figure is
    not met although its direct searches passed."""
    def judge(cell_name, pin, timing_type, kind, table):
        reason = listed.get(sta.pending_table_key(cell_name, corner_name, pin, timing_type, kind))
        if reason is not None:
            return f"it stands on {source}: {reason}"
        return gate(cell_name, pin, timing_type, kind, table)
    return judge


def pending_key(item):
    """The pending row that names a left-out cell or table."""
    if item["table"] is None:
        return f"library:liberty:{item['cell']}/{item['corner']}/present"
    pin, timing_type, kind = item["table"].split()
    return sta.pending_table_key(item["cell"], item["corner"], pin, timing_type, kind)


def command_golden(arguments):
    if arguments.write:
        if arguments.from_run:
            written = golden.from_run(arguments.cell, arguments.results)
        else:
            kit.check_installed()
            written = golden.searched(arguments.cell)
        path = replace_file(arguments.write, json.dumps(written, indent=1) + "\n")
        print(f"wrote {path}")
        return 0
    expected, tolerance = golden.read(arguments.check)
    if arguments.cell_of_sample:
        golden.check_coverage(expected, arguments.cell_of_sample)
    kit.check_installed()
    measured = golden.measure(expected, arguments.workers)
    misses = golden.compare(expected["points"], measured, tolerance)
    for line in misses:
        print(line)
    load = f"at a constraint load of {expected['constraint_load_pf']} pF"
    if misses:
        print(f"golden {expected['cell']} moved {load}: {len(misses)} values more than {tolerance} ps from "
              f"{arguments.check}")
        return 1
    print(f"golden {expected['cell']} holds {load}: {len(expected['points'])} points within {tolerance} ps")
    return 0


def command_offgrid(arguments):
    kit.check_installed()
    spec = cells.cell(arguments.cell)
    characterise.check_corners(arguments.corner)
    if arguments.workers < 1:
        raise UsageError(f"--workers {arguments.workers} must be 1 or more")
    libraries = {}
    for corner in arguments.corner:
        libraries[corner] = Path((arguments.liberty or str(STAGING_FOLDER / f"{spec.library}__{{corner}}.lib"))
                                 .format(corner=corner))
        if not libraries[corner].exists():
            raise FileNotFoundError(f"{libraries[corner]} is missing: write the library first")

    # the results give the axes, load and percentage; the staging tables must be on the same axes
    results = {corner: characterise.load(spec.name, corner, arguments.results, arguments.plan)
               for corner in arguments.corner}
    tables = {}
    for corner, result in results.items():
        tables[corner] = offgrid.library_tables(libraries[corner], spec.name)
        offgrid.check_axes(tables[corner], result, libraries[corner])
    path = offgrid.result_path(spec.name, arguments.results, arguments.plan)
    if path.exists():
        offgrid.read(path)

    checks = tuple(dict.fromkeys(arguments.check)) if arguments.check else None
    where = tuple(dict.fromkeys(arguments.where or ("grid", "between")))
    progress = Progress(None, f"{spec.name} direct searches", arguments.quiet)
    try:
        direct = offgrid.measure(spec.name, results, arguments.workers, checks=checks, where=where,
                                 progress=progress)
    finally:
        progress.close()
    rows = []
    for corner in arguments.corner:
        rows += [{**row, "liberty": str(libraries[corner])}
                 for row in offgrid.judge([point for point in direct if point["corner"] == corner], tables[corner])]
    offgrid.save(rows, path)
    print(offgrid.report(rows))
    misses = [row for row in rows if not row["within"]]
    print(f"constraints against direct searches: {len(rows) - len(misses)} of {len(rows)} points within "
          f"{offgrid.BOUND_PCT}% or {offgrid.BOUND_PS} ps")
    if misses:
        print(f"constraint table off a direct search at {len(misses)} points"
              + ("; the written library leaves those tables out" if arguments.keep_going else ""))
    return 1 if misses and not arguments.keep_going else 0


def command_verilog(arguments):
    corner = kit.corner(Path(arguments.liberty).stem.rpartition("__")[2])
    listed = dict(pending.read(arguments.pending)) if arguments.pending else {}
    for name in arguments.cell:
        cells.cell(name)
        withheld = {(pin, timing_type, kind) for pin, timing_type, kind in withheld_tables(listed, name, corner.name)}
        path = Path("verilog") / f"{name}.v"
        replace_file(path, verilog.render(arguments.liberty, name, withheld))
        print(f"wrote {path}")
    return 0


def withheld_tables(listed, cell_name, corner_name):
    """(pin, timing type, kind) of every table of a cell and corner that stands on the pending list by name."""
    prefix = sta.pending_table_key(cell_name, corner_name, "", "", "").removesuffix("//")
    return [tuple(key.removeprefix(prefix).split("/")) for key in listed if key.startswith(prefix)
            and len(key.removeprefix(prefix).split("/")) == 3]


def command_report(arguments):
    for name in arguments.corner:
        kit.corner(name)
    results = [characterise.load(cells.cell(name).name, corner, arguments.results, arguments.plan)
               for name in arguments.cell for corner in arguments.corner]
    if arguments.format == "rst":
        medians = drift = None
        if arguments.reference_csv:
            path, slews = arguments.reference_csv, kit.CONSTRAINT_SLEWS
            names = report.reference_cells(path)
            medians = {name: report.reference_medians(path, name) for name in names}
            medians["together"] = report.reference_medians(path)
            drift = {}
            for name in names:
                axis = kit.read_header(kit.HEADER_LIBERTY, cells.cell(name).counterpart).delay_index_1
                drift[name] = (slews, report.clock_drift(path, axis, slews, name),
                               report.constraint_median_without_drift(path, axis, slews, name))
        text = report.render_rst(results, medians, Path(arguments.results) / arguments.plan, drift)
    elif arguments.summary:
        rows = {}
        for name in arguments.cell:
            path = offgrid.result_path(name, arguments.results, arguments.plan)
            rows[name] = offgrid.read(path) if path.exists() else []
        text = report.summary(results, rows)
    else:
        text = report.render(results)
    if arguments.output:
        path = replace_file(arguments.output, text + "\n")
        print(f"wrote {path}")
    else:
        print(text)
    return 0


# errors

def command_stress(arguments):
    return STRESS_ACTIONS[arguments.action](arguments)


def stress_annotate(arguments):
    """The extracted netlist of each kit cell, with sa and sb from its layout."""
    for name in arguments.cell or sorted(cells.REFERENCE_CELLS):
        spec = cells.cell(name)
        if spec.library != "reference":
            raise UsageError(f"{name} has no layout; bistable stress own gives our cells their sa and sb")
        source = stress_check.EXTRACTED / f"{name}.spice"
        if not source.exists():
            raise FileNotFoundError(f"{source} is missing; make extract writes it")
        text = source.read_text()
        values = stress_netlist.layout_values(name, source)
        annotated = stress_netlist.annotate(text, values)
        stress_netlist.check(annotated)
        replace_file(spec.netlist, annotated)
        print(f"wrote {spec.netlist}: sa and sb of {len(values)} devices from the layout of {name}")
    return 0


def stress_derive(arguments):
    """The rule table from the reference cells' layouts."""
    table = stress_rule.derive(list(stress_check.layout_samples().values()))
    output = arguments.output or arguments.rule
    replace_file(output, stress_rule.render(table, sorted(cells.STRESS_RULE_CELLS)))
    print(f"wrote {output}")
    return 0


def stress_own(arguments):
    """Our own netlists with the rule's sa and sb, or a check that they carry them."""
    table = stress_rule.load(arguments.rule)
    stale = []
    for name in arguments.cell or sorted(cells.CELLS):
        spec = cells.cell(name)
        if spec.library == "reference":
            raise UsageError(f"{name} is a kit cell; bistable stress annotate reads its sa and sb from its layout")
        text = spec.netlist.read_text()
        bare = stress_netlist.strip(text)
        annotated = stress_netlist.annotate(bare, stress_rule.values(bare, table, spec.data_inputs()))
        stress_netlist.check(annotated)
        if annotated == text:
            continue
        if arguments.check:
            stale.append(name)
        else:
            replace_file(spec.netlist, annotated)
            print(f"wrote {spec.netlist}")
    if stale:
        raise UsageError(f"sa and sb of {', '.join(stale)} differ from the rule's; bistable stress own writes them")
    return 0


def stress_rule_check(arguments):
    kit.check_installed()
    names = arguments.cell or sorted(cells.REFERENCE_CELLS)
    characterise.check_corners([arguments.corner])
    if arguments.held_out and arguments.pending:
        raise UsageError("--held-out is a study; its misses are not judged against a pending list")
    tables = stress_check.held_out_tables(names) if arguments.held_out else None
    unchecked = {}
    for name in list(names) if arguments.held_out else []:
        try:
            stress_rule.values(stress_check.EXTRACTED.joinpath(f"{name}.spice").read_text(), tables[name],
                               cells.cell(name).data_inputs())
        except stress_netlist.StressError as error:
            unchecked[name] = str(error)
    names = [name for name in names if name not in unchecked]
    compared = stress_check.run(names, Cache(arguments.cache), arguments.workers,
                                lambda label, total: Progress(total, label, arguments.quiet),
                                folder=arguments.run_folder,
                                table=None if arguments.held_out else stress_rule.load(arguments.rule),
                                corner=arguments.corner, delays_only=arguments.delays_only, tables=tables)
    if arguments.held_out:
        print("each cell against a rule derived from the other reference cells' layouts only")
    lines, failed = stress_check.report(compared, arguments.corner)
    print("\n".join(lines))
    if arguments.output:
        replace_file(arguments.output, "\n".join(lines + failed) + "\n")
    for line in failed:
        print(line)
    if arguments.pending:
        listed, unlisted, stale = stress_check.listed_misses(compared, arguments.corner,
                                                             pending.read(arguments.pending))
        for name in listed:
            print(f"listed miss: {stress_check.pending_key(name, arguments.corner)} stands on {arguments.pending}")
        if stale:
            raise stress_check.CheckError(f"{stale[0]} stands on {arguments.pending}, but the rule is within its "
                                          "bound there; remove the row")
        failed = [line for line in failed if line.split()[0] in unlisted]
    for name, reason in unchecked.items():
        print(f"{name}: not checked, since the rule without its layout fails: {reason}")
    if failed:
        raise stress_check.CheckError(f"the stress rule misses the layout at {len(failed)} entries, first: {failed[0]}")
    if unchecked:
        name, reason = next(iter(unchecked.items()))
        raise stress_check.CheckError(f"{name} could not be checked: {reason}")
    print("every entry within its bound, or a listed miss" if arguments.pending else "every entry within its bound")
    return 0


STRESS_ACTIONS = {"annotate": stress_annotate, "derive": stress_derive, "own": stress_own, "check": stress_rule_check}


def expected(error):
    """Errors of our own, of files and of the cache, which a user can act on from their message."""
    module = type(error).__module__
    return isinstance(error, (OSError, sqlite3.Error)) or module.startswith("bistable.") or module == __name__


def message(error):
    lines = str(error).strip().splitlines() or [type(error).__name__]
    more = f" ({len(lines) - 1} more lines with --debug)" if len(lines) > 1 else ""
    return f"bistable: {lines[0]}{more}"


def parser():
    top = argparse.ArgumentParser(prog="bistable", description="Characterise our sky130 flip-flops and write Liberty.")
    top.add_argument("--results", default=str(RESULT_FOLDER),
                     help=f"folder of the results files, one a cell and corner (default {RESULT_FOLDER})")
    top.add_argument("--debug", action="store_true", help="print the traceback of an error, and a worker's own")
    commands = top.add_subparsers(dest="command", required=True)
    corners = ", ".join(sorted(kit.CORNERS))
    names = ", ".join(sorted(cells.CELLS) + sorted(cells.REFERENCE_CELLS))

    run = commands.add_parser("characterise", help="measure one cell at one or more corners")
    run.add_argument("--cell", required=True, help=f"cell to measure ({names})")
    run.add_argument("--corner", action="append", required=True, help=f"corner, repeatable ({corners})")
    run.add_argument("--cache", default="build/cache.sqlite", help="SQLite run cache (default build/cache.sqlite)")
    run.add_argument("--workers", type=int, default=None,
                     help="worker processes, each one ngspice session (default: the cores this process may use)")
    run.add_argument("--run-folder", default="build/run", help="where each worker keeps its run folder")
    run.add_argument("--grid", type=int, nargs="+", metavar="INDEX",
                     help="indices of the constraint slew axis to measure on both axes (default all); "
                          "a partial run")
    run.add_argument("--kit-points", action="store_true",
                     help="measure constraints on the counterpart's own three slews only")
    run.add_argument("--delay-grid", type=int, nargs="+", metavar="INDEX",
                     help="indices of the clock slew and load axes of the clock-to-Q tables (default all); "
                          "a partial run")
    run.add_argument("--constraint-load", type=float, default=None,
                     help="Q load of the setup and hold searches, pF (default 0.005)")
    run.add_argument("--check", action="append", choices=sorted(characterise.CHECKS),
                     help="measure only these constraint checks, repeatable (default both); a partial run")
    run.add_argument("--quiet", action="store_true", help="no progress bar")
    run.add_argument("--plan", choices=plans.PLANS, default="product",
                     help="product: every table of the cell; sample: the tables the CI sample lists for it "
                          "(default product)")
    run.set_defaults(handler=command_characterise)

    liberty = commands.add_parser("liberty", help="write one corner's Liberty from saved results")
    liberty.add_argument("--cell", action="append", required=True, help="cell to write, repeatable")
    liberty.add_argument("--corner", required=True, help=f"corner of the file ({corners})")
    liberty.add_argument("--library", help="library name (default: the cells' library and the corner)")
    liberty.add_argument("--output", help="file to write (default build/lib/LIBRARY.lib)")
    liberty.add_argument("--partial", action="store_true",
                         help="accept results of a partial run and leave out, with a comment, what it lacks")
    liberty.add_argument("--plan", choices=plans.PLANS, default="product", help="which plan's results (default product)")
    liberty.add_argument("--staging", action="store_true",
                         help="write every table, ungated, to build/lib/staging for bistable offgrid to judge")
    liberty.add_argument("--leave-out", action="store_true",
                         help="leave out a constraint table that failed or missed its direct searches, and a cell "
                              "that cannot be written, and write the rest")
    liberty.add_argument("--pending", help="pending list on which every left-out cell and table must stand")
    liberty.set_defaults(handler=command_liberty)

    show = commands.add_parser("report", help="print tables, criteria and run counts")
    show.add_argument("--cell", action="append", required=True, help="cell to report, repeatable")
    show.add_argument("--corner", action="append", required=True, help=f"corner, repeatable ({corners})")
    show.add_argument("--format", choices=("text", "rst"), default="text", help="plain text or reStructuredText")
    show.add_argument("--reference-csv", help="the sign-off command's comparison file of the reference cells")
    show.add_argument("--output", help="write the report to this file, replacing it only once whole")
    show.add_argument("--plan", choices=plans.PLANS, default="product", help="which plan's results (default product)")
    show.add_argument("--summary", action="store_true",
                      help="one line a cell and corner: tables, runs per entry, time per run, worst direct search")
    show.set_defaults(handler=command_report)

    gold = commands.add_parser("golden", help="re-search golden constraint points from an empty cache")
    target = gold.add_mutually_exclusive_group(required=True)
    target.add_argument("--check", help="committed golden file whose points are searched again and compared")
    target.add_argument("--write", help="write a golden file")
    gold.add_argument("--cell", default=golden.CELL, help=f"cell of the file to write (default {golden.CELL})")
    gold.add_argument("--from-run", action="store_true",
                      help="take the values from the product run in --results instead of searching the setup "
                           "points now")
    gold.add_argument("--workers", type=int, default=2, help="worker processes of the searches (default 2)")
    gold.add_argument("--cell-of-sample", metavar="CELL",
                      help="with --check: the file must hold a grid point and a last-interval point of every "
                           "constraint table of this cell at 1.80 V")
    gold.set_defaults(handler=command_golden)

    between = commands.add_parser("offgrid", help="search constraints between grid points and judge the library")
    between.add_argument("--cell", required=True, help="cell whose written tables are judged")
    between.add_argument("--corner", action="append", required=True, help=f"corner, repeatable ({corners})")
    between.add_argument("--workers", type=int, default=characterise.usable_cores(),
                         help="worker processes (default: the cores this process may use)")
    between.add_argument("--check", action="append", choices=sorted(offgrid.TIMING_TYPES),
                         help="only these checks, repeatable (default both)")
    between.add_argument("--where", action="append", choices=("grid", "between"),
                         help="grid points, points between them, or both (default)")
    between.add_argument("--quiet", action="store_true", help="no progress bar")
    between.add_argument("--plan", choices=plans.PLANS, default="product",
                         help="whose results folder takes the direct searches (default product)")
    between.add_argument("--liberty",
                         help="library to judge, {corner} for the corner (default build/lib/staging/LIBRARY__{corner}.lib)")
    between.add_argument("--keep-going", action="store_true",
                         help="exit 0 on a miss; the gated library then leaves the missed table out")
    between.set_defaults(handler=command_offgrid)

    stress = commands.add_parser("stress", help="sa and sb: from the kit's layouts, by the rule, and the rule's check")
    stress.add_argument("action", choices=sorted(STRESS_ACTIONS),
                        help="annotate: kit cells from their layout; derive: the rule from the kit's layouts; "
                             "own: our netlists by the rule; check: the rule against the layout on the kit cells")
    stress.add_argument("--cell", action="append", help="cell, repeatable (default: every cell the action takes)")
    stress.add_argument("--rule", default=str(stress_rule.RULE_FILE), help="rule table (default cells/stress_rule.toml)")
    stress.add_argument("--output", help="derive: the rule table to write; check: a report file")
    stress.add_argument("--check", action="store_true", help="own: fail if a netlist differs from the rule, write nothing")
    stress.add_argument("--cache", default="build/cache.sqlite", help="check: SQLite run cache")
    stress.add_argument("--workers", type=int, default=None, help="check: worker processes")
    stress.add_argument("--run-folder", default="build/run", help="check: where each worker keeps its run folder")
    stress.add_argument("--corner", default=stress_check.CORNER, help=f"check: corner ({corners}; default "
                                                                        f"{stress_check.CORNER})")
    stress.add_argument("--delays-only", action="store_true", help="check: clock-to-Q and transitions only")
    stress.add_argument("--quiet", action="store_true", help="check: no progress bar")
    stress.add_argument("--held-out", action="store_true",
                        help="check: a study, each cell against the rule derived without its own layout")
    stress.add_argument("--pending", help="check: pending list; a cell that misses may stand on it as "
                                          "stress:check:CELL/CORNER, and a row of a cell that passes is an error")
    stress.set_defaults(handler=command_stress)

    model = commands.add_parser("verilog", help="write functional Verilog with specify values from a library")
    model.add_argument("--cell", action="append", required=True, help="cell to write, repeatable")
    model.add_argument("--liberty", default="liberty/bistable__tt_025C_1v80.lib",
                       help="library the specify values come from, named LIBRARY__CORNER.lib")
    model.add_argument("--pending", help="pending list; a check whose table stands on it by name and is absent "
                                         "from the library is not written")
    model.set_defaults(handler=command_verilog)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except KeyboardInterrupt:
        if arguments.debug:
            raise
        print("bistable: interrupted", file=sys.stderr)
        return 130
    except Exception as error:
        if arguments.debug or not expected(error):
            if isinstance(error, pool.WorkerError) and error.detail:
                print(error.detail, file=sys.stderr)
            raise
        print(message(error), file=sys.stderr)
        return 130 if isinstance(error, Interrupted) else 1


if __name__ == "__main__":
    sys.exit(main())
