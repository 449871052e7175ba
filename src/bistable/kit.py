"""Facts about the sky130 kit and a reader for the header of its Liberty."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# The index of the counterparts' own 3 by 3 constraint tables, where the kit's
# tables are compared with ours; tests/test_kit.py reads it back from the header file.
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)
MODEL_LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
HEADER_LIBERTY = (PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
                  / "sky130_fd_sc_hd__tt_025C_1v80.lib")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25.0),
    "tt_025C_1v40": Corner("tt_025C_1v40", "tt", 1.40, 25.0),
}


class UnknownCornerError(KeyError):
    def __str__(self):
        return self.args[0]


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        known = ", ".join(sorted(CORNERS))
        raise UnknownCornerError(f"unknown corner {name!r}; known corners: {known}") from None


class HeaderError(ValueError):
    pass


class KitError(RuntimeError):
    pass


def check_installed():
    """The model library and the kit header must be where PDK_ROOT says, before any run starts."""
    for path, what in ((MODEL_LIBRARY, "sky130 combined model library"), (HEADER_LIBERTY, "sky130_fd_sc_hd header")):
        if not Path(path).is_file():
            raise KitError(f"{what} {path} is missing; set PDK_ROOT to the folder that holds sky130A "
                           f"(now {PDK_ROOT})")


@dataclass(frozen=True)
class Header:
    path: str
    counterpart: str
    time_unit: str
    voltage_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate: float
    slew_axis: tuple
    delay_index_1: tuple
    delay_index_2: tuple
    degrade_pct: float


_THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
_CELL_START = re.compile(r"^\s*cell\s*\(")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_header(path, counterpart):
    path = Path(path)
    header_text, cell_text = _scan(path, counterpart)
    header_text = _COMMENT.sub(" ", header_text)
    cell_text = _COMMENT.sub(" ", cell_text)

    # library units
    units = {name: _string(header_text, name, path)
             for name in ("time_unit", "voltage_unit", "leakage_power_unit")}
    load_unit = _load_unit(header_text, path)

    # thresholds and derate
    thresholds = {name: _float(_simple(header_text, name, path), name, path)
                  for name in _THRESHOLDS}
    slew_derate = _float(_simple(header_text, "slew_derate_from_library", path),
                         "slew_derate_from_library", path)

    # slew axis of the driver waveform
    waveform = _group_body(header_text, "normalized_driver_waveform", path)
    slew_axis = _index(waveform, "index_1", "normalized_driver_waveform index_1", path)

    # counterpart delay axes and degrade
    cell_rise = _group_body(cell_text, "cell_rise", path, where=counterpart)
    delay_index_1 = _index(cell_rise, "index_1", f"{counterpart} cell_rise index_1", path)
    delay_index_2 = _index(cell_rise, "index_2", f"{counterpart} cell_rise index_2", path)
    degrade_pct = _degrade(cell_text, counterpart, path)

    return Header(
        path=str(path),
        counterpart=counterpart,
        capacitive_load_unit=load_unit,
        slew_derate=slew_derate,
        slew_axis=slew_axis,
        delay_index_1=delay_index_1,
        delay_index_2=delay_index_2,
        degrade_pct=degrade_pct,
        **units,
        **thresholds,
    )


def _scan(path, counterpart):
    # Stop reading at the end of the counterpart's group; the kit's file is 13 MB and
    # the cells after it are never needed.
    opening = re.compile(r"^\s*cell\s*\(\s*\"?" + re.escape(counterpart) + r"\"?\s*\)")
    header_lines = []
    cell_lines = []
    in_header = True
    depth = None
    opened = False
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            for line in stream:
                if in_header:
                    if _CELL_START.match(line):
                        in_header = False
                    else:
                        header_lines.append(line)
                        continue
                if depth is None:
                    if not opening.match(line):
                        continue
                    depth = 0
                cell_lines.append(line)
                depth += _brace_balance(line)
                opened = opened or "{" in line
                if opened and depth <= 0:
                    break
            else:
                if depth is not None:
                    raise HeaderError(f"{path}: cell {counterpart} is not closed")
    except OSError as error:
        raise HeaderError(f"cannot read kit header {path}: {error.strerror}; check PDK_ROOT (now {PDK_ROOT})") from None

    if in_header:
        raise HeaderError(f"{path}: no cell group found after the library header")
    if depth is None:
        raise HeaderError(f"{path}: counterpart cell {counterpart} not found")
    return "".join(header_lines), "".join(cell_lines)


def _brace_balance(line):
    line = re.sub(r'"[^"]*"', "", line)
    return line.count("{") - line.count("}")


def _matches(text, pattern, name, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise HeaderError(f"{path}: attribute {name} is missing")
    if len(set(found)) > 1:
        raise HeaderError(f"{path}: attribute {name} is given more than once with different values")
    return found[0]


def _simple(text, name, path):
    pattern = r"^\s*" + re.escape(name) + r"\s*:\s*([^;\n]*?)\s*;"
    return _matches(text, pattern, name, path)


def _string(text, name, path):
    value = _simple(text, name, path).strip('"').strip()
    if not re.fullmatch(r"\d+(\.\d*)?[A-Za-z]+", value):
        raise HeaderError(f"{path}: attribute {name} has an unparsable value {value!r}")
    return value


def _float(value, name, path):
    value = value.strip('"').strip()
    if not _NUMBER.match(value):
        raise HeaderError(f"{path}: attribute {name} has an unparsable value {value!r}")
    return float(value)


def _load_unit(text, path):
    name = "capacitive_load_unit"
    pattern = r"^\s*" + re.escape(name) + r"\s*\(([^)]*)\)\s*;"
    arguments = [part.strip().strip('"').strip() for part in _matches(text, pattern, name, path).split(",")]
    if len(arguments) != 2 or not arguments[1].isalpha():
        raise HeaderError(f"{path}: attribute {name} has unparsable arguments {arguments!r}")
    return (_float(arguments[0], name, path), arguments[1].lower())


def _group_body(text, name, path, where=None):
    label = f"{where} {name}" if where else name
    opening = re.search(r"^\s*" + re.escape(name) + r"\s*\([^)]*\)\s*\{", text, re.MULTILINE)
    if not opening:
        raise HeaderError(f"{path}: group {label} is missing")
    closing = text.find("}", opening.end())
    if closing < 0:
        raise HeaderError(f"{path}: group {label} is not closed")
    return text[opening.end():closing]


def _index(body, name, label, path):
    pattern = r"^\s*" + re.escape(name) + r"\s*\(\s*\"([^\"]*)\"\s*\)\s*;"
    found = re.findall(pattern, body, re.MULTILINE)
    if len(found) != 1:
        raise HeaderError(f"{path}: attribute {label} is missing")
    values = tuple(_float(part.strip(), label, path) for part in found[0].split(","))
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise HeaderError(f"{path}: attribute {label} is not a strictly increasing list")
    return values


def _degrade(text, counterpart, path):
    name = "violation_delay_degrade_pct"
    found = re.findall(r"^\s*" + name + r"\s*:\s*([^;\n]*?)\s*;", text, re.MULTILINE)
    if not found:
        raise HeaderError(f"{path}: attribute {name} is missing from {counterpart}")
    values = {_float(value, name, path) for value in found}
    if len(values) > 1:
        raise HeaderError(f"{path}: attribute {name} differs between the arcs of {counterpart}")
    return values.pop()


def lef_area(cell_name, lef=None):
    """Area of a kit cell from the SIZE line of the kit's LEF, in um2."""
    lef = Path(lef or PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef")
    if not lef.exists():
        raise HeaderError(f"{lef} is missing")
    inside = False
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell_name]:
            inside = True
        elif inside and words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return float(words[1]) * float(words[3].rstrip(";"))
        elif inside and words[:2] == ["END", cell_name]:
            break
    raise HeaderError(f"{lef} has no SIZE for {cell_name}")
