"""Minimum period of the two-register path, from transistor-level runs and from our Liberty."""

import math
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from bistable import cells, kit, sta
from bistable.liberty import read_library
from bistable.measure.bench import MAX_STEP_NS, SUPPLY_NETS, full_ramp, spice_number
from bistable.measure.constraint import BracketError, SearchLimitError

CELL = "bistable__dff_1"
MIN_PERIOD_SCRIPT = sta.STA_FOLDER / "min_period.tcl"
MIN_PERIOD_NETLIST = sta.TWO_REGISTER_NETLIST

# load in pF, times in ns
WIRE_LOAD = 0.002
LOW_PERIOD = 0.0
HIGH_PERIOD = 2.0
RESOLUTION = 0.001
SAMPLE_LEAD = 0.05

RUN_LIMIT = 30
CHECKED_LAUNCHES = 4

# In a quiet stretch ngspice steps from a source corner by exactly the maximum step,
# and when that grid lands a hair short of a later corner or of the stop time, the
# run aborts with a too-small time step. The clock phases are therefore a fraction
# of a step longer than the longest period needs, and a run that aborts all the same
# is repeated with another fraction. The phase length leaves the period alone.
STRETCHES = (0.37 * MAX_STEP_NS, 0.71 * MAX_STEP_NS, 0.13 * MAX_STEP_NS)

# A level within 10% of a rail is a logic value; anything between is no capture.
LEVEL_TOLERANCE = 0.1

RUN_TIMEOUT = 600
STA_TIMEOUT = 120
STA_PERIOD = 1.0

# The reports print six decimals of a nanosecond and of a picofarad. OpenSTA keeps
# times in single precision, so the report runs at a short period to keep those
# decimals significant.
REPORT_TOLERANCE = 1e-6

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
EDGES = {"rise": "^", "fall": "v"}


class SimulationError(RuntimeError):
    pass


class TimestepError(SimulationError):
    pass


# bisection

def halving_count(low, high, resolution):
    """Halvings that bring the interval from `low` to `high` down to `resolution`, none if it is already there."""
    if not high > low >= 0 or not resolution > 0:
        raise ValueError(f"need 0 <= low < high and a positive resolution, not {low}, {high}, {resolution}")
    return max(0, math.ceil(math.log2((high - low) / resolution)))


def bisect_period(passes, low, high, resolution=RESOLUTION, run_limit=RUN_LIMIT):
    """Smallest passing period, within `resolution`, between a failing `low` and a passing `high`."""
    halvings = halving_count(low, high, resolution)
    if 2 + halvings > run_limit:
        raise SearchLimitError(
            f"bisecting {low} to {high} ns to {resolution} ns takes {2 + halvings} runs, "
            f"more than the limit of {run_limit}")

    if not passes(high):
        raise BracketError(f"the path fails at the longest period tried, {high} ns")
    if passes(low):
        raise BracketError(f"the path passes at the shortest period tried, {low} ns")

    for _ in range(halvings):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# transistor level

@dataclass(frozen=True)
class PathDeck:
    text: str
    launches: tuple
    captures: tuple

    def names(self):
        return [name for name, _ in self.launches + self.captures]

    def captured(self, values, vdd):
        """Whether reg2 took every launched value; raises if reg1 did not launch them."""
        for name, expected in self.launches:
            level = logic_level(values[name], vdd)
            if level != expected:
                raise SimulationError(
                    f"reg1 holds {values[name]:.3f} V at {name}, not the launched {expected * vdd} V")
        return all(logic_level(values[name], vdd) == expected for name, expected in self.captures)


def logic_level(voltage, vdd):
    if voltage >= (1 - LEVEL_TOLERANCE) * vdd:
        return 1
    if voltage <= LEVEL_TOLERANCE * vdd:
        return 0
    return None


