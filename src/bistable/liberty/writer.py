"""Writes characterised flip-flops as a Liberty library and reads such files back."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bistable import kit
from bistable.liberty.tables import Table

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
WRITTEN_CRITERION = "pushout"
CLOCK_TO_Q = "rising_edge"
CHECKS = {"setup": "setup_rising", "hold": "hold_rising"}
SCOPE_AXES = ("constraint_slews", "delay_slews", "delay_loads")

_PG_PINS = (
    ("VGND", "primary_ground", {"related_bias_pin": "VNB"}),
    ("VNB", "pwell", {"physical_connection": "device_layer"}),
    ("VPB", "nwell", {"physical_connection": "device_layer"}),
    ("VPWR", "primary_power", {"related_bias_pin": "VPB"}),
)


class LibertyError(ValueError):
    pass


def delay_template_name(shape):
    return f"delay_{shape[0]}x{shape[1]}"


def constraint_template_name(shape):
    return f"constraint_{shape[0]}x{shape[1]}"


def write_library(path, header, corner, cells, library_name=None, partial=False):
    """Write one corner's results; partial=True lets constraint tables be left out, and says so in the file."""
    if isinstance(corner, str):
        corner = kit.corner(corner)
    _check_units(header)
    name = library_name or f"bistable__{corner.name}"
    prepared = [_prepare(cell, corner, partial) for cell in cells]

    # limits
    delay_ends = [arc.index_1[-1] for cell in prepared for arc in cell.arcs]
    constraint_ends = [end for cell in prepared for check in cell.checks for end in check.axis_ends()]
    max_transition = transition_limit(delay_ends, constraint_ends)

    out = _Emitter()
    out.open("library", name)
    _library_attributes(out, header, corner, max_transition)
    _templates(out, prepared)
    for cell in prepared:
        _cell(out, cell, max_transition)
    out.close()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    unfinished = path.with_name(path.name + ".partial")
    unfinished.write_text(out.text(), encoding="utf-8")
    os.replace(unfinished, path)
    return path


def transition_limit(delay_ends, constraint_ends):
    """The least of the last slews of every table in the file, so no slew lookup extrapolates."""
    if not delay_ends:
        raise LibertyError("no clock-to-Q table to take max_transition from")
    ends = [float(end) for end in (*delay_ends, *constraint_ends)]
    if not all(math.isfinite(end) and end > 0 for end in ends):
        raise LibertyError(f"slew axes end at {ends}, not all positive and finite")
    return min(ends)


def load_limit(transitions, max_transition, where):
    """Largest load at which every row of the transition tables stays within max_transition.

    transitions maps a table name to a Table with the clock slew on index_1 and the
    load on index_2. Each row is cut at its first load over the limit, interpolating
    linearly from the load before it, and the least cut over all rows is returned.
    """
    if not transitions:
        raise LibertyError(f"{where} has no transition table to take max_capacitance from")
    if not (math.isfinite(max_transition) and max_transition > 0):
        raise LibertyError(f"{where} max_transition of {max_transition} ns is not a positive time")
    limit = math.inf
    for kind, table in transitions.items():
        if not np.all(np.isfinite(table.values)):
            raise LibertyError(f"{where} {kind} holds a value that is not finite")
        loads = table.index_2
        limit = min(limit, float(loads[-1]))
        for slew, row in zip(table.index_1, table.values):
            over = np.flatnonzero(row > max_transition)
            if over.size == 0:
                continue
            first = over[0]
            if first == 0:
                raise LibertyError(
                    f"{where} {kind} at clock slew {_number(slew)} ns is {_number(row[0])} ns at the first "
                    f"load of {_number(loads[0])} pF, over the max_transition of {_number(max_transition)} ns")
            share = (max_transition - row[first - 1]) / (row[first] - row[first - 1])
            limit = min(limit, float(loads[first - 1] + share * (loads[first] - loads[first - 1])))
    return limit


