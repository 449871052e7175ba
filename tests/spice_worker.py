"""Simulation jobs that tests run in spawned processes, one ngspice session each."""

import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from bistable import cells, kit, plan
from bistable.measure.bench import Bench, StimulusError, analysis_line, apply, circuit_text, spice_number
from bistable.measure.constraint import RELAXED_SETTLE, ConstraintSearch
from bistable.measure import clock_to_q, layout
from bistable.measure.layout import Capture, capture_stimulus
from bistable.spice.engine import Session, SpiceError

CELL = "bistable__dff_1"
CORNER = "tt_025C_1v80"
LOAD = 0.05
SLEW = 0.1224745


def job_pool(workers=3):
    """A pool of spawned processes, one ngspice session each, for a test module's runs."""
    return ProcessPoolExecutor(max_workers=min(workers, os.cpu_count() or 1), mp_context=get_context("spawn"),
                               max_tasks_per_child=1)


def open_bench(folder, corner_name=CORNER, cell_name=CELL):
    spec = cells.cell(cell_name)
    header = kit.read_header(kit.HEADER_LIBERTY, spec.counterpart)
    corner = kit.corner(corner_name)
    session = Session(folder)
    deck = Path(folder) / "testbench.sp"
    deck.write_text(circuit_text(spec, corner))
    session.source(deck)
    return Bench(spec, corner, header, session), header


def session_job(folder, tasks, cell_name=CELL):
    """Run the tasks in order on one bench and return one result a task."""
    bench, header = open_bench(folder, cell_name=cell_name)
    return [perform(bench, header, *task) for task in tasks]


def perform(bench, header, kind, *arguments):
    if kind == "relaxed":
        return relaxed_capture(bench, header, *arguments)
    if kind in ("setup", "hold"):
        return constraint_search(bench, header, kind, *arguments)
    if kind == "ready_margin":
        return ready_margin(bench, header, *arguments)
    if kind == "unknown_source":
        return unknown_source(bench)
    if kind == "missing_source":
        return missing_source(bench, header)
    if kind == "clear":
        return clock_to_q.clear_to_q(bench, header, bench.spec.reset, *arguments)
    if kind == "delay":
        return clock_to_q.clock_to_q(bench, header, *arguments)
    raise ValueError(f"unknown task {kind}")


def relaxed_capture(bench, header, vdd, step, load=LOAD, clock_slew=SLEW, data_slew=SLEW):
    # The bench answers a repeated stimulus from its rows, so clear them to make
    # ngspice run it again.
    bench.rows.clear()
    simulated = bench.simulated
    capture = Capture("setup", "rise", clock_slew, data_slew, load, vdd)
    stimulus = capture_stimulus(capture, capture.relaxed_offset(header), header, RELAXED_SETTLE, step=step)
    result = dict(bench.run(stimulus))
    if bench.simulated != simulated + 1:
        raise RuntimeError("the relaxed capture did not reach ngspice")
    return result


def constraint_search(bench, header, check, data_edge, clock_slew, data_slew, vdd, load=LOAD):
    """Pass-fail, keyed by the check's name, then pushout with the pass-fail value as its guess."""
    capture = Capture(check, data_edge, clock_slew, data_slew, load, vdd)
    search = ConstraintSearch(bench, capture, header, header.degrade_pct)
    search.measure_relaxed()
    pass_fail = search.pass_fail()
    runs = search.runs
    pushout = search.pushout(pass_fail)
    return {check: pass_fail, "pushout": pushout, "runs": runs, "pushout_runs": search.runs - runs,
            "relaxed_clock_to_q": search.relaxed.clock_to_q}


def delay_capture(spec, clock_slew, load, vdd, output_edge):
    """The clock-to-Q capture of the cell's first data-path state, as characterise measures it."""
    pin, side = plan.delay_states(spec)[0]
    options = plan.capture_options(spec, pin, side, "setup", output_edge)
    return Capture("setup", output_edge, clock_slew, clock_to_q.DATA_SLEW, load, vdd, options["side"], options["pin"],
                   "positive", options["prime"])


def whole_window_delay(bench, header, capture, step):
    """Clock-to-Q and transition with one fine step over the whole window and no breakpoints."""
    output_edge, clock_slew, load, vdd = capture.data_edge, capture.clock_slew, capture.load, capture.vdd
    offset = capture.relaxed_offset(header)
    return clock_to_q.settled_delay(
        bench, lambda settle: capture_stimulus(capture, offset, header, settle, step=step), capture.primed,
        capture.expected, f"{output_edge} delay at {clock_slew} ns, {load} pF", load, vdd, capture.ready_levels())