def path_deck(corner, clock_ramp, period, wire_load=WIRE_LOAD, high=HIGH_PERIOD, stretch=STRETCHES[0],
              spec=None):
    """Deck of the two-register path with launch and capture edges `period` ns apart.

    reg2 gets its own copy of the clock, delayed by the period, and both copies run
    at a long cycle, so the run sees the launch and capture edges of a setup check
    with wide pulses. A single clock at the path's minimum period could not swing
    rail to rail at the slews we check, and pulse width rather than setup would fail.
    """
    spec = spec or cells.cell(CELL)
    vdd = corner.vdd

    # Each clock phase outlasts the longest period plus a ramp, so reg2's clock is
    # fully low before every launch and the failing edge is always the setup.
    cycle = 2 * (high + clock_ramp + stretch)
    first = cycle / 2
    width = cycle / 2 - clock_ramp
    launch_start = first - clock_ramp / 2
    data_start = first + cycle / 4 - clock_ramp / 2

    # samples
    launches = []
    captures = []
    measures = []
    for number in range(1, CHECKED_LAUNCHES + 1):
        launch = first + number * cycle
        level = number % 2
        next_ramp = launch + cycle - clock_ramp / 2
        for name, net, time, group in ((f"launch_{number}", "stage", next_ramp - SAMPLE_LEAD, launches),
                                       (f"capture_{number}", "data_out", next_ramp + period - SAMPLE_LEAD, captures)):
            group.append((name, level))
            measures.append(f".meas tran {name} find v({net}) at={_seconds(time)}")

    # Stop a whole number of steps after the last clock corner; see STRETCHES.
    last_corner = first + (CHECKED_LAUNCHES + 0.5) * cycle + clock_ramp / 2 + period
    stop = last_corner + math.floor((width - SAMPLE_LEAD / 2) / MAX_STEP_NS) * MAX_STEP_NS

    def pulse(start, pulse_width, repeat):
        return (f"pulse(0 {spice_number(vdd)} {_seconds(start)} {_seconds(clock_ramp)} "
                f"{_seconds(clock_ramp)} {_seconds(pulse_width)} {_seconds(repeat)})")

    reg1 = _instance("Xreg1", spec, {spec.clock: "launch_clock", spec.data: "data_in", spec.output: "stage"})
    reg2 = _instance("Xreg2", spec, {spec.clock: "capture_clock", spec.data: "stage", spec.output: "data_out"})
    step = _seconds(MAX_STEP_NS)
    lines = [
        f"* bistable two-register path: {spec.name}, {corner.process} at {corner.temperature:g} C "
        f"and {vdd:g} V, period {period:.6g} ns",
        f'.lib "{kit.MODEL_LIBRARY}" {corner.process}',
        f'.include "{spec.netlist.resolve()}"',
        f".temp {spice_number(corner.temperature)}",
        ".option nomod noinit",
        "",
        "* supplies",
        f"Vvpwr vpwr 0 {spice_number(vdd)}",
        "Vvgnd vgnd 0 0",
        "",
        "* clocks",
        f"Vlaunch launch_clock 0 {pulse(launch_start, width, cycle)}",
        f"Vcapture capture_clock 0 {pulse(launch_start + period, width, cycle)}",
        "",
        "* data toggling every cycle",
        f"Vdata data_in 0 {pulse(data_start, cycle - clock_ramp, 2 * cycle)}",
        "",
        "* path",
        reg1,
        reg2,
        f"Cwire stage 0 {spice_number(wire_load * 1e-12)}",
        "",
        f".tran {step} {_seconds(stop)} 0 {step}",
        *measures,
        ".end",
        "",
    ]
    return PathDeck("\n".join(lines), tuple(launches), tuple(captures))


def _seconds(nanoseconds):
    return spice_number(nanoseconds * 1e-9)


def _instance(name, spec, pins):
    nets = []
    for port in spec.ports():
        if port in pins:
            nets.append(pins[port])
        elif port in SUPPLY_NETS:
            nets.append(SUPPLY_NETS[port])
        else:
            raise SimulationError(f"{spec.name} has a port {port} the path does not connect")
    return f"{name} {' '.join(nets)} {spec.name}"