def _check_units(header):
    # The characteriser reports times in ns, loads in pF and supplies in V; a header
    # with other units would silently scale every number in the file.
    expected = {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": (1.0, "pf")}
    for attribute, value in expected.items():
        if getattr(header, attribute) != value:
            raise LibertyError(f"header {attribute} is {getattr(header, attribute)!r}, the writer needs {value!r}")


# checking a result

@dataclass
class _Arc:
    record: dict
    tables: dict

    @property
    def index_1(self):
        return self.tables[DELAY_TABLES[0]].index_1

    @property
    def index_2(self):
        return self.tables[DELAY_TABLES[0]].index_2

    @property
    def shape(self):
        return self.tables[DELAY_TABLES[0]].shape


@dataclass
class _Check:
    record: dict
    tables: dict

    @property
    def shape(self):
        return next(iter(self.tables.values())).shape

    def axis_ends(self):
        table = next(iter(self.tables.values()))
        return [table.index_1[-1], table.index_2[-1]]


@dataclass
class _Prepared:
    name: str
    where: str
    result: dict
    scope: dict
    arcs: list
    checks: list
    left_out: list


def _prepare(cell, corner, partial):
    name = _require(cell, "cell", "result")
    where = f"cell {name} at {cell.get('corner')}"
    if _require(cell, "corner", where) != corner.name:
        raise LibertyError(f"cell {name} was characterised at {cell['corner']}, not {corner.name}")
    scope = _scope(cell, where)
    if not partial and scope["complete"] is not True:
        absent = "".join(f", no {check} check" for check in CHECKS if check not in scope["checks"])
        slews = len(scope["constraint_slews"])
        raise LibertyError(f"{where} was characterised in part (scope complete is false{absent}, {slews} by {slews} "
                           f"constraint slews), and partial was not asked for")

    pins = _require(cell, "pins", where)
    ff = _require(cell, "ff", where)
    clock = _require(ff, "clocked_on", where)
    data = _require(ff, "next_state", where)
    errors = _require(cell, "bracket_errors", where)
    if not isinstance(errors, list):
        raise LibertyError(f"{where} bracket_errors is {type(errors).__name__}, not a list")
    records = _require(cell, "clock_to_q", where)
    constraints = [constraint for constraint in _require(cell, "constraints", where)
                   if _require(constraint, "criterion", where) == WRITTEN_CRITERION]
    _check_unique(constraints, where)
    for record in records + constraints:
        if _require(record, "pin", where) not in pins:
            raise LibertyError(f"{where} has a timing arc on unknown pin {record['pin']}")

    # clock-to-Q, always whole
    arcs = []
    for record in records:
        arc_where = f"{where}, {record['pin']} {record.get('timing_type')} arc from {record.get('related_pin')}"
        tables = {}
        for kind in DELAY_TABLES:
            table = _table(record, kind, arc_where)
            if table is None:
                raise LibertyError(f"{arc_where} has no {kind} table")
            tables[kind] = table
        arc = _Arc(record, tables)
        _same_axis(arc.index_1, scope["delay_slews"], f"{arc_where} index_1", "delay_slews")
        _same_axis(arc.index_2, scope["delay_loads"], f"{arc_where} index_2", "delay_loads")
        arcs.append(arc)
    for pin_name, pin in pins.items():
        if pin.get("direction") == "output" and not any(
                arc.record["pin"] == pin_name and arc.record.get("timing_type") == CLOCK_TO_Q
                and arc.record.get("related_pin") == clock for arc in arcs):
            raise LibertyError(f"{where} has no {CLOCK_TO_Q} arc from {clock} to {pin_name}")

    # setup and hold
    checks, left_out = [], []
    by_type = {(constraint["pin"], constraint.get("timing_type")): constraint for constraint in constraints}
    for timing_type in CHECKS.values():
        if (data, timing_type) not in by_type:
            if not partial:
                raise LibertyError(f"{where} has no {WRITTEN_CRITERION} {timing_type} group on {data}")
            left_out += [f"{data} {timing_type} {kind}" for kind in CONSTRAINT_TABLES]
    for constraint in constraints:
        timing_type = _require(constraint, "timing_type", where)
        check_where = f"{where}, {constraint['pin']} {timing_type}"
        check = next((check for check, name in CHECKS.items() if name == timing_type), None)
        if check is not None and check not in scope["checks"]:
            raise LibertyError(f"{check_where} is in the result, but the scope lists checks "
                               f"{', '.join(scope['checks']) or 'none'}")
        tables = {}
        for kind in CONSTRAINT_TABLES:
            table = _table(constraint, kind, check_where)
            if table is not None:
                tables[kind] = table
            elif partial:
                left_out.append(f"{constraint['pin']} {timing_type} {kind}")
            else:
                count = _bracket_errors(errors, constraint, kind, where)
                raise LibertyError(f"{check_where} {kind} ({WRITTEN_CRITERION}) is missing, with {count} bracket "
                                   f"errors listed for it")
        for kind, table in tables.items():
            for axis, index in (("index_1", table.index_1), ("index_2", table.index_2)):
                _same_axis(index, scope["constraint_slews"], f"{check_where} {kind} {axis}", "constraint_slews")
        if tables:
            checks.append(_Check(constraint, tables))
    return _Prepared(name, where, cell, scope, arcs, checks, left_out)


def _scope(cell, where):
    scope = cell.get("scope")
    if scope is None:
        raise LibertyError(f"{where} has no scope, so it cannot be told from a partial characterisation")
    if not isinstance(scope, dict):
        raise LibertyError(f"{where} has a scope of type {type(scope).__name__}, not a mapping")
    if not isinstance(scope.get("complete"), bool):
        raise LibertyError(f"{where} scope complete is {scope.get('complete')!r}, not true or false")
    checks = scope.get("checks")
    if not isinstance(checks, list) or not all(check in CHECKS for check in checks):
        raise LibertyError(f"{where} scope checks are {checks!r}, not a list drawn from {', '.join(CHECKS)}")
    for axis in SCOPE_AXES:
        values = scope.get(axis)
        try:
            values = np.array(values, dtype=float) if isinstance(values, (list, tuple)) else None
        except (TypeError, ValueError):
            values = None
        if (values is None or values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values))
                or np.any(np.diff(values) <= 0)):
            raise LibertyError(f"{where} scope {axis} is {scope.get(axis)!r}, not an increasing list of numbers")
    return scope


