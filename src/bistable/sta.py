"""Runs OpenSTA and Yosys on one of our Liberty files and reads back their numbers."""

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from bistable import kit, logic, verilog
from bistable.liberty import LibertySyntaxError, read_library

STA_FOLDER = Path(__file__).resolve().parents[2] / "sta"
TWO_REGISTER_SCRIPT = STA_FOLDER / "two_register.tcl"
TWO_REGISTER_NETLIST = STA_FOLDER / "two_register.v"
MAP_SCRIPT = STA_FOLDER / "map.ys"
SMALL_DESIGN = STA_FOLDER / "small.v"

CELL = "bistable__dff_1"
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
CONSTRAINT_KINDS = {"rise": "rise_constraint", "fall": "fall_constraint"}
DATA_EDGES = {"rise": "^", "fall": "v"}

# The reports print six decimals of a nanosecond.
SLEW_TOLERANCE = 1e-6

CLOCK_PIN = "CLK"
DATA_PIN = "D"

TWO_REGISTER = """module two_register (clk, data_in, data_out);
    input  clk;
    input  data_in;
    output data_out;

    wire stage;

    {cell} reg1 ({launch});
    {cell} reg2 ({capture});
endmodule
"""

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SECTION = re.compile(r"^check (setup|hold) (rise|fall)$")
_WARNING = re.compile(r"^\s*warning\b", re.IGNORECASE)
_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class ToolError(RuntimeError):
    pass


def check_values(liberty, clock_slew, data_slew, cell=CELL, pin=DATA_PIN, tables=None, timeout=120):
    """Library setup and hold times OpenSTA applies at input `pin` of reg2 in a two-register path of `cell`.

    Returns {"setup_rising": {"rise_constraint": ns, "fall_constraint": ns},
    "hold_rising": {...}}, where rise_constraint is the check for a rising `pin`.
    `tables` names the (timing type, kind) pairs the library holds on that pin, all
    four unless given; OpenSTA must time those and find no check for the others.
    """
    every = {(timing_type, kind) for timing_type in TIMING_TYPES.values() for kind in CONSTRAINT_KINDS.values()}
    held = every if tables is None else set(tables)
    if not held or held - every:
        raise ValueError(f"tables must be drawn from {sorted(every)}, not {sorted(held)}")
    liberty = existing_file(liberty, "Liberty file")
    clock_slew = checked_slew(clock_slew, "clock slew")
    data_slew = checked_slew(data_slew, "data slew")
    netlist = two_register_netlist(liberty, cell, pin)
    script = existing_file(TWO_REGISTER_SCRIPT, "OpenSTA script")

    with tempfile.TemporaryDirectory(prefix="bistable-checks-") as folder:
        folder = Path(folder)
        (folder / "two_register.v").write_text(netlist, encoding="utf-8")
        environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(folder / "two_register.v"),
                           CLOCK_SLEW=repr(clock_slew), DATA_SLEW=repr(data_slew), PIN=pin)
        command = [find_tool("sta"), "-no_init", "-no_splash", "-exit", str(script)]
        output = run_tool(command, environment, timeout, "OpenSTA")

    sections = _sections(output)
    values = {timing_type: {} for timing_type in sorted({timing_type for timing_type, _ in held})}
    for (check, edge), lines in sections.items():
        timing_type, kind = TIMING_TYPES[check], CONSTRAINT_KINDS[edge]
        if (timing_type, kind) in held:
            values[timing_type][kind] = _check_value(check, edge, lines, clock_slew, data_slew, cell, pin)
        elif [line.strip() for line in lines if line.strip()] != ["No paths found."]:
            raise ToolError(f"OpenSTA timed a {timing_type} check for a {'rising' if edge == 'rise' else 'falling'} "
                            f"{pin} at reg2 ({cell}), where the library holds no {kind}:\n" + "\n".join(lines))
    return values


