"""Device lines of a cell netlist, their stress parameters, and the layout reader's values written into them."""

import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from bistable import kit

ROOT = Path(__file__).resolve().parents[3]
KIT_GDS = kit.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
READER = "bistable.stress.layout"

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)(\s+.*)?$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict

    @property
    def kind(self):
        return "pmos" if "pfet" in self.model.lower() else "nmos"

    def number(self, key):
        try:
            return float(self.parameters[key])
        except KeyError:
            raise StressError(f"device {self.name} has no {key}") from None
        except ValueError:
            raise StressError(f"device {self.name} has {key}={self.parameters[key]}, not a number") from None


def devices(text):
    """The transistors of a netlist; a line that starts with X and does not parse fails."""
    found = []
    for line in text.splitlines():
        if not line[:1].upper() == "X":
            continue
        match = DEVICE.match(line.strip())
        if not match:
            raise StressError(f"unparsed device line: {line.strip()}")
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = {key.lower(): value for key, value in PARAMETER.findall(rest or "")}
        found.append(Device(name, drain, gate, source, bulk, model, parameters))
    if not found:
        raise StressError("the netlist has no transistors")
    return found


def check(text):
    """Every device carries sa and sb above zero, and a device of several fingers carries sd.

    BSIM4 leaves the stress model off for nf > 1 without sd, so such a device would
    silently draw the current of one with no stress at all.
    """
    for device in devices(text):
        for key in ("sa", "sb"):
            if device.number(key) <= 0:
                raise StressError(f"device {device.name} has {key}={device.parameters[key]}, not above zero")
        fingers = device.number("nf") if "nf" in device.parameters else 1.0
        if fingers > 1 and "sd" not in device.parameters:
            raise StressError(f"device {device.name} has nf={device.parameters['nf']} but no sd")


def annotate(text, values):
    """The netlist with sa and sb appended to each device line, and nothing else changed.

    values maps a device name to (sa, sb) in um; every device needs exactly one entry.
    """
    remaining = dict(values)
    lines = []
    for line in text.splitlines(keepends=True):
        if line[:1].upper() == "X":
            device = devices(line)[0]
            if "sa" in device.parameters or "sb" in device.parameters:
                raise StressError(f"device {device.name} already carries sa or sb")
            if device.name not in remaining:
                raise StressError(f"no sa and sb for device {device.name}")
            sa, sb = remaining.pop(device.name)
            body = line.rstrip("\r\n")
            line = f"{body} sa={sa:.4g} sb={sb:.4g}" + line[len(body):]
        lines.append(line)
    if remaining:
        raise StressError(f"sa and sb for devices not in the netlist: {', '.join(sorted(remaining))}")
    return "".join(lines)


def strip(text):
    """The netlist without sa, sb and sd."""
    pattern = re.compile(r"\s+(sa|sb|sd)\s*=\s*\S+", re.IGNORECASE)
    return "".join(pattern.sub("", line) if line[:1].upper() == "X" else line
                   for line in text.splitlines(keepends=True))


def interpreter():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise StressError("PYTHON_EXE is not set; the layout reader needs the klayout module of that interpreter")
    if not Path(python).exists():
        raise StressError(f"PYTHON_EXE names {python}, which does not exist")
    return python


def read_layout(cell, netlist=None, gds=KIT_GDS):
    """The layout reader's JSON for one cell, run under $PYTHON_EXE."""
    command = [interpreter(), "-m", READER, "--gds", str(gds), "--cell", cell]
    if netlist is not None:
        command += ["--netlist", str(netlist)]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run(command, env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        lines = [line for line in run.stderr.splitlines() if line.strip()]
        reason = lines[-1] if lines else f"exit status {run.returncode}"
        raise StressError(f"layout reader on {cell}: {reason.removeprefix('error: ')}")
    try:
        return json.loads(run.stdout)
    except json.JSONDecodeError as error:
        raise StressError(f"layout reader on {cell} printed no JSON ({error})") from None


def layout_values(cell, netlist, gds=KIT_GDS):
    """(sa, sb) of each device line of an extracted netlist, from the cell's layout."""
    result = read_layout(cell, netlist, gds)
    return {entry["name"]: (entry["sa"], entry["sb"]) for entry in result["devices"]}