def delay_pairs(folder, cases, cell_name=CELL):
    """Each case's paced clock-to-Q beside the whole-window one, the processor time of each kind of run, and
    the paced window's stop against the clock's 50% point."""
    bench, header = open_bench(folder, cell_name=cell_name)
    found = []
    for clock_slew, load, vdd, output_edge, step in cases:
        capture = delay_capture(bench.spec, clock_slew, load, vdd, output_edge)
        stimulus = clock_to_q.paced(capture_stimulus(capture, capture.relaxed_offset(header), header, 1.0), "CLK")
        (start, _), (end, _) = dict(stimulus.waves)["CLK"][-2:]
        pair = {"window_after_clock": stimulus.fine[1] - (start + end) / 2}
        for name, run in (("paced", lambda: clock_to_q.clock_to_q(bench, header, clock_slew, load, vdd, output_edge,
                                                                  capture.side, capture.pin, capture.prime)),
                          ("whole", lambda: whole_window_delay(bench, header, capture, step))):
            runs, start = bench.simulated, time.process_time()
            pair[name] = run()
            pair[f"{name}_seconds"] = (time.process_time() - start) / max(1, bench.simulated - runs)
        found.append(pair)
    return found


def unpaced_vectors(folder):
    """Q of one search run with the deck's plain DC ground source, with the pacer set after the stop, and
    again after a paced clock-to-Q run in the same session."""
    bench, header = open_bench(folder)
    capture = Capture("setup", "rise", SLEW, SLEW, 0.005, kit.corner(CORNER).vdd)
    stimulus = capture_stimulus(capture, capture.relaxed_offset(header) / 8, header, RELAXED_SETTLE)
    names = ["time", "v(q)"]
    session = bench.session

    # the first run of the session sets every input source but leaves Vvgnd as the deck has it
    plain = stimulus.parameters()["waves"]
    session.command(f"alter vvpwr dc = {spice_number(stimulus.vdd)}")
    session.command(f"alter cload = {spice_number(stimulus.load * 1e-12)}")
    for net, points in sorted(plain.items()):
        flat = " ".join(f"{spice_number(time * 1e-9)} {spice_number(level)}" for time, level in points)
        session.command(f"alter @v{net.lower()}[pwl] = [ {flat} ]")
    found = {"plain": session.transient(analysis_line(stimulus), names)}

    apply(session, bench.spec, stimulus)
    found["unpaced"] = session.transient(analysis_line(stimulus), names)
    clock_to_q.clock_to_q(bench, header, SLEW, 0.009, capture.vdd, "rise")
    apply(session, bench.spec, stimulus)
    found["after_paced"] = session.transient(analysis_line(stimulus), names)
    return found


def ready_margin(bench, header, output_edge, vdd, load, clock_slew, extra=30.0):
    """Clock-to-Q with the usual ready time and with `extra` ns more for Q to settle."""
    normal = clock_to_q.clock_to_q(bench, header, clock_slew, load, vdd, output_edge)
    layout.READY += extra
    try:
        late = clock_to_q.clock_to_q(bench, header, clock_slew, load, vdd, output_edge)
    finally:
        layout.READY -= extra
    return {"normal": normal, "late": late}


def unknown_source(bench):
    try:
        bench.session.command("alter vnothere dc = 1")
    except SpiceError as error:
        return error
    return None


def missing_source(bench, header):
    capture = Capture("setup", "rise", SLEW, SLEW, LOAD, kit.corner(CORNER).vdd)
    stimulus = capture_stimulus(capture, capture.relaxed_offset(header), header, RELAXED_SETTLE)
    clock_only = replace(stimulus, waves=stimulus.waves[:1])
    try:
        bench.run(clock_only)
    except StimulusError as error:
        return error
    return None


def side_search(folder, cell_name, pin, side, check, edge, clock_slew, data_slew, load):
    """Pass-fail and pushout of one entry of `pin` in one side state, at 1.80 V; a capture that keeps Q has
    its glitch-rule pass-fail only, and the outcome of every run."""
    bench, header = open_bench(folder, cell_name=cell_name)
    vdd = kit.corner(CORNER).vdd
    capture = Capture(check, edge, clock_slew, data_slew, load, vdd,
                      **plan.capture_options(bench.spec, pin, side, check, edge))
    search = ConstraintSearch(bench, capture, header, header.degrade_pct)
    search.measure_relaxed()
    pass_fail = search.pass_fail()
    pushout = None if capture.keeps_q else search.pushout(pass_fail)
    outcomes = sorted((outcome.offset, outcome.captured) for outcome in search.outcomes.values())
    return {"pass_fail": pass_fail, "pushout": pushout, "relaxed": search.relaxed.clock_to_q,
            "keeps_q": capture.keeps_q, "outcomes": outcomes}


