"""The bistable command."""

import argparse
import sys
from pathlib import Path

from tqdm import tqdm

import json

from bistable import cells, characterise, golden, kit, offgrid, report, verilog
from bistable.liberty import write_library
from bistable.spice.cache import Cache

LIBRARY_FOLDER = Path("build/lib")

RESULT_FOLDER = Path("build/results")


def command_characterise(arguments):
    cache = Cache(arguments.cache)
    spec = cells.cell(arguments.cell)
    header = characterise.header_for(spec)
    settings = characterise.default_settings(header, arguments.constraint_load)
    if arguments.kit_points:
        settings.clock_slews = settings.data_slews = kit.CONSTRAINT_SLEWS
    elif arguments.grid:
        settings.clock_slews = tuple(header.slew_axis[index] for index in arguments.grid)
        settings.data_slews = settings.clock_slews
    if arguments.delay_grid:
        settings.delay_slews = tuple(header.delay_index_1[index] for index in arguments.delay_grid)
        settings.delay_loads = tuple(header.delay_index_2[index] for index in arguments.delay_grid)
    if arguments.check:
        settings.checks = tuple(arguments.check)
    bar = tqdm(desc=f"{spec.name} jobs", unit="job", disable=arguments.quiet)
    totals = {"simulated": 0, "cached": 0, "failed": 0}

    def progress(outcome):
        for key in totals:
            totals[key] += outcome[key]
        bar.update(1)
        bar.set_postfix(runs=totals["simulated"], cached=totals["cached"], failed=totals["failed"])

    results = characterise.characterise(spec.name, arguments.corner, cache, arguments.workers, progress,
                                        settings, folder=arguments.run_folder)
    bar.close()
    for result in results.values():
        path = characterise.save(result, arguments.results)
        print(f"wrote {path}: {len(result['bracket_errors'])} bracket errors, "
              f"{result['runs']['simulated']} runs simulated, {result['runs']['cached']} cached")
    return 0


def command_liberty(arguments):
    corner = kit.corner(arguments.corner)
    results = [characterise.load(name, corner.name, arguments.results) for name in arguments.cell]
    header = kit.read_header(kit.HEADER_LIBERTY, cells.cell(arguments.cell[0]).counterpart)
    name = arguments.library or f"{cells.cell(arguments.cell[0]).library}__{corner.name}"
    path = Path(arguments.output or LIBRARY_FOLDER / f"{name}.lib")
    write_library(path, header, corner, results, library_name=name)
    print(f"wrote {path}")
    return 0


def command_golden(arguments):
    measured = golden.measure()
    if arguments.write:
        Path(arguments.write).write_text(json.dumps(measured, indent=1) + "\n")
        print(f"wrote {arguments.write}")
        return 0
    expected, tolerance = golden.read(arguments.check)
    misses = golden.compare(expected["points"], measured["points"], tolerance)
    for line in misses:
        print(line)
    if misses:
        print(f"golden setup moved: {len(misses)} values more than {tolerance} ps from {arguments.check}")
        return 1
    print(f"golden setup holds: {len(expected['points'])} points within {tolerance} ps")
    return 0


def command_offgrid(arguments):
    spec = cells.cell(arguments.cell)
    direct = offgrid.measure(spec.name, arguments.corner, arguments.workers,
                             checks=tuple(arguments.check or offgrid.TIMING_TYPES),
                             where=tuple(arguments.where or ("grid", "between")))
    rows = []
    for corner in arguments.corner:
        liberty = LIBRARY_FOLDER / f"{spec.library}__{corner}.lib"
        if not liberty.exists():
            raise FileNotFoundError(f"{liberty} is missing: write the library first")
        tables = offgrid.library_tables(liberty, spec.name)
        rows += offgrid.judge([point for point in direct if point["corner"] == corner], tables)
    offgrid.save(rows, Path(arguments.results) / f"{spec.name}.offgrid.json")
    print(offgrid.report(rows))
    misses = [row for row in rows if not row["within"]]
    print(f"constraints against direct searches: {len(rows) - len(misses)} of {len(rows)} points within "
          f"{offgrid.BOUND_PCT}% or {offgrid.BOUND_PS} ps")
    if misses:
        print(f"constraint table off a direct search at {len(misses)} points")
    return 1 if misses else 0


