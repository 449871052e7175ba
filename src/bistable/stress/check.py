"""The stress rule against the layout, on the kit's reference cells.

Each reference cell is characterised twice at the nominal corner: on its extracted
netlist with sa and sb from its layout, and on the same netlist with sa and sb from
the rule. Clock-to-Q and transitions must agree within 5% or 2 ps, the bound that
the arcs check holds our delay tables to. A setup or hold value must agree within
10% (the bound on the method's constraint median against the kit's tables) or
2 ps plus 1% of the entry's data transition and 1% of its clock transition. The
slew terms are the size of a redraw within the kit's own style: moving the rail
contact of dfxtp_1's data input stage from 0.26 to 0.53 um, or of its clock input
stage from 0.68 to 0.26 um, both distances the kit draws elsewhere, moves its setup
and hold by 0.9 to 1.6% of a 1.5 ns data or clock transition.
"""

import dataclasses
import math
from pathlib import Path

from bistable import cells, characterise, kit
from bistable.liberty.writer import replace_file
from bistable.stress import netlist, rule

EXTRACTED = cells.ROOT / "build" / "extracted"
RULE_FOLDER = cells.ROOT / "build" / "rule"
CORNER = "tt_025C_1v80"
DELAY_POINTS = (0, 3, 6)
DELAY_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KEYS = ("rise_constraint", "fall_constraint")

# bounds, ps and fractions
DELAY_RELATIVE = 0.05
CONSTRAINT_RELATIVE = 0.10
FLOOR_PS = 2.0
SLEW_SHARE = 0.01


class CheckError(ValueError):
    pass


def rule_netlist(cell_name, table, inputs, folder=RULE_FOLDER):
    """The extracted netlist of a kit cell with the rule's sa and sb, written beside the others."""
    source = EXTRACTED / f"{cell_name}.spice"
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise CheckError(f"{source} is missing; make extract writes it") from None
    path = Path(folder) / f"{cell_name}.spice"
    replace_file(path, netlist.annotate(text, rule.values(text, table, inputs)))
    return path


def study_settings(spec, delays_only=False):
    header = characterise.header_for(spec)
    settings = characterise.default_settings(header, spec=spec)
    settings.delay_slews = tuple(header.delay_index_1[index] for index in DELAY_POINTS)
    settings.delay_loads = tuple(header.delay_index_2[index] for index in DELAY_POINTS)
    if delays_only:
        settings.checks = ()
    return settings


def bound_ps(kind, layout_ps, clock_slew_ps=0.0, data_slew_ps=0.0):
    if kind == "delay":
        return max(DELAY_RELATIVE * abs(layout_ps), FLOOR_PS)
    return max(CONSTRAINT_RELATIVE * abs(layout_ps), FLOOR_PS + SLEW_SHARE * (clock_slew_ps + data_slew_ps))


def compare(layout, ruled):
    """A row for every delay, transition, setup and hold entry of two results of one cell.

    Each row is (table, entry, layout ps, rule ps, bound ps). A table or entry that one
    result has and the other lacks, or a missing value, fails.
    """
    rows = []
    pairs = [("delay", layout["delays"], ruled["delays"], DELAY_KEYS),
             ("constraint", layout["constraints"], ruled["constraints"], CONSTRAINT_KEYS)]
    for kind, first, second, keys in pairs:
        if len(first) != len(second):
            raise CheckError(f"{layout['cell']}: {len(first)} {kind} groups from the layout, {len(second)} from the rule")
        for one, other in zip(first, second):
            label = f"{one['pin']} {one['timing_type']}"
            for name in ("pin", "related_pin", "timing_type", "index_1", "index_2"):
                if one.get(name) != other.get(name):
                    raise CheckError(f"{layout['cell']} {label}: {name} differs between the two runs")
            for key in keys:
                if key not in one and key not in other:
                    continue
                if key not in one or key not in other:
                    raise CheckError(f"{layout['cell']} {label}: {key} is in one run only")
                if kind == "constraint":
                    key_label = f"{one.get(key + '_criterion', one['criterion'])} {key}"
                else:
                    key_label = key
                if one[key] is None or other[key] is None:
                    raise CheckError(f"{layout['cell']} {label} {key_label} failed in the "
                                     f"{'layout' if one[key] is None else 'rule'} run")
                for row, (values, others) in enumerate(zip(one[key], other[key])):
                    for column, (value, second_value) in enumerate(zip(values, others)):
                        if value is None or second_value is None:
                            raise CheckError(f"{layout['cell']} {label} {key_label}[{row}][{column}] has no value")
                        layout_ps, rule_ps = value * 1000, second_value * 1000
                        if not (math.isfinite(layout_ps) and math.isfinite(rule_ps)):
                            raise CheckError(f"{layout['cell']} {label} {key_label}[{row}][{column}] is not finite")
                        slews = (one["index_1"][row] * 1000, one["index_2"][column] * 1000)
                        entry = (f"{one['index_1'][row]:g}", f"{one['index_2'][column]:g}")
                        bound = bound_ps(kind, layout_ps, *slews) if kind == "constraint" else bound_ps(kind, layout_ps)
                        rows.append((f"{label} {key_label}", entry, layout_ps, rule_ps, bound))
    if not rows:
        raise CheckError(f"{layout['cell']}: the two runs hold no table to compare")
    return rows