def run_ngspice(text, names, folder, timeout=RUN_TIMEOUT):
    """Run one deck with `ngspice -b` in `folder` and return its measurements in V."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = folder / "path.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = [sta.find_tool("ngspice"), "-b", deck.name]
    try:
        run = subprocess.run(command, cwd=folder, env=environment, timeout=timeout,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish within {timeout} s") from None
    complaints = [line for line in run.stderr.splitlines() if line.strip()]
    if any("Timestep too small" in line for line in complaints):
        raise TimestepError("ngspice reported:\n" + "\n".join(complaints))
    if run.returncode != 0:
        raise SimulationError(f"ngspice exited with status {run.returncode}:\n"
                              + "\n".join(complaints or sta.output_tail(run.stdout).splitlines()))
    if complaints:
        raise SimulationError("ngspice reported:\n" + "\n".join(complaints))
    return read_measurements(run.stdout, names)


def read_measurements(output, names):
    """The `.meas` results of an ngspice batch run; every line of their block must read."""
    lines = output.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == "Measurements for Transient Analysis"]
    if len(starts) != 1:
        raise SimulationError(f"ngspice output holds {len(starts)} measurement blocks:\n{sta.output_tail(output)}")

    block = []
    for line in lines[starts[0] + 1:]:
        if line.strip():
            block.append(line)
        elif block:
            break

    values = {}
    for line in block:
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip().isidentifier():
            raise SimulationError(f"cannot read the ngspice measurement {line!r}")
        name = parts[0].strip().lower()
        try:
            value = float(parts[1])
        except ValueError:
            raise SimulationError(f"cannot read the ngspice measurement {line!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"ngspice measured {name} as {value}")
        if name in values:
            raise SimulationError(f"ngspice reported {name} twice")
        values[name] = value

    missing = sorted(set(names) - set(values))
    unexpected = sorted(set(values) - set(names))
    if missing or unexpected:
        raise SimulationError(f"ngspice measurements lack {missing} and add {unexpected}")
    return values


def ngspice_min_period(corner, clock_slew, wire_load=WIRE_LOAD, low=LOW_PERIOD, high=HIGH_PERIOD,
                       resolution=RESOLUTION, run_limit=RUN_LIMIT, timeout=RUN_TIMEOUT):
    """Shortest period, in ns, at which reg2 captures every value reg1 launches."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    clock_slew = sta.checked_slew(clock_slew, "clock slew")
    spec = cells.cell(CELL)
    header = kit.read_header(kit.HEADER_LIBERTY, spec.counterpart)
    clock_ramp = full_ramp(clock_slew, header)

    with tempfile.TemporaryDirectory(prefix="bistable-path-") as folder:
        def passes(period):
            failures = []
            for stretch in STRETCHES:
                deck = path_deck(corner, clock_ramp, period, wire_load, high, stretch, spec)
                try:
                    values = run_ngspice(deck.text, deck.names(), folder, timeout)
                except TimestepError as error:
                    failures.append(str(error))
                    continue
                return deck.captured(values, corner.vdd)
            raise SimulationError(f"every run at a period of {period} ns aborted:\n" + "\n".join(failures))

        return bisect_period(passes, low, high, resolution, run_limit)


# Liberty

@dataclass(frozen=True)
class EdgeTiming:
    """One launched edge of the path in the OpenSTA report, in ns."""

    clock_to_q: float
    arrival: float
    setup: float
    slack: float
    period: float

    @property
    def min_period(self):
        return self.period - self.slack


_REPORT_ROWS = {
    "clock clk (rise edge)": 2,
    "clock source latency": 2,
    "clk (in)": 4,
    f"reg1/CLK ({CELL})": 3,
    f"reg1/Q ({CELL})": 4,
    f"reg2/D ({CELL})": 3,
    "data arrival time": 1,
    f"reg2/CLK ({CELL})": 3,
    "clock reconvergence pessimism": 2,
    "library setup time": 2,
    "data required time": 1,
    "slack (MET)": 1,
    "slack (VIOLATED)": 1,
}

_REPORT_LINES = {
    "Startpoint: reg1 (rising edge-triggered flip-flop clocked by clk)",
    "Endpoint: reg2 (rising edge-triggered flip-flop clocked by clk)",
    "Path Group: clk",
    "Path Type: max",
    "Cap Slew Delay Time Description",
}


def worst_edge(periods):
    """The launched edge with the longer minimum period, and that period in ns; a tie goes to rise."""
    if sorted(periods) != sorted(EDGES):
        raise ValueError(f"need a minimum period for each of {', '.join(EDGES)}, not {periods!r}")
    for edge, period in periods.items():
        if not math.isfinite(period):
            raise ValueError(f"the minimum period of a launched {edge} is {period!r}")
    edge = max(EDGES, key=periods.get)
    return edge, periods[edge]


def liberty_min_period(liberty, clock_slew, wire_load=WIRE_LOAD, timeout=STA_TIMEOUT):
    """Period, in ns, at which OpenSTA puts the setup slack of reg2 at zero."""
    timings = liberty_path(liberty, clock_slew, wire_load, timeout)
    _, period = worst_edge({edge: timing.min_period for edge, timing in timings.items()})
    return period


def liberty_path(liberty, clock_slew, wire_load=WIRE_LOAD, timeout=STA_TIMEOUT):
    """OpenSTA's timing of the path for a rising and a falling launched value."""
    liberty = sta.existing_file(liberty, "Liberty file")
    for path, what in ((MIN_PERIOD_SCRIPT, "OpenSTA script"), (MIN_PERIOD_NETLIST, "netlist")):
        sta.existing_file(path, what)
    clock_slew = sta.checked_slew(clock_slew, "clock slew")
    wire_load = float(wire_load)
    if not math.isfinite(wire_load) or wire_load < 0:
        raise ValueError(f"wire load must be a finite, non-negative capacitance in pF, not {wire_load}")
    pin = read_library(liberty).group("cell", CELL).group("pin", "D").attributes
    try:
        capacitance = {edge: float(pin.get(f"{edge}_capacitance", pin["capacitance"])) for edge in EDGES}
    except KeyError:
        raise sta.ToolError(f"{liberty} gives no capacitance for pin D of {CELL}") from None

    environment = dict(os.environ, LIBERTY=str(liberty), CLOCK_SLEW=repr(clock_slew),
                       WIRE_LOAD=repr(wire_load), PERIOD=repr(STA_PERIOD))
    command = [sta.find_tool("sta"), "-no_init", "-no_splash", "-exit", str(MIN_PERIOD_SCRIPT)]
    output = sta.run_tool(command, environment, timeout, "OpenSTA")
    loads = {edge: wire_load + capacitance[edge] for edge in EDGES}
    return read_path_report(output, clock_slew, loads, STA_PERIOD)


