"""Text report of a characterisation: tables, pass-fail values, bracket errors and run counts."""

import csv
from pathlib import Path

import numpy as np

from bistable.liberty.writer import state_note

ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SCOPE_AXES = (("constraint_slews", "clock slews", "ns"), ("data_slews", "data slews", "ns"),
              ("delay_slews", "delay slews", "ns"), ("delay_loads", "loads", "pF"))


class ReportError(ValueError):
    pass


def run_counts(counts):
    """Mean and greatest number of runs an entry took under one criterion."""
    counts = np.array(counts)
    if counts.ndim != 1 or not counts.size or not np.issubdtype(counts.dtype, np.integer) or (counts < 0).any():
        raise ValueError(f"runs per entry must be a list of counts, not {counts!r}")
    return counts.mean(), counts.max()


def _table(title, index_1, index_2, rows, scale=1000.0, unit="ps", axes="rows clock slew, columns data slew, ns"):
    lines = [f"{title} ({unit}; {axes})",
             "        " + " ".join(f"{value:>8.4g}" for value in index_2)]
    for slew, row in zip(index_1, rows):
        cells = " ".join(f"{value * scale:8.1f}" if value is not None else "       -" for value in row)
        lines.append(f"{slew:>7.4g} {cells}")
    return lines


def render(results):
    lines = []
    for result in results:
        scope = _part(result, "scope")
        if not isinstance(scope, dict) or not isinstance(scope.get("complete"), bool):
            raise ReportError(f"the results of {result['cell']} at {result['corner']} have no complete flag in "
                              f"their scope: {scope!r}")
        partial = "" if scope["complete"] else ", partial"
        lines.append(f"== {result['cell']} at {result['corner']}, run {result['run_id']}{partial}")
        if partial:
            lines.append(_scope_line(scope))

        # setup and hold
        for group in result["pass_fail"] + result["constraints"]:
            for edge in _own_edges(group):
                rows = group.get(f"{edge}_constraint")
                title = f"{group['timing_type']} {group['pin']} {edge} data, {criterion_name(group, edge)}"
                if rows is None:
                    lines.append(f"{title}: left out, see bracket errors")
                    continue
                lines += _table(title, group["index_1"], group["index_2"], rows)
                lines += _states(group, f"{edge}_constraint", "the largest")

        # clock-to-Q, transitions and the clear arc
        for arc in _part(result, "delays"):
            name = f"{arc['timing_type']} {arc['related_pin']} to {arc['pin']}"
            for kind in ARC_TABLES:
                if kind not in arc:
                    continue
                if arc[kind] is None:
                    lines.append(f"{name} {kind}: left out, see the failed entries")
                    continue
                lines += _table(f"{name} {kind}", arc["index_1"], arc["index_2"], arc[kind],
                                axes=f"rows {arc['related_pin']} slew in ns, columns load in pF")
                if kind.startswith("cell_"):
                    lines += _states(arc, kind, "the slowest")

        # input capacitance
        for pin, record in _part(result, "pins").items():
            if record.get("direction") != "input":
                continue
            found = record.get("capacitance") or {}
            stored = record.get("capacitance_stored") or {}
            values = [f"{edge} {found[edge] * 1000:.2f} fF" + (f" (stored Q {stored[edge]})" if edge in stored else "")
                      if found.get(edge) is not None else f"{edge} failed" for edge in ("rise", "fall")]
            lines.append(f"{pin} capacitance: {', '.join(values)}")

        # runs and failures
        for criterion, counts in sorted(result["runs_per_entry"].items()):
            mean, most = run_counts(counts)
            lines.append(f"runs per entry, {criterion}: mean {mean:.1f}, max {most}")
        runs = result["runs"]
        if runs["simulated"]:
            lines.append(f"time per run: {runs['seconds'] / runs['simulated']:.3f} s over {runs['simulated']} runs")
        for error in result["bracket_errors"]:
            lines.append(f"bracket error: {error}")
        for error in _part(result, "errors"):
            lines.append(f"failed entry: {error}")
    return "\n".join(lines)