def two_register_netlist(liberty, cell, pin=DATA_PIN):
    """Verilog of two `cell` registers in a row, reg1 launching into input `pin` of reg2.

    Every other input of reg2 is tied so that `pin` alone decides the next state,
    and any clear or preset is held inactive. The ff's own state (IQ of a hold mux)
    is no pin and is never tied. For bistable__dff_1 and D this is
    sta/two_register.v, the netlist of the timed path.
    """
    try:
        library = read_library(liberty)
    except (LibertySyntaxError, UnicodeDecodeError) as error:
        raise ToolError(f"unreadable Liberty: {str(error).strip().splitlines()[0]}") from None
    where = f"{Path(liberty).name}, cell {cell}"
    found = [group for group in library.all("cell") if group.arguments[:1] == (cell,)]
    if len(found) != 1:
        raise ToolError(f"{Path(liberty).name} holds {len(found)} cells named {cell}, not one")
    (group,) = found
    ff = [state for state in group.all("ff") if state.arguments]
    if len(ff) != 1:
        raise ToolError(f"{where} holds {len(ff)} named ff groups, not one")
    ff = ff[0]
    pins = {entry.arguments[0]: entry.attributes for entry in group.all("pin") if entry.arguments}

    clock = ff.attributes.get("clocked_on")
    if clock != CLOCK_PIN:
        raise ToolError(f"{where} is clocked on {clock!r}; the two-register check needs {CLOCK_PIN}")
    try:
        state = verilog.read_next_state(ff.attributes.get("next_state"), where, ff.arguments[0])
    except verilog.ModelError as error:
        raise ToolError(str(error)) from None
    if pin not in state.inputs:
        raise ToolError(f"{where} has next_state {ff.attributes['next_state']!r}, which does not take {pin}")

    # clear and preset held inactive
    held = {}
    for attribute in ("clear", "preset"):
        expression = ff.attributes.get(attribute)
        if expression is None:
            continue
        name, level = (expression[1:], "1'b1") if expression.startswith("!") else (expression, "1'b0")
        if name not in pins or name in state.inputs:
            raise ToolError(f"{where} has {attribute} {expression!r}, not a pin or an inverted pin "
                            f"outside the next state")
        held[name] = level

    launch_ties = {**deciding_levels(ff.attributes["next_state"], state.data, ff.arguments[0]), **held}
    capture_ties = {**deciding_levels(ff.attributes["next_state"], pin, ff.arguments[0]), **held}
    loose = [name for name, attributes in pins.items()
             if attributes.get("direction") == "input" and name not in (CLOCK_PIN, pin, *capture_ties)]
    if loose:
        raise ToolError(f"{where} has inputs {', '.join(loose)} that the two-register netlist cannot tie")

    outputs = [name for name, attributes in pins.items()
               if attributes.get("direction") == "output" and attributes.get("function") == ff.arguments[0]]
    if len(outputs) != 1:
        raise ToolError(f"{where} has {len(outputs)} outputs with function {ff.arguments[0]!r}, not one")

    def connections(driven, net, ties, output_net):
        tied = [f".{name}({ties[name]})" for name in pins if name in ties]
        return ", ".join([f".{CLOCK_PIN}(clk)", f".{driven}({net})", *tied, f".{outputs[0]}({output_net})"])

    return TWO_REGISTER.format(cell=cell, launch=connections(state.data, "data_in", launch_ties, "stage"),
                               capture=connections(pin, "stage", capture_ties, "data_out"))


def deciding_levels(next_state, pin, stored=verilog.STORED):
    """Ties of the other next-state inputs under which the next state follows `pin`: the first such levels.

    `stored` names the ff's own state. It is left out of the ties, so the levels
    need to let `pin` decide for one of its values only (DE of "(D&DE) | (IQ&!DE)"
    follows with D = 1 while IQ = 0).
    """
    if pin == stored:
        raise ToolError(f"{pin} is the ff's own state in {next_state!r}, not a pin to constrain")
    try:
        found = logic.Function(next_state).following(pin)
    except logic.LogicError as error:
        raise ToolError(str(error)) from None
    if not found:
        raise ToolError(f"the next state {next_state!r} follows {pin} under no levels of its other inputs")
    return {name: "1'b1" if level else "1'b0" for name, level in found[0].items() if name != stored}


def pending_table_key(cell, corner, pin, timing_type, kind):
    """The pending row of a setup or hold table left out of a library, as `bistable liberty` names it."""
    return f"brief:library:{cell}/{corner}/{pin}/{timing_type}/{kind}"


def unlisted_tables(cell, corner, inputs, found, pending_keys):
    """Pending keys of the setup and hold tables on `inputs` that neither the library nor the pending list holds.

    `found` maps a pin to the (timing type, kind) pairs the library holds on it. Returns
    {pin: [key, ...]} with only the pins that lack such a table.
    """
    unlisted = {}
    for pin in inputs:
        for timing_type in TIMING_TYPES.values():
            for kind in CONSTRAINT_KINDS.values():
                key = pending_table_key(cell, corner, pin, timing_type, kind)
                if (timing_type, kind) not in found.get(pin, ()) and key not in pending_keys:
                    unlisted.setdefault(pin, []).append(key)
    return unlisted


def map_design(liberty, gates=kit.HEADER_LIBERTY, timeout=300):
    """Cell counts of sta/small.v mapped with our registers and the kit's gates."""
    liberty = existing_file(liberty, "Liberty file")
    gates = existing_file(gates, "gate Liberty file")
    for path, what in ((MAP_SCRIPT, "Yosys script"), (SMALL_DESIGN, "design")):
        existing_file(path, what)
    yosys = find_tool("yosys")

    with tempfile.TemporaryDirectory(prefix="bistable-map-") as folder:
        folder = Path(folder)
        for name, target in (("small.v", SMALL_DESIGN), ("bistable.lib", liberty), ("gates.lib", gates)):
            (folder / name).symlink_to(target)

        # abc keeps its scratch netlists under TMPDIR, which must exist
        environment = dict(os.environ, TMPDIR="/tmp")
        run_tool([yosys, "-Q", "-T", "-s", str(MAP_SCRIPT)], environment, timeout, "Yosys", cwd=folder)

        report = folder / "cells.json"
        if not report.exists():
            raise ToolError(f"Yosys wrote no cell report ({report.name})")
        statistics = json.loads(report.read_text(encoding="utf-8"))

    try:
        counts = statistics["modules"]["\\small"]["num_cells_by_type"]
    except (KeyError, TypeError):
        raise ToolError("Yosys cell report holds no cell counts for module small") from None
    if not counts:
        raise ToolError("Yosys mapped small to no cells")
    for name, count in counts.items():
        if not isinstance(count, int) or count <= 0:
            raise ToolError(f"Yosys reports {count!r} cells of {name}")
    unmapped = sorted(name for name in counts if name.startswith("$"))
    if unmapped:
        raise ToolError(f"Yosys left cells unmapped: {', '.join(unmapped)}")
    return dict(sorted(counts.items()))