def _same_axis(index, expected, what, axis):
    if len(index) != len(expected) or not np.allclose(index, np.array(expected, dtype=float), rtol=1e-12, atol=0):
        raise LibertyError(f"{what} is {[float(value) for value in index]}, but the scope gives {axis} "
                           f"{[float(value) for value in expected]}")


def _bracket_errors(errors, constraint, kind, where):
    edge = kind.removesuffix("_constraint")
    count = 0
    for error in errors:
        key = tuple(_require(error, field_name, f"{where} bracket error")
                    for field_name in ("pin", "timing_type", "edge", "criterion"))
        count += key == (constraint["pin"], constraint["timing_type"], edge, WRITTEN_CRITERION)
    return count


def _check_unique(constraints, where):
    seen = set()
    for constraint in constraints:
        key = tuple(_require(constraint, name, where) for name in ("pin", "related_pin", "timing_type"))
        if key in seen:
            raise LibertyError(f"{where} has two {WRITTEN_CRITERION} constraints for {key}")
        seen.add(key)


def _table(record, kind, where):
    values = record.get(kind)
    if values is None:
        return None
    try:
        table = Table(_require(record, "index_1", where), _require(record, "index_2", where), values)
    except LibertyError:
        raise
    except ValueError as error:
        raise LibertyError(f"{where} {kind}: {error}") from None
    if not np.all(np.isfinite(table.values)):
        raise LibertyError(f"{where} {kind} holds a value that is not finite")
    return table


def _require(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where} holds {type(mapping).__name__} where a mapping with {key} belongs")
    if key not in mapping or mapping[key] is None:
        raise LibertyError(f"{where} has no {key}")
    return mapping[key]


# writing