def _part(result, key):
    if key not in result:
        raise ReportError(f"the results of {result.get('cell')} at {result.get('corner')} hold no {key}")
    return result[key]


def _scope_line(scope):
    """What a partial result holds: its plan, checks, grids and search settings."""
    parts = [f"checks {' and '.join(scope.get('checks') or []) or 'none'}"]
    for key, name, unit in SCOPE_AXES:
        if key in scope:
            parts.append(f"{name} {' '.join(f'{value:.4g}' for value in scope[key])} {unit}")
    if "constraint_load_pf" in scope:
        parts.append(f"search load {scope['constraint_load_pf'] * 1000:g} fF")
    if "degrade_pct" in scope:
        parts.append(f"pushout {scope['degrade_pct']:g}%")
    return f"partial result of the {scope.get('plan', 'product')} plan, holding {', '.join(parts)}"


def _states(record, kind, which):
    """The side states behind a table that takes each entry from several, and which entry each set."""
    note = state_note(record, kind, which)
    if note is None:
        return []
    if len(record["side_states"]) == 1:
        return [f"{record['pin']} {record['timing_type']} {note}"]
    states = record["side_states"]
    lines = [f"{record['pin']} {record['timing_type']} {note}; the state that set each entry, numbered as listed:"]
    for row in record[f"{kind}_state"]:
        lines.append("        " + " ".join(f"{states.index(state) + 1:>8}" for state in row))
    return lines


def worst_offgrid(rows):
    """The direct search that used the largest share of its allowed error."""
    judged = [row for row in rows if row["error_ps"] is not None]
    if not judged:
        raise ValueError("no judged direct searches to pick the worst from")
    return max(judged, key=lambda row: abs(row["error_ps"]) / row["allowed_ps"])


def summary(results, offgrid_rows):
    """One line a cell and corner: tables, entries, runs, runs per entry, time per run and the worst direct search."""
    lines = [f"{'cell':<18} {'corner':<13} {'run':<28} {'tables':>6} {'entries':>7} {'runs':>6} {'pass-fail':>9} "
             f"{'pushout':>7} {'glitch':>6} {'s/run':>6}  worst direct search (error of allowed, ps)"]
    for result in results:
        tables = sum(1 for arc in result["delays"] for kind in ("cell_rise", "cell_fall", "rise_transition",
                                                                "fall_transition") if arc.get(kind) is not None)
        tables += sum(1 for group in result["constraints"] for edge in ("rise", "fall")
                      if group.get(f"{edge}_constraint") is not None)
        entries = len(result["runs_per_entry"].get("pushout", [])) + len(result["runs_per_entry"].get("glitch", []))
        means = {criterion: run_counts(counts)[0] for criterion, counts in result["runs_per_entry"].items()}
        runs = result["runs"]
        seconds = f"{runs['seconds'] / runs['simulated']:.3f}" if runs["simulated"] else "-"
        rows = [row for row in offgrid_rows.get(result["cell"], []) if row["corner"] == result["corner"]]
        worst = "none"
        failed = sum(1 for row in rows if row["error_ps"] is None)
        if failed == len(rows) and rows:
            worst = f"all {failed} failed"
        elif rows:
            row = worst_offgrid(rows)
            worst = (f"{row['error_ps']:+.2f} of {row['allowed_ps']:.2f} at {row['clock_slew']:.4g}/"
                     f"{row['data_slew']:.4g} ns, {row['timing_type']} {row['edge']}, {row['where']}"
                     + (f"; {failed} failed" if failed else ""))
        lines.append(f"{result['cell']:<18} {result['corner']:<13} {result['run_id']:<28} {tables:>6} {entries:>7} "
                     f"{runs['simulated']:>6} {means.get('pass_fail', 0):>9.1f} {means.get('pushout', 0):>7.1f} "
                     f"{means.get('glitch', 0):>6.1f} {seconds:>6}  {worst}")
    return "\n".join(lines)


# reStructuredText for doc/results.rst

