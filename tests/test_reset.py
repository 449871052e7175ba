"""Asynchronous reset of the dffr cells, and drive 2 against drive 1."""

import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from multiprocessing import get_context

import numpy as np
import pytest

import spice_worker
from bistable import cells, kit
from bistable.spice.engine import SpiceError

JOB_SECONDS = 240
STEP = 0.01
SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# reset runs
RESET_EDGE = 0.1
RESET_LOAD = 0.05
MARGIN = 0.1
WINDOW = 16.0
RESET_RUNS = [("bistable__dffr_1", "tt_025C_1v80"), ("bistable__dffr_2", "tt_025C_1v80"),
              ("bistable__dffr_1", "tt_025C_1v40")]
RESET_CASES = [(0, "high"), (1, "high"), (0, "low"), (1, "low")]
RESET_VECTORS = ["time", "v(q)", "v(xdut.master)", "v(xdut.master_b)", "v(xdut.slave)", "v(xdut.slave_b)"]

# drive run, on the kit's slew index and the top of its dfxtp_1 load axis
CLOCK_SLEW = 0.1224745
SLEW_SHARE = 0.6
HEAVY_LOAD = 0.1748757
DRIVE_CORNER = "tt_025C_1v80"
DRIVE_PAIRS = [("bistable__dff_1", "bistable__dff_2"), ("bistable__dffr_1", "bistable__dffr_2")]
DRIVE_CLOCK = [(2.0, 1), (5.0, 0), (8.0, 1), (11.0, 0), (14.0, 1)]
DRIVE_DATA = [(6.5, 1), (12.5, 0)]
DRIVE_EDGES = {"rise": 8.0, "fall": 14.0}
DRIVE_STOP = 18.0

# Two ideal inverters with a step transfer and no delay leave ngspice no operating
# point to start from, so its transient stops with "timestep too small".
IDEAL_LATCH = """* ideal latch without a solution
B1 y 0 V = v(x) > 0.5 ? 0 : 1
B2 x 0 V = v(y) > 0.5 ? 0 : 1
R1 x 0 1k
.end
"""


def pwl(changes, vdd, ramp, initial=0):
    """PWL text of a logic level that ramps to each new level with its midpoint on time."""
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        points += [(time - ramp / 2, level), (time + ramp / 2, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.9g}n {level * vdd:.9g}" for time, level in points) + ")"


def instance(name, spec, nets):
    """Instance line in the subcircuit's own port order; a port we do not connect fails."""
    ports = spec.ports()
    loose = [port for port in ports if port not in SUPPLY and port not in nets]
    assert not loose, f"{spec.name}: no net for ports {loose}"
    return " ".join([name] + [SUPPLY[port] if port in SUPPLY else nets[port] for port in ports] + [spec.name])


def deck_head(title, corner, specs):
    return ([f"* {title}", f'.lib "{kit.MODEL_LIBRARY}" {corner.process}', f".temp {corner.temperature}",
             ".option nomod noinit"]
            + [f'.include "{spec.netlist.resolve()}"' for spec in specs]
            + [f"Vvpwr vpwr 0 {corner.vdd}"])


def transient(stop):
    return f"tran {STEP}n {stop}n 0 {STEP}n"


# reset runs

def reset_schedule(index, stored, level):
    """Clock, data and reset changes of one case, and the times we probe it at, in ns."""
    start = index * WINDOW

    # With CLK held high, CLK falls while RESET_B is still low, so that every case
    # releases reset with CLK low and then stores 1 on a rising edge.
    clock_fall = start + 5.0 if level == "low" else start + 10.0
    clock = [(start + 1.0, 0), (start + 3.0, 1), (clock_fall, 0), (start + 13.0, 1)]
    data = [(start + 2.0, stored), (start + 11.5, 1)]
    reset_b = [(start + 6.5, 0), (start + 11.0, 1)]
    probes = {"stored": start + 6.0, "reset": start + 9.5, "released": start + 12.5, "restored": start + 15.5}
    return clock, data, reset_b, probes


