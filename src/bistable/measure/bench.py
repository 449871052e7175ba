"""Testbench circuits, stimuli and the scalar results of one transient run."""

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from bistable import kit
from bistable.measure import waveform

DECKS = Path(__file__).resolve().parents[1] / "decks"
MEASURE_SOURCE = Path(__file__).resolve().parent
ENGINE_SOURCE = MEASURE_SOURCE.parent / "spice" / "engine.py"

# The time step is bounded by tmax. Against a 1 ps step, 10 ps moves clock-to-Q
# by well under 0.5 ps, and 20 ps by over 1 ps.
MAX_STEP_NS = 0.01

SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# ngspice keeps one maximum step for a whole run, so a run that needs a fine step over
# a few edges only gets it from breakpoints instead. A pulse of zero amplitude on the
# ground source sets them (a PULSE corner every spacing, NP periods long) and leaves VGND
# at exactly 0 V. Every other run sets that pulse after its stop, where it sets none.
PACER = "vvgnd"
PACER_CORNERS = 3


class StimulusError(RuntimeError):
    pass


def check_thresholds(header):
    """The testbench places ramps by their midpoints and reads one set of thresholds for both edges."""
    for kind in ("input_threshold_pct", "output_threshold_pct"):
        for direction in ("rise", "fall"):
            if getattr(header, f"{kind}_{direction}") != 50.0:
                raise StimulusError(f"header {kind}_{direction} is not 50; edges are placed by their midpoints")
    for kind in ("slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if getattr(header, f"{kind}_rise") != getattr(header, f"{kind}_fall"):
            raise StimulusError(f"header {kind} differs between rise and fall")


def full_ramp(slew, header):
    """Time of a straight full-swing ramp whose thresholded slew is `slew`."""
    share = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0
    return slew * header.slew_derate / share


@dataclass(frozen=True)
class Stimulus:
    """Everything one run sets: supply, load, every source and the window."""

    vdd: float
    load: float
    waves: tuple
    stop: float
    measure: tuple
    step: float = MAX_STEP_NS
    fine: tuple = ()

    def __post_init__(self):
        waves = tuple((name, tuple((float(time), float(level)) for time, level in points))
                      for name, points in self.waves)
        object.__setattr__(self, "waves", waves)
        for name in ("vdd", "load", "stop", "step"):
            object.__setattr__(self, name, float(getattr(self, name)))
        measure = tuple((key, float(value) if isinstance(value, (int, float)) and not isinstance(value, bool)
                         else value) for key, value in self.measure)
        object.__setattr__(self, "measure", measure)
        fine = tuple(float(value) for value in self.fine)
        if fine and (len(fine) != 3 or not all(math.isfinite(value) for value in fine)
                     or not 0 <= fine[0] < fine[1] or not fine[2] > 0):
            raise StimulusError(f"a fine window is a start, a stop and a positive spacing in ns, not {self.fine!r}")
        object.__setattr__(self, "fine", fine)

    def parameters(self):
        return {
            "vdd": self.vdd, "load": self.load,
            "waves": {name: [list(point) for point in points] for name, points in self.waves},
            "stop": self.stop, "step": self.step, "fine": list(self.fine), "measure": dict(self.measure),
        }


def input_nets(spec):
    return [port for port in spec.ports() if port not in SUPPLY_NETS and port != spec.output]


def circuit_text(spec, corner):
    ports = spec.ports()
    instance = " ".join(SUPPLY_NETS.get(port, port.lower()) for port in ports)
    sources = "\n".join(f"V{net.lower()} {net.lower()} 0 pwl(0 0 1n 0)" for net in input_nets(spec))
    template = Template((DECKS / "sequential.sp").read_text())
    return template.substitute(
        cell=spec.name, process=corner.process, temperature=corner.temperature,
        model_library=kit.MODEL_LIBRARY, netlist=spec.netlist.resolve(), sources=sources,
        instance_ports=instance, subckt=spec.name, output_net=spec.output.lower())


def _hash_files(paths):
    digest = hashlib.sha256()
    for path in sorted(paths):
        digest.update(str(path.name).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def models_hash():
    folder = Path(kit.MODEL_LIBRARY).parent
    files = list(folder.rglob("*.spice"))
    if not files:
        raise kit.KitError(f"no sky130 model files under {folder}; set PDK_ROOT to the folder that holds sky130A")
    return _hash_files(files)


def netlist_hash(spec):
    """Hash of the netlist's bytes, so an edited netlist misses the cache under an unchanged path."""
    try:
        return hashlib.sha256(spec.netlist.read_bytes()).hexdigest()
    except OSError as error:
        raise StimulusError(f"cannot read the netlist of {spec.name}, {spec.netlist}: {error.strerror}") from None


def measure_hash(settings):
    """Hash of our measurement and engine code and of the settings, so a change there misses the cache."""
    digest = hashlib.sha256(_hash_files(MEASURE_SOURCE.glob("*.py")).encode())
    digest.update(_hash_files([ENGINE_SOURCE]).encode())
    digest.update(json.dumps(settings, sort_keys=True).encode())
    return digest.hexdigest()


def header_settings(header):
    """The header's thresholds and derate, which place the ramps and read the crossings."""
    names = [name for name in vars(header) if "threshold" in name] + ["slew_derate"]
    return {name: getattr(header, name) for name in sorted(names)}


def run_key(circuit, netlist, stimulus, analysis, engine, models, measure):
    payload = json.dumps({
        "circuit": hashlib.sha256(circuit.encode()).hexdigest(), "netlist": netlist,
        "parameters": stimulus.parameters(), "analysis": analysis,
        "ngspice": engine, "models": models, "measure": measure,
    }, sort_keys=True)
    return hashlib.sha256(payload.encode()).hexdigest()


def analysis_line(stimulus):
    step, stop = spice_number(stimulus.step * 1e-9), spice_number(stimulus.stop * 1e-9)
    return f"tran {step} {stop} 0 {step}"


def spice_number(value):
    """A plain number for an ngspice command, which reads anything else silently as zero."""
    number = float(value)
    if not math.isfinite(number):
        raise StimulusError(f"non-finite value {value!r} in a stimulus")
    return format(number, ".12g")


def apply(session, spec, stimulus):
    """Set every source of the circuit, so nothing carries over from the run before."""
    waves = dict(stimulus.waves)
    expected = set(input_nets(spec))
    if set(waves) != expected:
        raise StimulusError(f"stimulus sets {sorted(waves)}, the circuit has {sorted(expected)}")
    session.command(f"alter vvpwr dc = {spice_number(stimulus.vdd)}")
    session.command(f"alter cload = {spice_number(stimulus.load * 1e-12)}")
    for net in sorted(waves):
        points = waves[net]
        times = [point[0] for point in points]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise StimulusError(f"source {net} has non-increasing times {times}")
        flat = " ".join(f"{spice_number(time * 1e-9)} {spice_number(level)}" for time, level in points)
        session.command(f"alter @v{net.lower()}[pwl] = [ {flat} ]")
    session.command(f"alter @{PACER}[pulse] = [ {' '.join(spice_number(value) for value in pacer_pulse(stimulus))} ]")


def pacer_pulse(stimulus):
    """PULSE values of the pacer: a corner every spacing over the fine window, or one corner after the stop."""
    if stimulus.fine:
        start, stop, spacing = stimulus.fine
        periods = math.ceil((stop - start) / (PACER_CORNERS * spacing))
    else:
        start, spacing, periods = stimulus.stop + 1.0, 0.001, 1
    times = [start] + [spacing] * PACER_CORNERS + [PACER_CORNERS * spacing]
    return [0.0, 0.0] + [time * 1e-9 for time in times] + [periods]


class Bench:
    """Runs stimuli for one cell and corner, through the cache rows it was given.

    A bench without a session can only answer from its rows. Its keys then need the
    simulator's identity (`engine`, as Session.identity gives it) from the caller.
    """

    def __init__(self, spec, corner, header, session=None, rows=None, settings=None, engine=None):
        check_thresholds(header)
        self.spec = spec
        self.corner = corner
        self.header = header
        self.session = session
        self.rows = dict(rows or {})
        self.new_rows = {}
        self.settings = dict(settings or {})
        self.circuit = circuit_text(spec, corner)
        self.netlist = netlist_hash(spec)
        self.engine = session.identity() if session is not None else engine
        self.models = models_hash()
        self.measure = measure_hash({**self.settings, "header": header_settings(header)})
        self.simulated = 0
        self.cached = 0

    def key_prefix(self):
        """Identifies the circuit and netlist, under which the cache groups its runs."""
        return hashlib.sha256((self.circuit + self.netlist).encode()).hexdigest()

    def take_rows(self):
        """Rows simulated since the last call, for the cache."""
        rows, self.new_rows = self.new_rows, {}
        return rows

    def key(self, stimulus):
        if self.engine is None:
            raise StimulusError("a bench without a session needs the simulator's identity to key its runs")
        return run_key(self.circuit, self.netlist, stimulus, analysis_line(stimulus), self.engine, self.models,
                       self.measure)

    def run(self, stimulus):
        key = self.key(stimulus)
        if key in self.rows:
            self.cached += 1
            return self.rows[key]
        if self.session is None:
            raise StimulusError("run not in the cache and no ngspice session to simulate it")
        apply(self.session, self.spec, stimulus)
        names = ["time", f"v({self.spec.output.lower()})"] + [f"v({net.lower()})" for net in input_nets(self.spec)]
        current = dict(stimulus.measure).get("current")
        if current:
            names.append(f"v{current.lower()}#branch")
        vectors = self.session.transient(analysis_line(stimulus), names)
        result = measure(vectors, self.spec, stimulus, self.header)
        self.simulated += 1
        self.rows[key] = result
        self.new_rows[key] = result
        return result


def measure(vectors, spec, stimulus, header):
    settings = dict(stimulus.measure)
    kind = settings["kind"]
    if kind == "capture":
        return measure_capture(vectors, spec, stimulus, header, settings)
    if kind == "charge":
        return measure_charge(vectors, spec, settings)
    raise StimulusError(f"unknown measurement {kind}")


def measure_capture(vectors, spec, stimulus, header, settings):
    """Clock-to-Q of the capturing edge, the level Q settles to, and Q's furthest swing from its primed level
    after the ready time."""
    time = vectors["time"] * 1e9
    clock = vectors[f"v({settings.get('related', spec.clock).lower()})"]
    output = vectors[f"v({spec.output.lower()})"]
    vdd = stimulus.vdd
    edge = settings["clock_edge"]
    middle = header.input_threshold_pct_rise / 100.0 * vdd
    clock_time = capture_edge(time, clock, middle, edge, settings["ready"])
    q_start = float(np.interp(settings["ready"], time, output))
    q_final = float(output[-1])
    direction = "rise" if settings["expected"] > vdd / 2 else "fall"
    after_ready = output[time >= settings["ready"]]
    excursion = float(np.max(np.abs(after_ready - settings["primed"]))) if len(after_ready) else None
    result = {"q_start": q_start, "q_final": q_final, "clock_time": clock_time,
              "clock_to_q": None, "transition": None, "ready_levels": ready_levels(vectors, time, settings),
              "q_excursion": excursion}
    if clock_time is None:
        return result
    q_middle = header.output_threshold_pct_rise / 100.0 * vdd
    q_time = waveform.last_crossing(time, output, q_middle, direction, after=clock_time)
    if q_time is not None:
        result["clock_to_q"] = q_time - clock_time
        low = header.slew_lower_threshold_pct_rise / 100.0 * vdd
        high = header.slew_upper_threshold_pct_rise / 100.0 * vdd
        result["transition"] = waveform.transition_time(time, output, low, high, direction, after=clock_time)
    return result


def capture_edge(time, clock, middle, edge, ready):
    """The 50% crossing of the capturing clock edge, the first one after priming."""
    return waveform.first_crossing(time, clock, middle, edge, after=ready)


def ready_levels(vectors, time, settings):
    """Every input the stimulus names, at its ready time."""
    return {pin: float(np.interp(settings["ready"], time, vectors[f"v({pin.lower()})"]))
            for pin, _ in settings.get("levels", ())}


def measure_charge(vectors, spec, settings):
    """The charge drawn from one source, and Q and the inputs at the ready time."""
    time = vectors["time"] * 1e9
    current = vectors[f"v{settings['current'].lower()}#branch"]
    charge = waveform.integrate(time, current, settings["start"], settings["stop"]) * 1e-9
    output = vectors[f"v({spec.output.lower()})"]
    return {"charge": charge, "q_start": float(np.interp(settings["ready"], time, output)),
            "ready_levels": ready_levels(vectors, time, settings)}