def _csv_table(title, index_1, index_2, rows, scale=1000.0):
    lines = [f".. csv-table:: {title}", "   :header-rows: 1", "   :stub-columns: 1", "",
             "   " + ", ".join(["clock / data"] + [f"{value:.4g}" for value in index_2])]
    for slew, row in zip(index_1, rows):
        lines.append("   " + ", ".join([f"{slew:.4g}"] + [f"{value * scale:.1f}" for value in row]))
    return lines + [""]


def _own_edges(group):
    """The edges a group's own criterion filled; a glitch-rule table is the same in both groups, and the written
    group prints it."""
    return [edge for edge in ("rise", "fall")
            if group["criterion"] != "pass_fail" or group.get(f"{edge}_constraint_criterion") != "glitch"]


def criterion_name(group, edge):
    """The criterion of one table as a report names it, such as pushout or pass-fail, glitch rule."""
    criterion = group.get(f"{edge}_constraint_criterion", group["criterion"])
    return "pass-fail, glitch rule" if criterion == "glitch" else criterion.replace("_", "-")


def _caption(group, edge):
    """Pin, check, data edge and criterion of a table, and the side states it takes its entries from."""
    caption = f"{group['pin']} {group['timing_type']}, {edge} data, {criterion_name(group, edge)}"
    states = [state for state in group.get("side_states") or [] if "=" in state]
    if len(states) == 1:
        caption += f", side state {states[0]}"
    elif states:
        caption += f", largest of {', '.join(states[:-1])} and {states[-1]}"
    return caption


def render_rst(results, medians=None, source=None, drift=None):
    lines = ["Results of the last product run", "===============================", "",
             f"Generated by ``make results`` (``bistable report --format rst``) from {source or 'build/results'}; do not edit.",
             "Constraints are in ps, with rows by clock slew and columns by data slew, both in ns.", ""]
    for result in results:
        title = f"{result['cell']} at {result['corner']}"
        lines += [title, "-" * len(title), "",
                  f"Run ``{result['run_id']}``, Q load of the searches {result['settings']['constraint_load'] * 1000:g} fF, "
                  f"pushout {result['settings']['degrade_pct']:g}%.", ""]
        runs = result["runs"]
        counts = {criterion: run_counts(values) for criterion, values in result["runs_per_entry"].items()}
        summary = [f"{criterion.replace('_', '-')} {mean:.1f} runs an entry on average, {most} at most"
                   for criterion, (mean, most) in sorted(counts.items())]
        if runs["simulated"]:
            summary.append(f"{runs['seconds'] / runs['simulated']:.3f} s a run over {runs['simulated']} runs "
                           f"at this corner")
        lines += [". ".join(summary) + ".", ""]
        if result["bracket_errors"]:
            lines += [f"{len(result['bracket_errors'])} entries failed to bracket and are left out.", ""]
        for group in result["constraints"] + result["pass_fail"]:
            for edge in _own_edges(group):
                rows = group.get(f"{edge}_constraint")
                caption = _caption(group, edge)
                if rows is None:
                    lines += [f"{caption}: left out after a bracket error.", ""]
                    continue
                lines += _csv_table(caption, group["index_1"], group["index_2"], rows)
    if medians:
        names = list(medians)
        lines += ["Reference cells", "---------------", "",
                  "Median error against the kit's tables, from the sign-off command's comparison file, for each "
                  "counterpart and for all of them together (entries in parentheses).", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Tables"]
        lines += [f"     - {name.removeprefix('sky130_fd_sc_hd__')}" for name in names]
        for kind in sorted({kind for found in medians.values() for kind in found}):
            lines.append(f"   * - {kind}")
            for name in names:
                count, value = medians[name].get(kind, (0, float("nan")))
                lines.append(f"     - {value:.1f}% ({count})" if count else "     - none")
        lines.append("")
    if drift:
        for name, (slews, values, median) in drift.items():
            lines += [f"``{name}``: from the fastest clock slew to each of the kit's constraint clock slews, the "
                      "kit's clock-to-Q grows this much more than ours (mean of rise and fall, smallest load): "
                      + ", ".join(f"{value:.1f} ps at {slew:g} ns" for slew, value in zip(slews, values))
                      + f". With that drift taken out of our setup and hold, the constraint median is {median:.1f}%.",
                      ""]
    return "\n".join(lines)


KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
         "rise_constraint": "constraint", "fall_constraint": "constraint"}