# running the tools

def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise ToolError(f"{name} is not on PATH")
    return path


def existing_file(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"{what} {path} does not exist")
    return path


def checked_slew(value, what):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{what} must be a finite, non-negative time in ns, not {value}")
    return value


def run_tool(command, environment, timeout, tool, cwd=None):
    try:
        run = subprocess.run(command, env=environment, cwd=cwd, timeout=timeout,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{tool} did not finish within {timeout} s") from None
    output = run.stdout
    if run.returncode != 0:
        raise ToolError(f"{tool} exited with status {run.returncode}:\n{output_tail(output)}")

    # Refuse every warning of OpenSTA and Yosys. ABC's own notes arrive prefixed with
    # "ABC: " and are not matched; they are about the network, not the libraries.
    complaints = [line for line in output.splitlines() if _WARNING.match(line) or _ERROR.match(line)]
    if complaints:
        raise ToolError(f"{tool} reported:\n" + "\n".join(complaints))
    return output


def output_tail(output, count=20):
    return "\n".join(output.splitlines()[-count:])


# reading the OpenSTA report

def _sections(output):
    sections = {}
    current = None
    for line in output.splitlines():
        match = _SECTION.match(line.strip())
        if match:
            current = match.groups()
            if current in sections:
                raise ToolError(f"OpenSTA reported the {current[0]} check for a {current[1]} twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)

    expected = {(check, edge) for check in TIMING_TYPES for edge in CONSTRAINT_KINDS}
    missing = sorted(expected - set(sections))
    if missing:
        names = ", ".join(f"{check} {edge}" for check, edge in missing)
        raise ToolError(f"OpenSTA output lacks the reports for {names}:\n{output_tail(output)}")
    return sections


def _check_value(check, edge, lines, clock_slew, data_slew, cell, pin):
    where = f"{TIMING_TYPES[check]} check for a {'rising' if edge == 'rise' else 'falling'} {pin} at reg2 ({cell})"
    text = "\n".join(lines)
    if "No paths found" in text:
        raise ToolError(f"OpenSTA found no {where}; the library may lack its {CONSTRAINT_KINDS[edge]}")
    if not re.search(r"^Endpoint: reg2 ", text, re.MULTILINE):
        raise ToolError(f"the report of the {where} does not end at reg2:\n{text}")

    # slews at reg2
    data_edge, reported_data_slew = _pin_slew(lines, f"reg2/{pin}", cell, where)
    clock_edge, reported_clock_slew = _pin_slew(lines, f"reg2/{CLOCK_PIN}", cell, where)
    if data_edge != DATA_EDGES[edge]:
        raise ToolError(f"the report of the {where} has {pin} {data_edge} at reg2/{pin}")
    if clock_edge != "^":
        raise ToolError(f"the report of the {where} has a falling clock at reg2/{CLOCK_PIN}")
    for name, reported, assigned in ((f"reg2/{pin}", reported_data_slew, data_slew),
                                     (f"reg2/{CLOCK_PIN}", reported_clock_slew, clock_slew)):
        if abs(reported - assigned) > SLEW_TOLERANCE:
            raise ToolError(f"the {where} used a slew of {reported} ns at {name}, not the {assigned} ns assigned")

    # check value
    label = f"library {check} time"
    found = [line for line in lines if line.rstrip().endswith(label)]
    if len(found) != 1:
        raise ToolError(f"the report of the {where} holds {len(found)} '{label}' lines")
    match = re.fullmatch(rf"\s*({_NUMBER})\s+({_NUMBER})\s+{label}\s*", found[0])
    if not match:
        raise ToolError(f"cannot read the {where} from {found[0]!r}")
    delay = float(match.group(1))

    # OpenSTA subtracts the setup time from the required time and prints it negated.
    return -delay if check == "setup" else delay


def _pin_slew(lines, pin, cell, where):
    suffix = f"{pin} ({cell})"
    found = [line for line in lines if line.rstrip().endswith(suffix)]
    if len(found) != 1:
        raise ToolError(f"the report of the {where} holds {len(found)} lines for {pin}")
    pattern = rf"\s*({_NUMBER})\s+{_NUMBER}\s+{_NUMBER}\s+([v^])\s+{re.escape(suffix)}\s*"
    match = re.fullmatch(pattern, found[0])
    if not match:
        raise ToolError(f"cannot read the slew at {pin} in the {where} from {found[0]!r}")
    return match.group(2), float(match.group(1))