def worst(rows):
    """The row that uses the largest share of its bound."""
    return max(rows, key=lambda row: abs(row[3] - row[2]) / row[4])


def layout_samples(folder=EXTRACTED):
    """(extracted netlist, data inputs, layout devices) of each cell the rule is derived from."""
    samples = {}
    for name in sorted(cells.STRESS_RULE_CELLS):
        source = Path(folder) / f"{name}.spice"
        if not source.exists():
            raise CheckError(f"{source} is missing; make extract writes it")
        samples[name] = (source.read_text(), cells.cell(name).data_inputs(),
                         netlist.read_layout(name, source)["devices"])
    return samples


def held_out_tables(cell_names, folder=EXTRACTED):
    """For each cell, the rule derived from the other layouts of the rule's cells only (all of them for a cell
    outside the rule)."""
    samples = layout_samples(folder)
    tables = {}
    for name in cell_names:
        derived = rule.derive([sample for other, sample in samples.items() if other != name])
        tables[name] = {kind: {key: entry["distance"] for key, entry in classes.items()}
                        for kind, classes in derived.items()}
    return tables


def run(cell_names, cache, workers=None, progress=None, folder="build/run", table=None, corner=CORNER,
        delays_only=False, tables=None):
    """Characterise each cell on both netlists and compare; returns {cell: rows}.

    tables, when given, holds each cell's own rule table (a study with the cell left out
    of its rule). progress, when given, is called as progress(label, total) before each
    run and returns the callback of that run, with a close method.
    """
    if table is None and tables is None:
        table = rule.load()
    compared = {}
    for name in cell_names:
        spec = cells.cell(name)
        if spec.library != "reference":
            raise CheckError(f"{name} has no layout; the rule is checked on the kit's reference cells")
        settings = study_settings(spec, delays_only)
        own_table = tables[name] if tables is not None else table
        folder_of_rule = RULE_FOLDER / "held_out" if tables is not None else RULE_FOLDER
        ruled_spec = dataclasses.replace(spec, netlist=rule_netlist(name, own_table, spec.data_inputs(),
                                                                    folder_of_rule))
        found = {}
        for variant, variant_spec in (("layout", spec), ("rule", ruled_spec)):
            bar = None
            if progress is not None:
                total = characterise.entry_count(characterise.plan([corner], settings, variant_spec))
                bar = progress(f"{name} {variant}", total)
            try:
                found[variant] = characterise.characterise(name, [corner], cache, workers, bar, settings, folder,
                                                           spec=variant_spec)
            finally:
                if bar is not None:
                    bar.close()
        compared[name] = compare(found["layout"][corner], found["rule"][corner])
    return compared


def report(compared, corner=CORNER):
    lines = [f"stress rule against layout, {corner}; bounds: delays {DELAY_RELATIVE:.0%} or {FLOOR_PS:g} ps, "
             f"constraints {CONSTRAINT_RELATIVE:.0%} or {FLOOR_PS:g} ps + {SLEW_SHARE:.0%} of the clock and of the "
             "data transition"]
    failed = []
    for name, rows in compared.items():
        lines.append(f"{name}: {len(rows)} entries")
        for kind in ("delay", "constraint"):
            chosen = [row for row in rows if any(key in row[0] for key in
                                                 (DELAY_KEYS if kind == "delay" else CONSTRAINT_KEYS))]
            if not chosen:
                continue
            table, entry, layout_ps, rule_ps, bound = worst(chosen)
            share = abs(rule_ps - layout_ps) / bound
            lines.append(f"  worst {kind}: {table} at {entry[0]}, {entry[1]} ns: layout {layout_ps:.1f} ps, "
                         f"rule {rule_ps:.1f} ps, bound {bound:.1f} ps ({share:.2f} of it)")
        for table, entry, layout_ps, rule_ps, bound in rows:
            if abs(rule_ps - layout_ps) > bound:
                failed.append(f"{name} {table} at {entry[0]}, {entry[1]} ns: rule {rule_ps:.1f} ps against "
                              f"layout {layout_ps:.1f} ps, bound {bound:.1f} ps")
    return lines, failed


def pending_key(cell_name, corner):
    return f"stress:check:{cell_name}/{corner}"


def listed_misses(compared, corner, rows):
    """The cells that miss and stand on the pending list, those that miss and do not, and rows that stand
    for a cell that passes."""
    keys = {key for key, _ in rows}
    missing = {name for name, found in compared.items()
               if any(abs(rule_ps - layout_ps) > bound for _, _, layout_ps, rule_ps, bound in found)}
    listed = sorted(name for name in missing if pending_key(name, corner) in keys)
    unlisted = sorted(name for name in missing if pending_key(name, corner) not in keys)
    stale = sorted(pending_key(name, corner) for name in compared
                   if name not in missing and pending_key(name, corner) in keys)
    return listed, unlisted, stale