DELAY_TABLES = ("cell_rise", "cell_fall")


def _rows(path):
    """Rows of the sign-off command's comparison file, each with its line number."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run signoff on the reference configuration first")
    with path.open() as handle:
        rows = [(number, row) for number, row in enumerate(csv.DictReader(handle), start=2)]
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return path, rows


def _relative_error(path, number, row, shift=0.0):
    try:
        own, kit = float(row["own_ps"]) + shift, float(row["kit_ps"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}:{number}: unreadable row {row}") from error
    if kit == 0:
        raise ValueError(f"{path}:{number}: a kit value of zero has no relative error")
    return abs(own - kit) / abs(kit) * 100.0


def _cell_rows(path, cell):
    path, rows = _rows(path)
    if cell is not None:
        rows = [(number, row) for number, row in rows if row.get("cell") == cell]
        if not rows:
            raise ValueError(f"{path} holds no rows of {cell}")
    return path, rows


def reference_medians(path, cell=None):
    """Median relative error of our tables against the kit's, by kind, from the comparison file.

    Rows of one counterpart when `cell` is given, of all of them together otherwise.
    """
    path, rows = _cell_rows(path, cell)
    errors = {}
    for number, row in rows:
        if row.get("table") not in KINDS:
            raise ValueError(f"{path}:{number}: unreadable row {row}")
        errors.setdefault(KINDS[row["table"]], []).append(_relative_error(path, number, row))
    return {kind: (len(values), float(np.median(values))) for kind, values in sorted(errors.items())}


def reference_cells(path):
    """The counterparts in the comparison file, in their order there."""
    _, rows = _rows(path)
    return list(dict.fromkeys(row.get("cell") for _, row in rows))


# Without sa and sb the kit's clock-to-Q grew with clock slew about 28 ps faster than
# ngspice gave on the kit's own layout; this measures that drift and what it does to
# the constraint median.

def clock_drift(path, delay_slews, constraint_slews, cell=None):
    """Kit minus own clock-to-Q at the smallest load, relative to the fastest clock, mean of rise and fall (ps).

    Returns the drift at each constraint clock slew, interpolated on the delay axis.
    """
    path, rows = _cell_rows(path, cell)
    differences = {}
    for number, row in rows:
        if row.get("table") in DELAY_TABLES and row.get("timing_type") == "rising_edge":
            first, second = (int(value) for value in row["index"].split())
            if second == 0:
                differences.setdefault(row["table"], {})[first] = float(row["kit_ps"]) - float(row["own_ps"])
    if set(differences) != set(DELAY_TABLES) or any(len(found) != len(delay_slews)
                                                     for found in differences.values()):
        raise ValueError(f"{path} lacks delay rows at the smallest load for every clock slew")
    drift = np.mean([[found[index] - found[0] for index in range(len(delay_slews))]
                     for found in differences.values()], axis=0)
    return [float(np.interp(slew, delay_slews, drift)) for slew in constraint_slews]


def constraint_median_without_drift(path, delay_slews, constraint_slews, cell=None):
    """Median constraint error after moving our setup down and hold up by the kit's drift."""
    drift = clock_drift(path, delay_slews, constraint_slews, cell)
    path, rows = _cell_rows(path, cell)
    errors = []
    for number, row in rows:
        if row.get("timing_type") not in ("setup_rising", "hold_rising"):
            continue
        shift = drift[int(row["index"].split()[0])]
        errors.append(_relative_error(path, number, row, -shift if row["timing_type"] == "setup_rising" else shift))
    if not errors:
        raise ValueError(f"{path} holds no setup or hold rows")
    return float(np.median(errors))
