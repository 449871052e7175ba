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
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
WRITTEN_CRITERION = "pushout"

_PG_PINS = (
    ("VGND", "primary_ground", {"related_bias_pin": "VNB"}),
    ("VNB", "pwell", {"physical_connection": "device_layer"}),
    ("VPB", "nwell", {"physical_connection": "device_layer"}),
    ("VPWR", "primary_power", {"related_bias_pin": "VPB"}),
)


def delay_template_name(shape):
    return f"delay_{shape[0]}x{shape[1]}"


def constraint_template_name(shape):
    return f"constraint_{shape[0]}x{shape[1]}"


def write_library(path, header, corner, cells, library_name=None):
    if isinstance(corner, str):
        corner = kit.corner(corner)
    _check_units(header)
    name = library_name or f"bistable__{corner.name}"

    out = _Emitter()
    out.open("library", name)
    _library_attributes(out, header, corner)
    _templates(out, cells)
    for cell in cells:
        _cell(out, header, corner, cell)
    out.close()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(out.text(), encoding="utf-8")
    os.replace(partial, path)
    return path


def _check_units(header):
    # The characteriser reports times in ns, loads in pF and supplies in V; a header
    # with other units would silently scale every number in the file.
    expected = {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": (1.0, "pf")}
    for attribute, value in expected.items():
        if getattr(header, attribute) != value:
            raise ValueError(f"header {attribute} is {getattr(header, attribute)!r}, the writer needs {value!r}")


def _library_attributes(out, header, corner):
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


def _templates(out, cells):
    """One template for each table shape in the file, so narrow builds write too."""
    shapes = {"delay": set(), "constraint": set()}
    for cell in cells:
        for arc in cell.get("clock_to_q", []):
            shapes["delay"].add((len(arc["index_1"]), len(arc["index_2"])))
        for constraint in cell.get("constraints", []):
            shapes["constraint"].add((len(constraint["index_1"]), len(constraint["index_2"])))

    for shape in sorted(shapes["delay"]):
        out.open("lu_table_template", delay_template_name(shape))
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.index("index_1", range(1, shape[0] + 1))
        out.index("index_2", range(1, shape[1] + 1))
        out.close()

    for shape in sorted(shapes["constraint"]):
        out.open("lu_table_template", constraint_template_name(shape))
        out.attribute("variable_1", "related_pin_transition")
        out.attribute("variable_2", "constrained_pin_transition")
        out.index("index_1", range(1, shape[0] + 1))
        out.index("index_2", range(1, shape[1] + 1))
        out.close()


def _cell(out, header, corner, cell):
    name = _require(cell, "cell", "result")
    where = f"cell {name}"
    if _require(cell, "corner", where) != corner.name:
        raise ValueError(f"{where} was characterised at {cell['corner']}, not {corner.name}")
    pins = _require(cell, "pins", where)
    arcs = _require(cell, "clock_to_q", where)
    constraints = [constraint for constraint in _require(cell, "constraints", where)
                   if _require(constraint, "criterion", where) == WRITTEN_CRITERION]
    _check_unique(constraints, where)
    for record in arcs + constraints:
        if _require(record, "pin", where) not in pins:
            raise ValueError(f"{where} has a timing arc on unknown pin {record['pin']}")

    out.open("cell", name)
    out.attribute("area", _number(_require(cell, "area", where)))

    # power pins
    for pg_name, pg_type, extra in _PG_PINS:
        out.open("pg_pin", pg_name)
        out.attribute("pg_type", pg_type)
        out.attribute("voltage_name", pg_name)
        for attribute, value in extra.items():
            out.attribute(attribute, value)
        out.close()

    # state
    ff = _require(cell, "ff", where)
    out.open("ff", "IQ", "IQN")
    out.attribute("clocked_on", f'"{_require(ff, "clocked_on", where)}"')
    out.attribute("next_state", f'"{_require(ff, "next_state", where)}"')
    out.close()

    # signal pins
    for pin_name, pin in pins.items():
        pin_where = f"{where} pin {pin_name}"
        pin_arcs = [arc for arc in arcs if arc["pin"] == pin_name]
        pin_constraints = [constraint for constraint in constraints if constraint["pin"] == pin_name]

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
            loads = [arc["index_2"][-1] for arc in pin_arcs] or [header.delay_index_2[-1]]
            out.attribute("max_capacitance", _number(max(loads)))
        else:
            raise ValueError(f"{pin_where} has direction {direction!r}; only input and output are written")
        out.attribute("related_power_pin", '"VPWR"')
        out.attribute("related_ground_pin", '"VGND"')

        for arc in pin_arcs:
            _delay_timing(out, header, arc, pin_where)
        for constraint in pin_constraints:
            _constraint_timing(out, header, constraint, pin_where)
        out.close()

    out.close()


def _check_unique(constraints, where):
    seen = set()
    for constraint in constraints:
        key = (constraint["pin"], constraint["related_pin"], constraint["timing_type"])
        if key in seen:
            raise ValueError(f"{where} has two {WRITTEN_CRITERION} constraints for {key}")
        seen.add(key)


def _delay_timing(out, header, arc, where):
    where = f"{where} {arc.get('timing_type')} arc from {arc.get('related_pin')}"
    out.open("timing")
    out.attribute("related_pin", f'"{_require(arc, "related_pin", where)}"')
    out.attribute("timing_sense", "non_unate")
    out.attribute("timing_type", _require(arc, "timing_type", where))
    shape = (len(arc.get("index_1", ())), len(arc.get("index_2", ())))
    for kind in DELAY_TABLES:
        table = _table(arc, kind, shape, where)
        if table is None:
            raise ValueError(f"{where} has no {kind} table")
        out.table(kind, delay_template_name(shape), table)
    out.close()


def _constraint_timing(out, header, constraint, where):
    where = f"{where} {constraint.get('timing_type')} from {constraint.get('related_pin')}"
    shape = (len(constraint.get("index_1", ())), len(constraint.get("index_2", ())))
    tables = {kind: _table(constraint, kind, shape, where) for kind in CONSTRAINT_TABLES}
    if all(table is None for table in tables.values()):
        return

    out.open("timing")
    out.attribute("related_pin", f'"{_require(constraint, "related_pin", where)}"')
    out.attribute("timing_type", _require(constraint, "timing_type", where))
    for kind, table in tables.items():
        if table is not None:
            out.table(kind, constraint_template_name(shape), table)
    out.close()


def _table(record, kind, shape, where):
    values = record.get(kind)
    if values is None:
        return None
    table = Table(_require(record, "index_1", where), _require(record, "index_2", where), values)
    if table.shape != shape:
        raise ValueError(f"{where} {kind} is {table.shape[0]}x{table.shape[1]}, its template is {shape[0]}x{shape[1]}")
    if not np.all(np.isfinite(table.values)):
        raise ValueError(f"{where} {kind} holds a value that is not finite")
    return table


def _require(mapping, key, where):
    if key not in mapping or mapping[key] is None:
        raise ValueError(f"{where} has no {key}")
    return mapping[key]


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} into Liberty")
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