def _library_attributes(out, header, corner, max_transition):
    out.complex("technology", "cmos")
    out.attribute("delay_model", "table_lookup")

    # units
    out.attribute("time_unit", f'"{header.time_unit}"')
    out.attribute("voltage_unit", f'"{header.voltage_unit}"')
    out.attribute("leakage_power_unit", f'"{header.leakage_power_unit}"')
    load, unit = header.capacitive_load_unit
    out.complex("capacitive_load_unit", _number(load), unit)

    # thresholds
    for kind in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        for direction in ("rise", "fall"):
            attribute = f"{kind}_{direction}"
            out.attribute(attribute, _number(getattr(header, attribute)))
    out.attribute("slew_derate_from_library", _number(header.slew_derate))
    out.attribute("default_max_transition", _number(max_transition))

    # operating point
    out.attribute("nom_process", "1")
    out.attribute("nom_voltage", _number(corner.vdd))
    out.attribute("nom_temperature", _number(corner.temperature))
    for supply, voltage in (("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        out.complex("voltage_map", supply, _number(voltage))
    out.open("operating_conditions", corner.name)
    out.attribute("process", "1")
    out.attribute("voltage", _number(corner.vdd))
    out.attribute("temperature", _number(corner.temperature))
    out.attribute("tree_type", "balanced_tree")
    out.close()
    out.attribute("default_operating_conditions", f'"{corner.name}"')


def _templates(out, prepared):
    """One template for each table shape in the file, so narrow builds write too."""
    delay_shapes = {arc.shape for cell in prepared for arc in cell.arcs}
    constraint_shapes = {check.shape for cell in prepared for check in cell.checks}

    for shape in sorted(delay_shapes):
        out.open("lu_table_template", delay_template_name(shape))
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.index("index_1", range(1, shape[0] + 1))
        out.index("index_2", range(1, shape[1] + 1))
        out.close()

    for shape in sorted(constraint_shapes):
        out.open("lu_table_template", constraint_template_name(shape))
        out.attribute("variable_1", "related_pin_transition")
        out.attribute("variable_2", "constrained_pin_transition")
        out.index("index_1", range(1, shape[0] + 1))
        out.index("index_2", range(1, shape[1] + 1))
        out.close()


def _cell(out, cell, max_transition):
    result, where = cell.result, cell.where
    out.open("cell", cell.name)
    if not cell.scope["complete"] or cell.left_out:
        out.comment(_partial_note(cell))
    out.attribute("area", _number(_require(result, "area", where)))

    # power pins
    for pg_name, pg_type, extra in _PG_PINS:
        out.open("pg_pin", pg_name)
        out.attribute("pg_type", pg_type)
        out.attribute("voltage_name", pg_name)
        for attribute, value in extra.items():
            out.attribute(attribute, value)
        out.close()

    # state
    ff = result["ff"]
    out.open("ff", "IQ", "IQN")
    out.attribute("clocked_on", f'"{ff["clocked_on"]}"')
    out.attribute("next_state", f'"{ff["next_state"]}"')
    out.close()

    # signal pins
    for pin_name, pin in result["pins"].items():
        pin_where = f"{where}, pin {pin_name}"
        pin_arcs = [arc for arc in cell.arcs if arc.record["pin"] == pin_name]
        pin_checks = [check for check in cell.checks if check.record["pin"] == pin_name]

        out.open("pin", pin_name)
        direction = _require(pin, "direction", pin_where)
        out.attribute("direction", direction)
        if pin.get("clock"):
            out.attribute("clock", "true")
        if direction == "input":
            capacitance = _require(pin, "capacitance", pin_where)
            rise = float(_require(capacitance, "rise", pin_where))
            fall = float(_require(capacitance, "fall", pin_where))
            out.attribute("capacitance", _number((rise + fall) / 2))
            out.attribute("rise_capacitance", _number(rise))
            out.attribute("fall_capacitance", _number(fall))
        elif direction == "output":
            out.attribute("function", f'"{_require(pin, "function", pin_where)}"')
            loads = [load_limit({kind: arc.tables[kind] for kind in TRANSITION_TABLES}, max_transition, pin_where)
                     for arc in pin_arcs]
            out.attribute("max_capacitance", _number(min(loads)))
        else:
            raise LibertyError(f"{pin_where} has direction {direction!r}; only input and output are written")
        out.attribute("max_transition", _number(max_transition))
        out.attribute("related_power_pin", '"VPWR"')
        out.attribute("related_ground_pin", '"VGND"')

        for arc in pin_arcs:
            _delay_timing(out, arc)
        for check in pin_checks:
            _constraint_timing(out, check)
        out.close()

    out.close()


def _partial_note(cell):
    scope = cell.scope
    slews = scope["constraint_slews"]
    note = (f"partial characterisation: checks {', '.join(scope['checks']) or 'none'} on constraint slews "
            f"{', '.join(_number(slew) for slew in slews)} ns ({len(slews)} by {len(slews)}), clock-to-Q on "
            f"{len(scope['delay_slews'])} slews by {len(scope['delay_loads'])} loads")
    if cell.left_out:
        return f"{note}; left out: {', '.join(cell.left_out)}"
    return f"{note}; no table left out"


def _delay_timing(out, arc):
    out.open("timing")
    out.attribute("related_pin", f'"{arc.record["related_pin"]}"')
    out.attribute("timing_sense", "non_unate")
    out.attribute("timing_type", arc.record["timing_type"])
    for kind in DELAY_TABLES:
        out.table(kind, delay_template_name(arc.shape), arc.tables[kind])
    out.close()


def _constraint_timing(out, check):
    out.open("timing")
    out.attribute("related_pin", f'"{check.record["related_pin"]}"')
    out.attribute("timing_type", check.record["timing_type"])
    for kind, table in check.tables.items():
        out.table(kind, constraint_template_name(table.shape), table)
    out.close()


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"cannot write {value} into Liberty")
    if value == 0:
        return "0"
    return f"{value:.10g}"


class _Emitter:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def _line(self, text):
        self.lines.append("    " * self.depth + text)

    def open(self, kind, *names):
        arguments = ", ".join(f'"{name}"' for name in names)
        self._line(f"{kind} ({arguments}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self._line("}")

    def comment(self, text):
        if "*/" in text:
            raise LibertyError(f"cannot write {text!r} as a Liberty comment")
        self._line(f"/* {text} */")

    def attribute(self, name, value):
        self._line(f"{name} : {value};")

    def complex(self, name, *arguments):
        self._line(f"{name} ({', '.join(arguments)});")

    def index(self, name, axis):
        self._line(f'{name} ("{", ".join(_number(value) for value in axis)}");')

    def table(self, kind, template, table):
        self.open(kind, template)
        self.index("index_1", table.index_1)
        self.index("index_2", table.index_2)
        rows = ['"' + ", ".join(_number(value) for value in row) + '"' for row in table.values]
        continuation = ", \\\n" + "    " * (self.depth + 1)
        self._line("values (" + continuation.join(rows) + ");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


# reading back

@dataclass
class Group:
    kind: str
    arguments: tuple
    attributes: dict = field(default_factory=dict)
    complex_attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def group(self, kind, *arguments):
        found = [group for group in self.all(kind) if group.arguments[:len(arguments)] == arguments]
        if len(found) != 1:
            raise KeyError(f"{self.kind} {self.arguments} holds {len(found)} {kind} groups named {arguments}")
        return found[0]

    def complex(self, name):
        return [arguments for attribute, arguments in self.complex_attributes if attribute == name]

    def table(self):
        index_1 = _floats(self._single("index_1"))
        rows = [_floats([row]) for row in self._single("values")]
        if not self.complex("index_2"):
            return Table(index_1, None, [value for row in rows for value in row])
        return Table(index_1, _floats(self._single("index_2")), rows)

    def _single(self, name):
        found = self.complex(name)
        if len(found) != 1:
            raise KeyError(f"{self.kind} {self.arguments} holds {len(found)} {name} attributes")
        return found[0]


class LibertySyntaxError(ValueError):
    pass


_TOKEN = re.compile(r'\s+|\\\s*\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.DOTALL)


def read_library(path):
    text = Path(path).read_text(encoding="utf-8")
    tokens = _tokenize(text, path)
    groups, position = _statements(tokens, 0, path)
    if position != len(tokens):
        raise LibertySyntaxError(f"{path}: unexpected {tokens[position]!r} after the library group")
    if len(groups) != 1 or groups[0].kind != "library":
        raise LibertySyntaxError(f"{path}: expected one library group")
    return groups[0]


def _tokenize(text, path):
    tokens = []
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertySyntaxError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        token = match.group()
        position = match.end()
        if token.isspace() or token.startswith("/*") or token.startswith("\\"):
            continue
        tokens.append(token)
    return tokens


def _statements(tokens, position, path, parent=None):
    groups = []
    while position < len(tokens) and tokens[position] != "}":
        name = tokens[position]
        following = tokens[position + 1] if position + 1 < len(tokens) else None

        if following == ":":
            value = _unquote(tokens[position + 2])
            position = _expect(tokens, position + 3, ";", path)
            if parent is None:
                raise LibertySyntaxError(f"{path}: attribute {name} outside any group")
            parent.attributes[name] = value
            continue

        if following != "(":
            raise LibertySyntaxError(f"{path}: unexpected {name!r} {following!r}")
        arguments, position = _arguments(tokens, position + 2, path)
        if position < len(tokens) and tokens[position] == "{":
            group = Group(name, arguments)
            _, position = _statements(tokens, position + 1, path, group)
            position = _expect(tokens, position, "}", path)
            if position < len(tokens) and tokens[position] == ";":
                position += 1
            if parent is not None:
                parent.groups.append(group)
            groups.append(group)
        else:
            position = _expect(tokens, position, ";", path)
            if parent is None:
                raise LibertySyntaxError(f"{path}: attribute {name} outside any group")
            parent.complex_attributes.append((name, arguments))
    return groups, position


def _arguments(tokens, position, path):
    arguments = []
    while position < len(tokens) and tokens[position] != ")":
        if tokens[position] != ",":
            arguments.append(_unquote(tokens[position]))
        position += 1
    return tuple(arguments), _expect(tokens, position, ")", path)


def _expect(tokens, position, token, path):
    if position >= len(tokens) or tokens[position] != token:
        found = tokens[position] if position < len(tokens) else "end of file"
        raise LibertySyntaxError(f"{path}: expected {token!r}, found {found!r}")
    return position + 1


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def _floats(arguments):
    return [float(part) for argument in arguments for part in argument.split(",") if part.strip()]