def read_path_report(output, clock_slew, loads, period):
    """EdgeTiming for each launched edge; raises on any line it cannot place."""
    sections = {}
    current = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "launched" and words[1] in EDGES:
            if words[1] in sections:
                raise sta.ToolError(f"OpenSTA reported the launched {words[1]} twice")
            current = sections[words[1]] = []
            continue
        if not words or set(line.strip()) == {"-"} or " ".join(words) in _REPORT_LINES:
            continue
        if current is None:
            raise sta.ToolError(f"unexpected OpenSTA output {line!r}")
        current.append(_report_row(line))

    missing = sorted(set(EDGES) - set(sections))
    if missing:
        raise sta.ToolError(f"OpenSTA output lacks the paths for a launched {', '.join(missing)}:\n{sta.output_tail(output)}")
    return {edge: _edge_timing(edge, rows, clock_slew, loads[edge], period) for edge, rows in sections.items()}


def _report_row(line):
    words = line.split()
    numbers = []
    while words and _is_number(words[0]):
        numbers.append(float(words.pop(0)))
    edge = words.pop(0) if words and words[0] in EDGES.values() else None
    description = " ".join(words)
    if description not in _REPORT_ROWS:
        raise sta.ToolError(f"unexpected OpenSTA report line {line!r}")
    if len(numbers) != _REPORT_ROWS[description]:
        raise sta.ToolError(f"OpenSTA report line {line!r} holds {len(numbers)} numbers, "
                            f"not {_REPORT_ROWS[description]}")
    return description, edge, numbers


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def _edge_timing(edge, rows, clock_slew, load, period):
    where = f"path of a launched {edge}"

    def found(description, count=1):
        matches = [(row_edge, numbers) for row_description, row_edge, numbers in rows
                   if row_description == description]
        if len(matches) != count:
            raise sta.ToolError(f"the {where} holds {len(matches)} '{description}' lines, not {count}")
        return matches

    def close(value, expected, what):
        if abs(value - expected) > REPORT_TOLERANCE:
            raise sta.ToolError(f"the {where} has {what} {value}, not {expected}")

    # clock edges and slews
    (_, launch), (_, capture) = found("clock clk (rise edge)", 2)
    found("clock source latency", 2)
    found("clock reconvergence pessimism")
    close(launch[1], 0.0, "a launch edge at")
    close(capture[1], period, "a capture edge at")
    for _, numbers in found("clk (in)", 2):
        close(numbers[1], clock_slew, "a clock slew at clk of")
    for pin in ("reg1/CLK", "reg2/CLK"):
        ((pin_edge, numbers),) = found(f"{pin} ({CELL})")
        if pin_edge != "^":
            raise sta.ToolError(f"the {where} has no rising clock at {pin}")
        close(numbers[0], clock_slew, f"a clock slew at {pin} of")

    # data
    ((output_edge, output),) = found(f"reg1/Q ({CELL})")
    ((data_edge, _),) = found(f"reg2/D ({CELL})")
    if output_edge != EDGES[edge] or data_edge != EDGES[edge]:
        raise sta.ToolError(f"the {where} has reg1/Q {output_edge} and reg2/D {data_edge}")
    close(output[0], load, "a load at reg1/Q of")
    (_, (arrival,)), (_, (negated_arrival,)) = found("data arrival time", 2)
    close(negated_arrival, -arrival, "a summary arrival of")

    # required time and slack
    ((_, (setup_delay, required_at_setup)),) = found("library setup time")
    (_, (required,)), (_, (summary_required,)) = found("data required time", 2)
    close(summary_required, required, "a summary required time of")
    close(required_at_setup, required, "a required time after setup of")
    slacks = [numbers for description, _, numbers in rows if description.startswith("slack ")]
    if len(slacks) != 1:
        raise sta.ToolError(f"the {where} holds {len(slacks)} slack lines")
    slack = slacks[0][0]
    if abs(slack - (required - arrival)) > 3 * REPORT_TOLERANCE:
        raise sta.ToolError(f"the {where} has a slack of {slack}, not {required} - {arrival} ns")

    # OpenSTA subtracts the setup time from the required time and prints it negated.
    return EdgeTiming(clock_to_q=output[2], arrival=arrival, setup=-setup_delay, slack=slack, period=capture[1])