def reset_deck(spec, corner_name):
    """The four cases one after another in one transient, each storing its own value first.

    A deck costs some ten seconds of model parsing, so we chain the cases rather than
    give each its own deck.
    """
    corner = kit.corner(corner_name)
    clock, data, reset_b = [], [], []
    for index, (stored, level) in enumerate(RESET_CASES):
        case_clock, case_data, case_reset, _ = reset_schedule(index, stored, level)
        clock += case_clock
        data += case_data
        reset_b += case_reset

    lines = deck_head(f"reset of {spec.name} at {corner.vdd:.2f} V", corner, [spec])
    lines += [f"Vclk clk 0 {pwl(clock, corner.vdd, RESET_EDGE)}",
              f"Vd d 0 {pwl(data, corner.vdd, RESET_EDGE)}",
              f"Vreset_b reset_b 0 {pwl(reset_b, corner.vdd, RESET_EDGE, initial=1)}",
              instance("Xdut", spec, {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q"}),
              f"Cload q 0 {RESET_LOAD}p", ".end"]
    return "\n".join(lines) + "\n"


# drive run

def drive_deck():
    corner = kit.corner(DRIVE_CORNER)
    specs = [cells.cell(name) for pair in DRIVE_PAIRS for name in pair]
    ramp = CLOCK_SLEW / SLEW_SHARE
    lines = deck_head(f"clock-to-Q at {HEAVY_LOAD} pF", corner, specs)
    lines += [f"Vclk clk 0 {pwl(DRIVE_CLOCK, corner.vdd, ramp)}", f"Vd d 0 {pwl(DRIVE_DATA, corner.vdd, ramp)}"]

    # RESET_B of the dffr cells sits on the supply
    for spec in specs:
        output = output_net(spec.name)
        lines += [instance(f"X{short(spec.name)}", spec, {"CLK": "clk", "D": "d", "RESET_B": "vpwr", "Q": output}),
                  f"Cload_{short(spec.name)} {output} 0 {HEAVY_LOAD}p"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def short(name):
    return name.removeprefix("bistable__")


def output_net(name):
    return f"q_{short(name)}"


def crossing(time, values, level, after, rising):
    """First time after `after` that values cross level in the given direction, interpolated."""
    above = values >= level
    for index in np.flatnonzero(time > after):
        if index and above[index] == rising and above[index - 1] != rising:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} ns")


def clock_to_q(vectors, name, edge):
    vdd = kit.corner(DRIVE_CORNER).vdd
    time = vectors["time"] * 1e9
    clock, output = vectors["v(clk)"], vectors[f"v({output_net(name)})"]
    before = DRIVE_EDGES[edge] - 0.5
    settled = float(np.interp(before, time, output))
    start_level = 0.0 if edge == "rise" else vdd
    assert abs(settled - start_level) < MARGIN * vdd, f"{name}: Q at {settled:.3f} V before the {edge} edge"
    clock_time = crossing(time, clock, vdd / 2, before, True)
    return crossing(time, output, vdd / 2, before, edge == "rise") - clock_time


def run_name(key):
    return key if isinstance(key, str) else "_".join(key)


@pytest.fixture(scope="module")
def jobs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset")
    decks = {run: (reset_deck(cells.cell(run[0]), run[1]), transient(len(RESET_CASES) * WINDOW), RESET_VECTORS)
             for run in RESET_RUNS}
    decks["drive"] = (drive_deck(), transient(DRIVE_STOP),
                      ["time", "v(clk)"] + [f"v({output_net(name)})" for pair in DRIVE_PAIRS for name in pair])
    decks["ideal_latch"] = (IDEAL_LATCH, "tran 1p 1n", ["time", "v(x)"])
    workers = min(len(decks), os.cpu_count() or 1)
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn"), max_tasks_per_child=1) as pool:
        yield {key: pool.submit(spice_worker.device_job, str(folder / run_name(key)), *deck)
               for key, deck in decks.items()}


# reset clears both latches

@pytest.mark.parametrize("stored, level", RESET_CASES,
                         ids=[f"stored_{stored}-clock_{level}" for stored, level in RESET_CASES])
@pytest.mark.parametrize("cell, corner_name", RESET_RUNS,
                         ids=[f"{short(cell)}-{corner}" for cell, corner in RESET_RUNS])
def test_reset_clears_both_latches(jobs, cell, corner_name, stored, level):
    vectors = jobs[(cell, corner_name)].result(timeout=JOB_SECONDS)
    vdd = kit.corner(corner_name).vdd
    time = vectors["time"] * 1e9
    _, _, _, probes = reset_schedule(RESET_CASES.index((stored, level)), stored, level)
    assert time[-1] >= max(probes.values()), f"run stopped at {time[-1]:.3f} ns"

    # Q and both latches against their logic levels at each probe
    expected = {("stored", "q"): stored, ("reset", "q"): 0, ("reset", "xdut.master_b"): 0,
                ("reset", "xdut.slave"): 0, ("reset", "xdut.slave_b"): 1,
                ("released", "q"): 0, ("restored", "q"): 1}
    if level == "high":
        expected[("reset", "xdut.master")] = 1
    measured = {(probe, node): float(np.interp(probes[probe], time, vectors[f"v({node})"]))
                for probe, node in expected}
    print(f"{cell} {corner_name} stored {stored}, CLK {level}: "
          + ", ".join(f"{probe} {node} {value:.3f} V" for (probe, node), value in measured.items()))
    wrong = {key: round(value, 3) for key, value in measured.items()
             if abs(value - expected[key] * vdd) > MARGIN * vdd}
    assert wrong == {}


# drive 2 against drive 1

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("single, double", DRIVE_PAIRS, ids=[short(double) for _, double in DRIVE_PAIRS])
def test_drive_2_is_faster_at_heavy_load(jobs, single, double, edge):
    vectors = jobs["drive"].result(timeout=JOB_SECONDS)
    delays = {name: clock_to_q(vectors, name, edge) for name in (single, double)}
    print(f"clock-to-Q, Q {edge}, {CLOCK_SLEW} ns clock, {HEAVY_LOAD} pF: "
          f"{short(single)} {delays[single] * 1e3:.1f} ps, {short(double)} {delays[double] * 1e3:.1f} ps")
    assert delays[double] < delays[single]


# failures that must not pass

def test_missing_netlist_fails(tmp_path):
    spec = replace(cells.cell("bistable__dffr_1"), netlist=tmp_path / "bistable__dffr_1.spice")
    with pytest.raises(cells.CellError, match="missing"):
        reset_deck(spec, "tt_025C_1v80")


def test_deck_without_convergence_fails(jobs):
    with pytest.raises(SpiceError, match="(?i)timestep too small"):
        jobs["ideal_latch"].result(timeout=JOB_SECONDS)