def primed_from_nodeset(folder, cell_name, level, cases, nodes):
    """Q and the latch nodes at the ready time of each case, from a deck whose operating point is
    nudged towards `level` on every latch node."""
    spec = cells.cell(cell_name)
    header = kit.read_header(kit.HEADER_LIBERTY, spec.counterpart)
    corner = kit.corner(CORNER)
    nodeset = " ".join(f"v(xdut.{node})={(level if not node.endswith('_b') else 1 - level) * corner.vdd:g}"
                       for node in nodes)
    text = circuit_text(spec, corner).replace("\n.end", f"\n.nodeset {nodeset}\n.end")
    session = Session(folder)
    deck = Path(folder) / "testbench.sp"
    deck.write_text(text)
    session.source(deck)
    bench = Bench(spec, corner, header, session)
    found = []
    for pin, side, check, edge in cases:
        capture = Capture(check, edge, SLEW, SLEW, 0.005, corner.vdd,
                          **plan.capture_options(spec, pin, side, check, edge))
        stimulus = capture_stimulus(capture, capture.relaxed_offset(header), header, RELAXED_SETTLE)
        apply(session, spec, stimulus)
        names = ["time", "v(q)"] + [f"v(xdut.{node})" for node in nodes]
        vectors = session.transient(analysis_line(stimulus), names)
        ready = dict(stimulus.measure)["ready"]
        time = vectors["time"] * 1e9
        levels = {name: float(np.interp(ready, time, vectors[name])) for name in names[1:]}
        levels["start"] = float(vectors["v(q)"][0])
        found.append({"levels": levels, "primed": capture.primed, "result": bench.run(stimulus)})
    return found


def device_job(folder, deck_text, analysis, vectors):
    """Source a deck of our own and return the named vectors of one analysis."""
    session = Session(folder)
    deck = Path(folder) / "devices.sp"
    deck.write_text(deck_text)
    session.source(deck)
    return session.transient(analysis, vectors)


def enable_hold_with_data_first(folder, cell_name, clock_slew, data_slew, side_d, load=0.005):
    """DE hold with rising DE at 1.80 V, searched on runs that prime Q through D with DE = 1, set D to its side
    level while DE is still 1 and CLK is low, and only then take DE low, as the sign-off command's deck does."""
    bench, header = open_bench(folder, cell_name=cell_name)
    vdd = kit.corner(CORNER).vdd
    clock_ramp, data_ramp = layout.full_ramp(clock_slew, header), layout.full_ramp(data_slew, header)
    fast = layout.full_ramp(layout.FAST_SLEW, header)
    stored, clock_middle = 1 - side_d, 10.9

    def kept(offset):
        clock = ((0.0, 0.0), (1.96, 0.0), (1.96 + fast, vdd), (3.96, vdd), (3.96 + fast, 0.0),
                 (clock_middle - clock_ramp / 2, 0.0), (clock_middle + clock_ramp / 2, vdd), (14.0, vdd))
        data = ((0.0, stored * vdd), (5.96, stored * vdd), (5.96 + fast, side_d * vdd), (14.0, side_d * vdd))
        enable = ((0.0, vdd), (7.96, vdd), (7.96 + fast, 0.0), (clock_middle + offset - data_ramp / 2, 0.0),
                  (clock_middle + offset + data_ramp / 2, vdd), (14.0, vdd))
        stimulus = layout.Stimulus(
            vdd=vdd, load=load, waves=(("CLK", clock), ("D", data), ("DE", enable)),
            stop=clock_middle + clock_ramp / 2 + 2.65,
            measure=(("kind", "capture"), ("clock_edge", "rise"), ("expected", stored * vdd),
                     ("primed", stored * vdd), ("ready", 9.0),
                     ("levels", (("CLK", 0.0), ("D", side_d * vdd), ("DE", 0.0)))))
        return bench.run(stimulus)["q_excursion"] <= 0.1 * vdd

    failing, passing = -0.4, 0.3
    if kept(failing) or not kept(passing):
        raise AssertionError("the D-first DE hold runs do not bracket between -0.4 and 0.3 ns")
    while passing - failing > 0.00025:
        middle = (failing + passing) / 2
        if kept(middle):
            passing = middle
        else:
            failing = middle
    return passing