def command_verilog(arguments):
    for name in arguments.cell:
        path = Path("verilog") / f"{name}.v"
        path.write_text(verilog.render(arguments.liberty, name))
        print(f"wrote {path}")
    return 0


def command_report(arguments):
    results = [characterise.load(name, corner, arguments.results)
               for name in arguments.cell for corner in arguments.corner]
    if arguments.format == "rst":
        medians = drift = None
        if arguments.reference_csv:
            medians = report.reference_medians(arguments.reference_csv)
            header = kit.read_header(kit.HEADER_LIBERTY, cells.cell(arguments.cell[0]).counterpart)
            slews = kit.CONSTRAINT_SLEWS
            drift = (slews, report.clock_drift(arguments.reference_csv, header.delay_index_1, slews),
                     report.constraint_median_without_drift(arguments.reference_csv, header.delay_index_1, slews))
        print(report.render_rst(results, medians, arguments.results, drift))
    else:
        print(report.render(results))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bistable")
    parser.add_argument("--results", default=str(RESULT_FOLDER))
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="measure one cell at one or more corners")
    run.add_argument("--cell", required=True)
    run.add_argument("--corner", action="append", required=True)
    run.add_argument("--cache", default="build/cache.sqlite")
    run.add_argument("--workers", type=int, default=None)
    run.add_argument("--run-folder", default="build/run")
    run.add_argument("--grid", type=int, nargs="*", help="indices of the slew axis to measure (default all)")
    run.add_argument("--kit-points", action="store_true",
                     help="measure constraints on the counterpart's own three slews only")
    run.add_argument("--delay-grid", type=int, nargs="*", help="indices of the delay axes (default all)")
    run.add_argument("--constraint-load", type=float, default=None,
                     help="Q load of the setup and hold searches, pF")
    run.add_argument("--check", action="append", choices=sorted(characterise.CHECKS),
                     help="measure only these constraint checks (default both)")
    run.add_argument("--quiet", action="store_true")
    run.set_defaults(handler=command_characterise)

    liberty = commands.add_parser("liberty", help="write one corner's Liberty from saved results")
    liberty.add_argument("--cell", action="append", required=True)
    liberty.add_argument("--corner", required=True)
    liberty.add_argument("--library")
    liberty.add_argument("--output")
    liberty.set_defaults(handler=command_liberty)

    show = commands.add_parser("report", help="print tables, criteria and run counts")
    show.add_argument("--cell", action="append", required=True)
    show.add_argument("--corner", action="append", required=True)
    show.add_argument("--format", choices=("text", "rst"), default="text")
    show.add_argument("--reference-csv", help="the sign-off comparison file of the reference cells")
    show.set_defaults(handler=command_report)

    gold = commands.add_parser("golden", help="re-search the golden setup points from an empty cache")
    target = gold.add_mutually_exclusive_group(required=True)
    target.add_argument("--check", help="committed golden file to compare with")
    target.add_argument("--write", help="write the measured points to this file")
    gold.set_defaults(handler=command_golden)

    between = commands.add_parser("offgrid", help="search constraints between grid points and judge the library")
    between.add_argument("--cell", required=True)
    between.add_argument("--corner", action="append", required=True)
    between.add_argument("--workers", type=int, default=characterise.usable_cores())
    between.add_argument("--check", action="append", choices=sorted(offgrid.TIMING_TYPES))
    between.add_argument("--where", action="append", choices=("grid", "between"),
                         help="grid points, points between them, or both (default)")
    between.set_defaults(handler=command_offgrid)

    model = commands.add_parser("verilog", help="write functional Verilog with specify values from a library")
    model.add_argument("--cell", action="append", required=True)
    model.add_argument("--liberty", default="liberty/bistable__tt_025C_1v80.lib")
    model.set_defaults(handler=command_verilog)

    arguments = parser.parse_args(argv)
    return arguments.handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
